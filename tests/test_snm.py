# ==============================================================================
#  test_snm.py  ·  noise-margin arithmetic and its transient cross-check
# ==============================================================================

from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np
import pytest

from usdyn import sources
from usdyn.benches import common, margin
from usdyn.benches import snm as snm_bench

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "dnand2_kp_4.spice"
MODELS  = sources.load_kit().models


def write_sweep(path: Path, swept, node, output) -> Path:
    path.write_text("".join(f"{s:.8e} {x:.8e} {s:.8e} {y:.8e}\n"
                            for s, x, y in zip(swept, node, output)))
    return path


# ------------------------------------------------------------------------------
#  Arithmetic
# ------------------------------------------------------------------------------
def test_unity_point_of_a_known_curve():
    swept = np.arange(0, 1.8, 0.001)
    node = 1.8 - 0.5 * swept ** 2                   # slope -swept: -1 at 1.0 V
    assert margin.leftmost_unity(swept, node, -1.0) == pytest.approx(1.0, abs=1e-4)
    output = 0.5 * (swept - 0.2) ** 2               # slope +1 at 1.2 V
    assert margin.leftmost_unity(swept, output, 1.0) == pytest.approx(1.2, abs=1e-4)


def test_leftmost_of_two_crossings():
    swept = np.arange(0, 2.0, 0.001)
    node = np.cos(3 * swept)                        # slope -3 sin(3 s): -1 first near 0.11 V
    assert margin.leftmost_unity(swept, node, -1.0) == pytest.approx(np.arcsin(1 / 3) / 3, abs=1e-3)


def test_smaller_margin_in_both_orders():
    assert margin.smaller_margin_pct(0.45, 0.60, 1.8) == pytest.approx(25.0)
    assert margin.smaller_margin_pct(0.60, 0.45, 1.8) == pytest.approx(25.0)


@pytest.mark.parametrize("vdd", [0.0, -1.8])
def test_vdd_at_or_below_zero_fails(vdd):
    with pytest.raises(margin.SweepError, match="is not above 0"):
        margin.smaller_margin_pct(0.0, 0.0, vdd)


def test_unity_points_at_the_sweep_ends_pass():
    assert margin.smaller_margin_pct(-0.36, 0.9, 1.8) == pytest.approx(-20.0)
    assert margin.smaller_margin_pct(1.8, 1.8, 1.8) == pytest.approx(100.0)


def test_sweep_starts_a_fifth_of_vdd_below_ground():
    assert margin.sweep_start(1.8) == pytest.approx(-0.36)
    assert margin.sweep_start(1.6) == pytest.approx(-0.32)


@pytest.mark.parametrize("x_unity, y_unity", [(-0.361, 0.9), (0.9, -0.361),
                                              (1.801, 0.9), (0.9, 1.801)])
def test_unity_point_just_outside_the_sweep_fails(x_unity, y_unity):
    with pytest.raises(margin.SweepError, match="outside the sweep from -0.36 to 1.8 V"):
        margin.smaller_margin_pct(x_unity, y_unity, 1.8)


def test_three_points_are_enough():
    assert margin.leftmost_unity(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.5, 2.0]),
                              1.0) == pytest.approx(1.0)


def test_two_points_are_too_few(tmp_path):
    with pytest.raises(margin.SweepError, match="2 points are too few"):
        margin.leftmost_unity(np.array([0.0, 1.0]), np.array([0.0, 2.0]), 1.0)
    path = write_sweep(tmp_path / "sweep.txt", [0.0, 0.001], [1.8, 1.8], [0.0, 0.0])
    with pytest.raises(margin.SweepError, match="sweep.txt: 2 points are too few"):
        margin.read_sweep(path)


def test_empty_sweep_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("\n")
    with pytest.raises(margin.SweepError, match="0 points are too few"):
        margin.read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("swept", [[0.0, 0.002, 0.001, 0.003],     # one step falls
                                   [0.0, 0.001, 0.001, 0.002],     # one step stands
                                   [0.003, 0.002, 0.001, 0.0]])    # the whole sweep falls
def test_sweep_that_does_not_rise_fails(tmp_path, swept):
    values = [1.8, 1.7, 1.5, 1.2]
    with pytest.raises(margin.SweepError, match="does not rise at every step"):
        margin.leftmost_unity(np.array(swept), np.array(values), -1.0)
    path = write_sweep(tmp_path / "sweep.txt", swept, values, values)
    with pytest.raises(margin.SweepError, match="sweep.txt: the swept input does not rise"):
        margin.read_sweep(path)


