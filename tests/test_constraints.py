# ==============================================================================
#  test_constraints.py  ·  Liberty setups and pulse widths in a second run
# ==============================================================================
# The sign-off does not simulate a domino cell's setups or CLK pulse widths, so
# this deck, written apart from the characteriser, places each edge a little
# inside and a little outside the tt Liberty's figure and checks that the cell
# works on one side only.

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usdyn import liberty_reader

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "dnand2_kp_4.spice"
LIBERTY = ROOT / "lib" / "usdyn__tt_025C_1v80.lib"
VDD     = 1.8
SLEW    = 0.12                    # ns, 20% to 80%, the middle of the constraint index
RAMP    = SLEW / 0.6


def figures() -> dict[str, float]:
    library = liberty_reader.read(LIBERTY)
    cell = liberty_reader.cell(library, "dnand2_kp_4")
    clock = liberty_reader.pin(cell, "CLK")
    found = {"high": clock.number("min_pulse_width_high"),
             "low": clock.number("min_pulse_width_low")}
    for arc in liberty_reader.arcs(liberty_reader.pin(cell, "A"), library):
        for kind, name in (("setup_rising", "fall_constraint"), ("setup_falling", "rise_constraint")):
            if arc.type == kind:
                table = arc.tables[name]
                i = list(table.index_1).index(SLEW)
                j = list(table.index_2).index(SLEW)
                found[kind] = float(table.values[i][j])
    assert set(found) == {"high", "low", "setup_rising", "setup_falling"}, found
    return found


def ramp(start: float, low_to_high: bool) -> list[tuple[float, float]]:
    first, last = (0.0, VDD) if low_to_high else (VDD, 0.0)
    return [(start, first), (start + RAMP, last)]


def source(name: str, points: list[tuple[float, float]]) -> str:
    text = " ".join(f"{time:.4f}n {value:.4f}" for time, value in [(0.0, points[0][1])] + points)
    return f"v{name} {name} 0 pwl({text})"


def cases(limits: dict[str, float]) -> list[tuple[str, bool, dict[str, list], float, float]]:
    """(name, expected to work, sources, load in pF, peak window start in ns)."""
    found = []
    for label, shift, works in (("inside", 0.015, True), ("outside", -0.030, False)):
        # falling A against CLK rising at 2 ns, smallest load
        setup = limits["setup_rising"] + shift
        found.append((f"fall_{label}", works,
                      {"clk": ramp(2.0 - RAMP / 2, True),
                       "a": [(0.0, VDD)] + ramp(2.0 - setup - RAMP / 2, False)},
                      0.0005, 1.0))
        # rising A against CLK falling at 3 ns, largest load
        setup = limits["setup_falling"] + shift
        found.append((f"rise_{label}", works,
                      {"clk": ramp(0.3, True) + ramp(3.0 - RAMP / 2, False),
                       "a": ramp(3.0 - setup - RAMP / 2, True)},
                      0.12, 0.5))
        # CLK high for the least width, A high, largest load
        width = limits["high"] + shift
        found.append((f"high_{label}", works,
                      {"clk": ramp(0.5, True) + ramp(0.5 + width, False),
                       "a": [(0.0, VDD)]},
                      0.12, 0.5))
        # CLK low for the least width after an evaluation, A falling with CLK
        width = limits["low"] + 2 * shift
        fall = 3.5
        found.append((f"low_{label}", works,
                      {"clk": ramp(0.5, True) + ramp(fall, False) + ramp(fall + width, True),
                       "a": [(0.0, VDD)] + ramp(fall, False)},
                      0.12, fall + width))
    return found


@pytest.fixture(scope="module")
def peaks(tmp_path_factory) -> tuple[dict[str, float], list]:
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    limits = figures()
    folder = tmp_path_factory.mktemp("constraints")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = ["* constraint cross-check", f".lib {models} tt", f".include {NETLIST}", ".temp 25"]
    checks = cases(limits)
    for index, (name, _, sources, load, _) in enumerate(checks):
        lines += [f".subckt bench{index} vpwr",
                  source("clk", sources["clk"]), source("a", sources["a"]),
                  "vb b 0 1.8",
                  "xcell a b clk 0 0 vpwr vpwr y dnand2_kp_4",
                  f"cload y 0 {load}p",
                  ".ends",
                  f"xbench{index} vpwr bench{index}"]
    lines += ["vpwr vpwr 0 1.8", ".control", "tran 1p 7n 0 2p"]
    for index, (name, works, _, _, start) in enumerate(checks):
        lines.append(f"meas tran peak_{name} max v(xbench{index}.y) from={start:.4f}n to=7n")
    lines += ["quit 0", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^peak_(\w+)\s*=\s*([-+\d.eE]+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    assert len(found) == len(checks), result.stdout[-2000:]
    return found, checks


@pytest.mark.parametrize("kind", ["fall", "rise", "high", "low"])
@pytest.mark.parametrize("side", ["inside", "outside"])
def test_limit_separates_working_from_failing(peaks, kind, side):
    found, checks = peaks
    name = f"{kind}_{side}"
    works = next(check[1] for check in checks if check[0] == name)
    peak = found[name]
    if kind in ("fall", "low"):
        held = peak < 0.1 * VDD
    else:
        held = peak > 0.9 * VDD
    assert held == works, f"{name}: Y peaks at {peak:.3f} V"
