# ==============================================================================
#  test_capacitance.py  ·  dnand2_kp_4 A capacitance against a driver and a Miller estimate
# ==============================================================================
# The characteriser takes dnand2_kp_4's A rise_capacitance as the charge the pin
# draws in the evaluating state. These tests check it without taking that
# charge again. A kit inv_2, its netlist the one signoff extract wrote, drives
# the pin in ngspice, and OpenSTA times the same inverter from the kit's tt
# Liberty into the usdyn tt Liberty's figure. The ratio of the evaluating to
# the held figure is set against a hand estimate of the charge the evaluating
# state adds, from the input nfet's size and the kit model's gate capacitances.

from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from usdyn import spice
from usdyn.liberty import reader as liberty_reader

ROOT        = Path(__file__).resolve().parent.parent
PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS      = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" \
    / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LIBERTY     = ROOT / "lib" / "usdyn__tt_025C_1v80.lib"
RESULTS     = ROOT / "build" / "characterise" / "dnand2_kp_4" / "tt_025C_1v80" / "tables" \
    / "results.json"
CELL_TOML   = ROOT / "cells" / "dnand2_kp_4" / "cell.toml"
EXTRACTED   = ROOT / "build" / "extracted"
CONFIG      = ROOT / "signoff" / "usdyn.toml"
BENCH       = ROOT / "tests" / "cases" / "capacitance_bench.v"

DRIVER  = "sky130_fd_sc_hd__inv_2"
CELL    = "dnand2_kp_4"
PIN     = "A"
VDD     = 1.8
SLEW    = 0.122474                 # ns, 20% to 80%, a point of the kit's slew index
RAMP    = SLEW / 0.6               # ns, rail to rail
CLOCK   = 0.3                      # ns, CLK rises, X precharged until then
EDGE    = 1.0                      # ns, the driver's input starts to fall
STOP_NS = 2.5
STEP_PS = 1.0

# The tolerance is this share of how far OpenSTA moves the driver's figure
# between the held and the evaluating capacitance.
SHARE = 1 / 3
# The hand ratio is held within this factor, half a factor of 2 in log.
SPREAD = math.sqrt(2)
MEASURES = ("delay", "transition")


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------
def liberty_rise_capacitance(cell: str = CELL, pin_name: str = PIN) -> float:
    """pF, as the tt Liberty gives it."""
    library = liberty_reader.read(LIBERTY)
    pin = liberty_reader.pin(liberty_reader.cell(library, cell), pin_name)
    found = liberty_reader.capacitance(pin)
    assert "rise_capacitance" in found, f"{pin.where()}: {cell} {pin_name} has no rise_capacitance"
    return found["rise_capacitance"]


def held_rise_capacitance() -> float:
    """pF, from the characteriser run that wrote the Liberty."""
    assert RESULTS.is_file(), f"{RESULTS} is missing: run python -m usdyn.liberty.characterise {CELL}"
    figures = json.loads(RESULTS.read_text()).get("pins", {}).get(PIN, {})
    assert {"rise_capacitance", "held_rise_capacitance"} <= set(figures), \
        f"{RESULTS}: pin {PIN} lacks rise_capacitance or held_rise_capacitance"
    assert figures["rise_capacitance"] == pytest.approx(liberty_rise_capacitance(), abs=5e-7), \
        f"{RESULTS} is not the run that wrote {LIBERTY.name}"
    return figures["held_rise_capacitance"]


# ------------------------------------------------------------------------------
#  ngspice
# ------------------------------------------------------------------------------
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def instance(name: str, cell: str, nets: dict[str, str]) -> str:
    """An instance wired by port name, in the extracted netlist's port order."""
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run signoff extract signoff/usdyn.toml {cell}"
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.M | re.I)
    assert match, f"{path} holds no subcircuit {cell}"
    nodes = [nets.get(port, SUPPLIES.get(port)) for port in match.group(1).split()]
    assert None not in nodes, f"{cell}: ports {match.group(1)} against {sorted(nets)}"
    return f"{name} {' '.join(nodes)} {cell}"