def test_unequal_lengths_and_unfinite_values_fail():
    with pytest.raises(margin.SweepError, match="3 inputs against 4 values"):
        margin.leftmost_unity(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0, 3.0]), 1.0)
    with pytest.raises(margin.SweepError, match="not a finite number"):
        margin.leftmost_unity(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 2.0]), 1.0)


def test_sweep_starting_at_unity_gain_passes():
    swept = np.array([0.0, 1.0, 2.0, 3.0])
    assert margin.leftmost_unity(swept, np.array([0.0, 1.0, 3.0, 6.0]), 1.0) == pytest.approx(0.5)
    assert margin.leftmost_unity(swept, -np.array([0.0, 1.0, 3.0, 6.0]), -1.0) == pytest.approx(0.5)


def test_sweep_starting_past_unity_gain_fails():
    swept = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(margin.SweepError, match="starts past a gain of \\+1"):
        margin.leftmost_unity(swept, np.array([0.0, 1.001, 3.0, 6.0]), 1.0)
    with pytest.raises(margin.SweepError, match="starts past a gain of -1"):
        margin.leftmost_unity(swept, -np.array([0.0, 1.001, 3.0, 6.0]), -1.0)


def test_no_unity_point_fails(tmp_path):
    swept = np.arange(0, 1.8, 0.001)
    path = write_sweep(tmp_path / "sweep.txt", swept, 1.8 - 0.1 * swept, 0.1 * swept)
    with pytest.raises(margin.SweepError, match="never reaches a gain of -1"):
        margin.check_mv(path, 1.0, 1.0)


