# ==============================================================================
#  copies.py  ·  decks of extracted cell copies for re-simulation tests
# ==============================================================================

from __future__ import annotations

import itertools
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from usdyn import spice
from usdyn.sources import Corner

ROOT      = Path(__file__).resolve().parent.parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CONFIG    = ROOT / "signoff" / "usdyn.toml"
SUPPLIES  = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
VALUE     = re.compile(r"^value(\d+)\s*=\s*([-+\d.eE]+)\s")


# Each domino cell's data inputs and its function while CLK is high, written
# here apart from cell.toml and usdyn.liberty.logic
FUNCTIONS = {
    "dnand2_kp_4":  (("A", "B"), lambda s: s["A"] & s["B"]),
    "dnor2_kp_4":   (("A", "B"), lambda s: s["A"] | s["B"]),
    "dao22_kp_4":   (("A1", "A2", "B1", "B2"),
                     lambda s: (s["A1"] & s["A2"]) | (s["B1"] & s["B2"])),
    "dnand2_ntp_4": (("A", "B"), lambda s: s["A"] & s["B"]),
    "dnor2_ntp_4":  (("A", "B"), lambda s: s["A"] | s["B"]),
}


def side_states(cell: str, pin: str | None) -> list[dict[str, int]]:
    """States of the other data inputs under which pin (None: CLK) moves Y."""
    data, function = FUNCTIONS[cell]
    others = [name for name in data if name != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if pin is None:
            if function(side):
                found.append(side)
        elif function({**side, pin: 0}) != function({**side, pin: 1}):
            found.append(side)
    return found


# ------------------------------------------------------------------------------
#  Waveforms, times in ns
# ------------------------------------------------------------------------------
def edge(middle: float, ramp: float, before: float, after: float) -> list[tuple[float, float]]:
    """A straight ramp from before to after whose 50% point is at middle."""
    return [(middle - ramp / 2, before), (middle + ramp / 2, after)]


def phase(first: float, width: float, ramp: float, vdd: float,
          high: bool) -> list[tuple[float, float]]:
    """CLK leaving its rail through 50% at first and returning width later.

    A width no longer than the ramp gives a V that stops short of the other rail,
    which is all of the phase that the width then promises.
    """
    start, other = (0.0, vdd) if high else (vdd, 0.0)
    if width > ramp:
        return edge(first, ramp, start, other) + edge(first + width, ramp, other, start)
    turn = vdd * (0.5 + width / (2 * ramp)) if high else vdd * (0.5 - width / (2 * ramp))
    return [(first - ramp / 2, start), (first + width / 2, turn),
            (first + width + ramp / 2, start)]


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------
@dataclass
class Copy:
    """One copy of a cell: its input waveforms, times in ns, and Y's load."""
    cell:    str
    sources: dict[str, list[tuple[float, float]]]
    load_pf: float


def ports(cell: str) -> list[str]:
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run signoff extract signoff/usdyn.toml {cell}"
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.M | re.I)
    assert match, f"{path} holds no subcircuit {cell}"
    return match.group(1).split()


def pwl(name: str, points: list[tuple[float, float]]) -> str:
    text = " ".join(f"{time:.5f}n {value:.4f}" for time, value in points)
    return f"v{name.lower()} {name.lower()} 0 pwl({text})"


def models() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"{path} is missing: set PDK_ROOT"
    return path


def options() -> str:
    """The sign-off's [spice] options, which the Liberty's runs share."""
    assert CONFIG.is_file(), f"{CONFIG} is missing"
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")


def deck(corner: Corner, copies: list[Copy], stop_ns: float, step_ps: float,
         measures: list[str]) -> str:
    """Every copy as xcopyN in one transient; measures name nodes as xcopyN.y."""
    lines = [f"* cell copies at {corner.name}", f".lib {models()} {corner.process}",
             f".temp {corner.temp:g}"]
    lines += [f".options {options()}"] if options() else []
    lines += [f".include {EXTRACTED / cell}.spice" for cell in sorted({c.cell for c in copies})]
    for index, copy in enumerate(copies):
        wired = ports(copy.cell)
        inputs = [port for port in wired if port not in SUPPLIES and port != "Y"]
        assert sorted(copy.sources) == sorted(inputs), \
            f"copy {index} of {copy.cell}: sources for {sorted(copy.sources)}, not {inputs}"
        lines.append(f".subckt copy{index} vpwr")
        lines += [pwl(pin, points) for pin, points in copy.sources.items()]
        nodes = " ".join(SUPPLIES.get(port, port.lower()) for port in wired)
        lines += [f"xcell {nodes} {copy.cell}", f"cload y 0 {copy.load_pf}p", ".ends",
                  f"xcopy{index} vpwr copy{index}"]
    lines += [f"vpwr vpwr 0 {corner.vdd:g}", ".control", f"tran 1p {stop_ns}n 0 {step_ps}p"]
    lines += measures + ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def values(folder: Path, text: str, count: int, label: str) -> list[float]:
    """Run a deck whose measures are value0 to valueN-1, and read them in order."""
    (folder / "deck.sp").write_text(text)
    printed = spice.run(folder, "deck.sp", label)
    found = {}
    for line in printed.splitlines():
        match = VALUE.match(line.strip() + " ")
        if match:
            found[int(match.group(1))] = float(match.group(2))
    assert sorted(found) == list(range(count)), \
        f"{count - len(found)} values missing or garbled; see {folder / 'deck.log'}"
    return [found[index] for index in range(count)]