def deck(capacitance_pf: float, options: str, cell: str = CELL, side_v: float = VDD) -> str:
    """The driver into the evaluating pin, and a copy into a plain capacitor. B
    stands at side_v, high for an AND and low for an OR."""
    lines = [f"* kit inv_2 into {cell} A, evaluating", f".lib {MODELS} tt", ".temp 25"]
    lines += [f".options {options}"] if options else []
    lines += [f".include {EXTRACTED / DRIVER}.spice", f".include {EXTRACTED / cell}.spice",
              f"vpwr vpwr 0 {VDD}",
              f"vin in 0 pwl(0 {VDD} {EDGE}n {VDD} {EDGE + RAMP:.6f}n 0)",
              f"vclk clk 0 pwl(0 0 {CLOCK}n 0 {CLOCK + 0.05}n {VDD})",
              f"vb b 0 {side_v}",
              instance("xpin", DRIVER, {"A": "in", "Y": "a"}),
              instance("xcell", cell, {"A": "a", "B": "b", "CLK": "clk", "Y": "y"}),
              "cy y 0 0.5f",
              instance("xplain", DRIVER, {"A": "in", "Y": "plain"}),
              f"cplain plain 0 {capacitance_pf}p",
              ".control", f"tran 1p {STOP_NS}n 0 {STEP_PS}p"]
    half, low, high = 0.5 * VDD, 0.2 * VDD, 0.8 * VDD
    for node in ("a", "plain"):
        lines += [f"meas tran {node}_delay trig v(in) val={half} fall=1 "
                  f"targ v({node}) val={half} rise=1",
                  f"meas tran {node}_transition trig v({node}) val={low} rise=1 "
                  f"targ v({node}) val={high} rise=1"]
    lines += [f"meas tran y_before find v(y) at={EDGE}n",
              f"meas tran y_after find v(y) at={STOP_NS}n", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder: Path, cell: str = CELL, side_v: float = VDD) -> dict[str, float]:
    """ps for delays and transitions, V for Y."""
    assert MODELS.is_file(), f"{MODELS} is missing: set PDK_ROOT"
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    (folder / "deck.sp").write_text(deck(liberty_rise_capacitance(cell), options, cell, side_v))
    text = spice.run(folder, "deck.sp", "capacitance deck")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s", line.strip() + " ", re.I)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    wanted = [f"{node}_{measure}" for node in ("a", "plain") for measure in MEASURES]
    missing = [name for name in [*wanted, "y_before", "y_after"] if name not in found]
    assert not missing, f"measures {missing} missing or garbled; see {folder / 'deck.log'}"
    assert found["y_before"] < 0.1 * VDD and found["y_after"] > 0.9 * VDD, \
        f"{cell} did not evaluate on A: Y {found['y_before']:.3f} V then {found['y_after']:.3f} V"
    return {name: value * 1e12 if name in wanted else value for name, value in found.items()}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory) -> dict[str, float]:
    return simulate(tmp_path_factory.mktemp("capacitance"))


# ------------------------------------------------------------------------------
#  OpenSTA
# ------------------------------------------------------------------------------
def swapped(text: str, held_pf: float, cell_name: str = CELL) -> str:
    """The Liberty with A's rise_capacitance replaced by the held-state figure."""
    cell = text.index(f"cell ({cell_name})")
    start = text.index(f"pin ({PIN})", cell)
    end = text.index("pin (", start + 1)
    block, count = re.subn(r"rise_capacitance : [-+0-9.eE]+;",
                           f"rise_capacitance : {held_pf:.6f};", text[start:end])
    assert count == 1, f"{cell_name} {PIN}: {count} rise_capacitance lines"
    return text[:start] + block + text[end:]