def test_garbled_and_missing_sweeps_fail(tmp_path):
    with pytest.raises(margin.SweepError, match="no sweep file"):
        margin.read_sweep(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("0 1.8 0 0\n0.001 1.8 0.001 zero\n")
    with pytest.raises(margin.SweepError, match=":2: not a row of numbers"):
        margin.read_sweep(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("0 1.8 0 0\n0.001 1.8 0.002 0\n0.002 1.8 0.002 0\n")
    with pytest.raises(margin.SweepError, match="expected input, v\\(x\\), input, v\\(y\\)"):
        margin.read_sweep(tmp_path / "short.txt")


@pytest.fixture
def known_sweep(tmp_path) -> Path:
    swept = np.arange(0, 1.8, 0.001)                # unity points at 1.0 V and 1.2 V
    return write_sweep(tmp_path / "sweep.txt", swept, 1.8 - 0.5 * swept ** 2,
                       0.5 * (swept - 0.2) ** 2)


def test_check_reads_the_difference(known_sweep):
    assert margin.check_mv(known_sweep, 1.0, 1.2) < 0.1
    assert margin.check_mv(known_sweep, 1.004, 1.2) == pytest.approx(4.0, abs=0.1)


def test_check_takes_the_larger_distance_of_x(known_sweep):
    assert margin.check_mv(known_sweep, 1.004, 1.201) == pytest.approx(4.0, abs=0.1)
    assert margin.check_mv(known_sweep, 0.996, 1.199) == pytest.approx(4.0, abs=0.1)


def test_check_takes_the_larger_distance_of_y(known_sweep):
    assert margin.check_mv(known_sweep, 1.001, 1.204) == pytest.approx(4.0, abs=0.1)
    assert margin.check_mv(known_sweep, 0.999, 1.196) == pytest.approx(4.0, abs=0.1)


@pytest.mark.parametrize("x_unity, y_unity", [(np.nan, 1.2), (1.0, np.nan), (1.0, np.inf)])
def test_check_of_an_unfinite_meas_point_fails(known_sweep, x_unity, y_unity):
    with pytest.raises(margin.SweepError, match="the .meas unity point of [xy] is"):
        margin.check_mv(known_sweep, x_unity, y_unity)


def test_bench_needs_the_sign_off_setting(tmp_path):
    with pytest.raises(common.BenchError, match="SIGNOFF_DIR"):
        common.setting("dnand2_kp_4", {})


# ------------------------------------------------------------------------------
#  Cross-check: the DC margin against a slow transient ramp
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def ff_hot(tmp_path_factory) -> tuple[dict, Path]:
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract"
    folder = tmp_path_factory.mktemp("snm")
    header = folder / "header.spice"
    header.write_text(f"* ff 125\n.lib {MODELS} ff\n.temp 125\n.param vdd=1.95\n")
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_VDD": "1.95",
                   "SIGNOFF_TEMP": "125", "SIGNOFF_CORNER": "ff_n40C_1v95"}
    return snm_bench.bench(common.setting("dnand2_kp_4", environment)), folder


def test_margin_against_slow_ramp(ff_hot):
    figures, folder = ff_hot
    text = NETLIST.read_text()
    ports, _ = common.subcircuit(text, "dnand2_kp_4")
    nets = common.supply_nets(ports, {"A": "a", "B": "b", "CLK": "clk", "Y": "y"})
    lines = ["* slow ramp", f".include {folder / 'header.spice'}", "vdd vdd 0 1.95"]
    lines += common.flatten(text, "dnand2_kp_4", nets, "")
    lines += ["va a 0 1.95", "vclk clk 0 1.95", "vb b 0 pwl(0 0 10u 0 210u 1.95)",
              ".ic v(x)=1.95 v(kg)=0 v(y)=0",
              ".control", "tran 10n 210u 0 50n uic", "wrdata ramp.txt v(b) v(x) v(y)",
              "quit 0", ".endc", ".end"]
    (folder / "ramp.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-1500:]
    data = np.loadtxt(folder / "ramp.txt")
    data = data[data[:, 0] > 10.5e-6]
    swept = data[:, 1]
    keep = np.concatenate([[True], np.diff(swept) > 1e-4])
    x_unity = margin.leftmost_unity(swept[keep], data[keep, 3], -1.0)
    y_unity = margin.leftmost_unity(swept[keep], data[keep, 5], 1.0)
    assert x_unity == pytest.approx(figures["x_unity_v"], abs=0.01)
    assert y_unity == pytest.approx(figures["y_unity_v"], abs=0.01)
    assert margin.smaller_margin_pct(x_unity, y_unity, 1.95) == pytest.approx(
        figures["margin_pct"], abs=0.6)


# ------------------------------------------------------------------------------
#  Tie-offs by input position
# ------------------------------------------------------------------------------
def logic_of(function: str, ports: list[str]):
    from usdyn.liberty.logic import cell_logic
    return cell_logic({"cell": {"name": "probe", "function": function, "ports": ports,
                                "precharge": "!CLK"}})


def test_series_input_tied_high():
    logic = logic_of("Y = CLK&A&B", ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert snm_bench.tie_offs(logic, "Y", "B", 1.8) == {"A": 1.8, "B": 0.0, "CLK": 1.8}


def test_parallel_input_tied_low():
    logic = logic_of("Y = CLK&(A|B)", ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert snm_bench.tie_offs(logic, "Y", "A", 1.8) == {"A": 0.0, "B": 0.0, "CLK": 1.8}


class SideStates:
    """A cell logic that offers the given side states of the swept input."""

    name, inputs = "probe", ["A", "B", "C", "CLK"]

    def __init__(self, sides: list[dict[str, int]]):
        self.sides = sides

    def sensitising(self, output: str, pin: str) -> list[dict[str, int]]:
        return self.sides


FEWER_HIGH = {"B": 1, "C": 0, "CLK": 1}
MORE_HIGH  = {"B": 1, "C": 1, "CLK": 1}


@pytest.mark.parametrize("sides", [[MORE_HIGH, FEWER_HIGH], [FEWER_HIGH, MORE_HIGH]])
def test_side_state_with_fewest_high_in_both_orders(sides):
    assert snm_bench.tie_offs(SideStates(sides), "Y", "A", 1.8) == {"A": 0.0, "B": 1.8,
                                                                   "C": 0.0, "CLK": 1.8}


def test_input_that_never_controls_the_output_fails():
    with pytest.raises(common.BenchError, match="probe: A never controls Y"):
        snm_bench.tie_offs(SideStates([]), "Y", "A", 1.8)


def test_and_or_ties_its_partner_high_and_the_other_branch_low():
    logic = logic_of("Y = CLK&(A1&A2|B1&B2)",
                     ["A1", "A2", "B1", "B2", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert snm_bench.tie_offs(logic, "Y", "A2", 1.8) == {"A1": 1.8, "A2": 0.0, "B1": 0.0,
                                                       "B2": 0.0, "CLK": 1.8}