def timed(folder: Path, liberty: Path, cell: str = CELL) -> dict[str, float]:
    """OpenSTA's rising-output load (fF), delay and transition (ps) of the driver."""
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    assert KIT_LIBERTY.is_file(), f"{KIT_LIBERTY} is missing: set PDK_ROOT"
    bench = folder / f"bench_{cell}.v"
    bench.write_text(BENCH.read_text().replace(CELL, cell))
    script = folder / "driver.tcl"
    script.write_text("\n".join([
        f"read_liberty {KIT_LIBERTY}", f"read_liberty {liberty}", f"read_verilog {bench}",
        "link_design capacitance_bench",
        f"set_input_transition {SLEW} [get_ports in]",
        "report_dcalc -from driver/A -to driver/Y -digits 6", ""]))
    result = subprocess.run(["sta", "-no_init", "-exit", script.name], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    (folder / "driver.log").write_text(text)
    assert result.returncode == 0, f"sta exited {result.returncode}; see {folder / 'driver.log'}"
    assert "A v -> Y ^" in text, f"no rising-output arc of {DRIVER}; see {folder / 'driver.log'}"
    block = text.split("A v -> Y ^", 1)[1].split("......", 1)[0]
    found = {}
    for name, pattern in (("load", r"total_output_net_capacitance = ([\d.]+)"),
                          ("delay", r"^Delay = ([\d.]+)"), ("transition", r"^Slew = ([\d.]+)")):
        match = re.search(pattern, block, re.M)
        assert match, f"no {name} in the rising-output arc; see {folder / 'driver.log'}"
        found[name] = float(match.group(1)) * 1e3
    return found


@pytest.fixture(scope="module")
def sta_runs(tmp_path_factory) -> dict[str, dict[str, float]]:
    """The driver into the Liberty's figure, and into the held one in a patched copy."""
    folder = tmp_path_factory.mktemp("capacitance_sta")
    held = folder / "held.lib"
    held.write_text(swapped(LIBERTY.read_text(), held_rise_capacitance()))
    return {"evaluating": timed(folder, LIBERTY), "held": timed(folder, held)}


def tolerance(sta_runs, measure: str) -> float:
    return SHARE * abs(sta_runs["evaluating"][measure] - sta_runs["held"][measure])


# ------------------------------------------------------------------------------
#  Driver into the pin
# ------------------------------------------------------------------------------
def test_sta_loads_the_driver_with_each_figure(sta_runs):
    for state, figure in (("evaluating", liberty_rise_capacitance()),
                          ("held", held_rise_capacitance())):
        assert sta_runs[state]["load"] == pytest.approx(figure * 1e3, abs=1e-3), \
            f"OpenSTA loads {DRIVER} with {sta_runs[state]['load']} fF for the {state} state"


@pytest.mark.parametrize("measure", MEASURES)
def test_driver_into_pin_agrees_with_sta(simulated, sta_runs, measure):
    simulated_ps, sta_ps = simulated[f"a_{measure}"], sta_runs["evaluating"][measure]
    limit = tolerance(sta_runs, measure)
    assert abs(simulated_ps - sta_ps) <= limit, (
        f"{measure} of {DRIVER} into {CELL} {PIN}: ngspice {simulated_ps:.2f} ps, OpenSTA "
        f"{sta_ps:.2f} ps on the Liberty's figure, {limit:.2f} ps allowed")


@pytest.mark.parametrize("measure", MEASURES)
def test_swapped_state_fails_the_comparison(simulated, sta_runs, measure):
    simulated_ps, sta_ps = simulated[f"a_{measure}"], sta_runs["held"][measure]
    limit = tolerance(sta_runs, measure)
    assert abs(simulated_ps - sta_ps) > limit, (
        f"{measure} of {DRIVER}: OpenSTA on the held figure gives {sta_ps:.2f} ps, within "
        f"{limit:.2f} ps of ngspice's {simulated_ps:.2f} ps, so the comparison cannot tell "
        "the states apart")


# A listed miss for the delay. In the tt run of this file the driver took
# 79.6 ps into the pin and 89.9 ps into a plain 5.789 fF; a probe put the pin's
# delay at that of about 3.7 fF. X falls, and draws its Miller charge, mostly
# after the driver's 50% point, which the 20% to 80% transition spans. The delay
# comparison with OpenSTA above agrees (79.6 against 80.5 ps) only because
# ngspice runs 9.4 ps slower than the kit's Liberty into the plain capacitor.
@pytest.mark.parametrize("measure", [
    pytest.param("delay", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the delay into the evaluating pin is that of about 3.7 fF, not the "
        "Liberty's 5.79 fF, see Listed misses, section 2 (Failing test cases)"))),
    "transition"])
def test_pin_acts_as_its_liberty_capacitance(simulated, sta_runs, measure):
    """ngspice alone: the driver into the pin against the driver into a plain capacitor."""
    pin_ps, plain_ps = simulated[f"a_{measure}"], simulated[f"plain_{measure}"]
    limit = tolerance(sta_runs, measure)
    assert abs(pin_ps - plain_ps) <= limit, (
        f"{measure} of {DRIVER}: {pin_ps:.2f} ps into {CELL} {PIN}, {plain_ps:.2f} ps into "
        f"{liberty_rise_capacitance() * 1e3:.3f} fF, {limit:.2f} ps allowed")


# ------------------------------------------------------------------------------
#  Hand estimate of the evaluating state's extra charge
# ------------------------------------------------------------------------------
# nfet_01v8 at tt, read from libs.tech/combined/continuous/models_fet.spice of
# the kit, subcircuit sky130_fd_pr__nfet_01v8, bin nshort_model.32 (L 0.15 to
# 0.18 um, W 1 to 3 um per finger, binunit 2 so bin terms are in metres). cgso
# and cgdo are divided there by sw_func_tox_lv_ratio, which is 1 at tt.
EPSILON_0 = 8.854e-12              # F/m
EPSROX    = 3.9
TOXE      = 4.148e-9               # m
CGSO      = 2.449068e-10           # F/m of width
CGDO      = 2.449068e-10           # F/m of width
DLC       = 9.87908e-9             # m lost at each end of the C-V channel
LINT      = 1.1932e-8              # m lost at each end, for binning
WINT      = 2.1859e-8
VTH0      = 0.759048887425729      # V, with its length, width and area terms
LVTH0     = -4.230100381211201e-8
WVTH0     = -1.6256345045912e-7
PVTH0     = 2.646483369508436e-14


def input_nfet() -> tuple[float, float, int]:
    """W and L in um, and fingers, of the in_a device."""
    devices = tomllib.loads(CELL_TOML.read_text()).get("device", [])
    found = [device for device in devices if device.get("name") == "in_a"]
    assert len(found) == 1, f"{CELL_TOML}: {len(found)} devices named in_a"
    return found[0]["w_um"], found[0]["l_um"], found[0]["fingers"]


def threshold(length: float, finger_width: float) -> float:
    """vth0 of the bin at the device's size, V; no body effect, the source is grounded."""
    l_eff, w_eff = length - 2 * LINT, finger_width - 2 * WINT
    return VTH0 + LVTH0 / l_eff + WVTH0 / w_eff + PVTH0 / (l_eff * w_eff)


def extra_capacitance(width_um: float, length_um: float, fingers: int) -> float:
    """pF the evaluating state adds to A over the held state.

    Held, in_a's source follows A up to one threshold below it, so its channel
    never forms and its source overlap swings by one threshold. Evaluating, the
    stack below holds the source at ground: the channel takes Cox W L (VDD - Vth),
    the source overlap swings VDD - Vth further, and X falls the whole swing under
    the drain overlap, the Miller charge. A probe of the held state at tt left
    the source at 1.17 V, 0.63 V below A with body effect, against the 0.45 V
    threshold taken here, so this estimate runs high.
    """
    width, length = width_um * 1e-6, length_um * 1e-6
    vth = threshold(length, width / fingers)
    channel = EPSROX * EPSILON_0 / TOXE * width * (length - 2 * DLC) * (VDD - vth)
    source = CGSO * width * (VDD - vth)
    miller = CGDO * width * VDD
    return (channel + source + miller) / VDD * 1e12


def ratio_agrees(measured: float, estimated: float) -> bool:
    return 1 / SPREAD < measured / estimated < SPREAD


def hand_ratio(held_pf: float) -> float:
    return (held_pf + extra_capacitance(*input_nfet())) / held_pf


def test_ratio_against_hand_estimate():
    evaluating, held = liberty_rise_capacitance(), held_rise_capacitance()
    estimated = hand_ratio(held)
    assert ratio_agrees(evaluating / held, estimated), (
        f"{CELL} {PIN}: evaluating {evaluating * 1e3:.3f} fF over held {held * 1e3:.3f} fF is "
        f"{evaluating / held:.2f}, the hand estimate {estimated:.2f}")


@pytest.mark.parametrize("state", ["held", "halved", "doubled"])
def test_ratio_check_catches_a_factor_of_two(state):
    evaluating, held = liberty_rise_capacitance(), held_rise_capacitance()
    wrong = {"held": held, "halved": evaluating / 2, "doubled": evaluating * 2}[state]
    assert not ratio_agrees(wrong / held, hand_ratio(held)), \
        f"{state}: {wrong / held:.2f} passes against {hand_ratio(held):.2f}"
