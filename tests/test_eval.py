# ==============================================================================
#  test_eval.py  ·  evaluation figures, failures and the Liberty cross-check
# ==============================================================================

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from usdyn import sources
from usdyn.benches import common
from usdyn.benches import eval as eval_bench
from usdyn.liberty import reader as liberty_reader
from usdyn.liberty.logic import cell_logic

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "dnand2_kp_4.spice"
LIBERTY = ROOT / "lib" / "usdyn__ss_100C_1v60.lib"
MODELS  = sources.load_kit().models
CELL    = "dnand2_kp_4"
# A straight 0 to 100% ramp of 1 ns is 0.6 ns from 20% to 80%.
SLEW_NS = 0.6


def environment(folder: Path, temp: float = -40, netlist: Path = NETLIST) -> dict[str, str]:
    header = folder / "header.sp"
    header.write_text(f"* ss\n.lib {MODELS} ss\n.temp {temp:g}\n.param vdd=1.6\n")
    return {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.6",
            "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_CORNER": "ss_100C_1v60"}


def run_bench(folder: Path, output: str, status: int = 0) -> subprocess.CompletedProcess:
    """The bench as the sign-off starts it, with a fake ngspice first on PATH."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    shutil.copy(CASES / "eval_fake_ngspice", bin_folder / "ngspice")
    (bin_folder / "ngspice").chmod(0o755)
    variables = {**os.environ, **environment(folder),
                 "PATH": f"{bin_folder}{os.pathsep}{os.environ['PATH']}",
                 "EVAL_FAKE_OUTPUT": str(CASES / output), "EVAL_FAKE_STATUS": str(status)}
    return subprocess.run([sys.executable, "-m", "usdyn.benches.eval", CELL], cwd=ROOT,
                          env=variables, capture_output=True, text=True)


def bilinear(table: liberty_reader.Table, slew: float, load: float) -> float:
    """Straight-line interpolation along both indices, inside the table only."""
    def bracket(index: np.ndarray, value: float) -> tuple[int, float]:
        assert index[0] <= value <= index[-1], f"{value} outside the index {index}"
        low = min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)
        return low, (value - index[low]) / (index[low + 1] - index[low])

    i, u = bracket(table.index_1, slew)
    j, v = bracket(table.index_2, load)
    grid = table.values
    return float((1 - u) * (1 - v) * grid[i, j] + u * (1 - v) * grid[i + 1, j]
                 + (1 - u) * v * grid[i, j + 1] + u * v * grid[i + 1, j + 1])


# ------------------------------------------------------------------------------
#  Arithmetic
# ------------------------------------------------------------------------------
def test_finish_and_penalty_hand_calculation():
    assert eval_bench.finish_ps(3.255e-10) == pytest.approx(325.5)
    assert eval_bench.penalty_pct(330.0, 300.0) == pytest.approx(10.0)
    assert eval_bench.penalty_pct(300.0, 300.0) == 0.0


def test_penalty_without_reference_fails():
    with pytest.raises(common.BenchError, match="keeper off is 0 ps"):
        eval_bench.penalty_pct(300.0, 0.0)


def test_worst_in_both_orders():
    assert eval_bench.worst({"a": 300.0, "b": 325.0}) == ("b", 325.0)
    assert eval_bench.worst({"b": 325.0, "a": 300.0}) == ("b", 325.0)
    assert eval_bench.worst({"a": 7.9, "b": 4.8}) == ("a", 7.9)
    assert eval_bench.worst({"b": 4.8, "a": 7.9}) == ("a", 7.9)
    with pytest.raises(common.BenchError):
        eval_bench.worst({})


@pytest.mark.parametrize("keys", [["a", "b"], ["b", "a"]])
def test_figures_take_each_worst_in_both_orders(keys):
    # a is the faster case with the larger penalty, b the slower with the smaller.
    found = {"a_on": 300e-12, "a_off": 250e-12, "b_on": 330e-12, "b_off": 300e-12}
    found.update({f"{key}_{copy}_quiet_v": 0.004 for key in keys for copy in ("on", "off")})
    result = eval_bench.figures(found, keys, 1.6)
    assert result["finish_ps"] == pytest.approx(330.0)
    assert result["penalty_pct"] == pytest.approx(20.0)
    assert result["penalty_b_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("keys", [["a", "b"], ["b", "a"]])
def test_figures_without_a_keeper_take_the_finish_alone(keys):
    found = {"a_on": 300e-12, "b_on": 330e-12, "a_on_quiet_v": 0.004, "b_on_quiet_v": 0.004}
    result = eval_bench.figures(found, keys, 1.6, keeper=False)
    assert result == {"finish_ps": pytest.approx(330.0), "finish_a_ps": pytest.approx(300.0),
                      "finish_b_ps": pytest.approx(330.0)}


def test_names_without_a_keeper_leave_out_the_reference():
    assert eval_bench.names(["a"], keeper=False) == ["a_on", "a_on_quiet_v"]
    assert eval_bench.names(["a"]) == ["a_on", "a_on_quiet_v", "a_off", "a_off_quiet_v"]


def test_output_high_before_the_input_fails():
    found = {"a_on": 300e-12, "a_off": 250e-12, "a_on_quiet_v": 0.004, "a_off_quiet_v": 0.9}
    with pytest.raises(common.BenchError, match="case a, keeper off: Y at 0.9 V"):
        eval_bench.figures(found, ["a"], 1.6)


@pytest.mark.parametrize("copy", ["on", "off"])
@pytest.mark.parametrize("quiet_v", [0.1 * 1.6, 0.1 * 1.6 - 0.001])
def test_output_up_to_the_quiet_bar_passes(copy, quiet_v):
    found = {"a_on": 300e-12, "a_off": 250e-12, "a_on_quiet_v": 0.004, "a_off_quiet_v": 0.004}
    found[f"a_{copy}_quiet_v"] = quiet_v
    assert eval_bench.figures(found, ["a"], 1.6)["finish_ps"] == pytest.approx(300.0)


@pytest.mark.parametrize("copy", ["on", "off"])
def test_output_just_over_the_quiet_bar_fails(copy):
    found = {"a_on": 300e-12, "a_off": 250e-12, "a_on_quiet_v": 0.004, "a_off_quiet_v": 0.004}
    found[f"a_{copy}_quiet_v"] = 0.1 * 1.6 + 0.001
    with pytest.raises(common.BenchError, match=f"case a, keeper {copy}: Y at 0.161 V"):
        eval_bench.figures(found, ["a"], 1.6)


# ------------------------------------------------------------------------------
#  Cases and deck
# ------------------------------------------------------------------------------
def test_cases_of_dnand2():
    logic = cell_logic(sources.load_cell(CELL).table)
    found = eval_bench.cases(logic, "Y")
    assert [(case.key, case.pin, case.side) for case in found] == [
        ("a", "A", {"B": 1, "CLK": 1}), ("b", "B", {"A": 1, "CLK": 1})]


def test_input_that_never_moves_the_output_fails():
    logic = cell_logic({"cell": {"name": "unused", "function": "Y = CLK&A", "precharge": "!CLK",
                                 "ports": ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"]}})
    with pytest.raises(common.BenchError, match="B never moves Y"):
        eval_bench.cases(logic, "Y")


def test_deck_holds_only_the_reference_keeper_off(tmp_path):
    text, keys, _ = eval_bench.deck(common.setting(CELL, environment(tmp_path)))
    lines = text.splitlines()
    assert keys == ["a", "b"]
    assert "vhold_a a_off_kg 0 1.6" in lines and "vhold_b b_off_kg 0 1.6" in lines
    assert not any(" a_on_kg 0 " in line or " b_on_kg 0 " in line for line in lines
                   if line.startswith("v"))
    # A rises last with B high, and the other way round: the gates of each copy.
    for key, other in (("a", "b"), ("b", "a")):
        for copy in ("on", "off"):
            gates = {line.split()[2] for line in lines if line.startswith(f"X{key}_{copy}_")}
            assert {f"ramp_{key}", "clk", "vdd"} <= gates and f"ramp_{other}" not in gates
    assert "meas tran a_on trig v(ramp_a) val=0.8 rise=1 targ v(a_on_y) val=1.44 rise=1" in lines


def test_ntp_deck_runs_the_cell_as_drawn_alone(tmp_path):
    netlist = ROOT / "build" / "extracted" / "dnand2_ntp_4.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract"
    run = common.setting("dnand2_ntp_4", environment(tmp_path, netlist=netlist))
    text, keys, keeper = eval_bench.deck(run)
    assert keys == ["a", "b"] and keeper is False
    assert "vhold_" not in text and "_off_" not in text
    assert "meas tran b_on trig v(ramp_b) val=0.8 rise=1 targ v(b_on_y) val=1.44 rise=1" in text


def test_netlist_without_keeper_gate_fails(tmp_path):
    run = common.setting(CELL, environment(tmp_path, netlist=CASES / "eval_no_keeper_gate.spice"))
    with pytest.raises(common.BenchError, match="no keeper gate 'kg'"):
        eval_bench.deck(run)


@pytest.mark.parametrize("threshold", [0.0, 1.0, 90.0])
def test_threshold_outside_the_swing_fails(tmp_path, threshold):
    with pytest.raises(common.BenchError, match="not a share of VDD"):
        eval_bench.bench(common.setting(CELL, environment(tmp_path)), threshold)


# ------------------------------------------------------------------------------
#  ngspice output, through a fake ngspice
# ------------------------------------------------------------------------------
def test_good_output_prints_the_figures(tmp_path):
    result = run_bench(tmp_path, "eval_output_good.txt")
    assert result.returncode == 0, result.stderr
    printed = common.measures(result.stdout, ["finish_ps", "penalty_pct", "finish_a_ps"])
    assert printed == {"finish_ps": 330.0, "penalty_pct": 20.0, "finish_a_ps": 300.0}


@pytest.mark.parametrize(
    "output, status, words",
    [
        ("eval_output_garbled.txt", 0, "measures missing or garbled: b_on"),
        ("eval_output_failed.txt",  0, "measures missing or garbled: a_off"),
        ("eval_output_silent.txt",  0, "measures missing or garbled: a_on, a_on_quiet_v"),
        ("eval_output_early.txt",   0, "case b, keeper off: Y at 1.2 V"),
        ("eval_output_good.txt",    1, "ngspice exited 1"),
    ],
)
def test_bad_ngspice_run_exits_non_zero(tmp_path, output, status, words):
    result = run_bench(tmp_path, output, status)
    assert result.returncode == 1
    assert words in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
#  Cross-check: the Liberty table at ss_100C_1v60 (usdyn design review, R12)
# ------------------------------------------------------------------------------
def test_bilinear_on_a_plane():
    table = liberty_reader.Table("cell_rise", "t", np.array([0.3, 0.7]), np.array([0.01, 0.03]),
                                 np.array([[1.0, 3.0], [5.0, 7.0]]), "here")
    # value = 1 + 10 (slew - 0.3) + 100 (load - 0.01)
    assert bilinear(table, 0.6, 0.012) == pytest.approx(4.2)
    assert bilinear(table, 0.3, 0.03) == pytest.approx(3.0)
    with pytest.raises(AssertionError):
        bilinear(table, 0.8, 0.012)


def test_finish_at_half_swing_against_liberty(tmp_path):
    """About 10 s: the bench at 100 C timed at 50%, each input against its cell_rise."""
    library = liberty_reader.read(LIBERTY)
    assert liberty_reader.operating_point(library) == (1.6, 100.0)
    assert liberty_reader.unit(library, "time_unit") == (1.0, "ns")
    output = liberty_reader.pin(liberty_reader.cell(library, CELL), "Y")
    figures = eval_bench.bench(common.setting(CELL, environment(tmp_path, temp=100)), 0.5)
    for pin in ("A", "B"):
        arcs = [arc for arc in liberty_reader.arcs(output, library) if arc.related_pin == pin]
        assert len(arcs) == 1
        table_ps = bilinear(arcs[0].tables["cell_rise"], SLEW_NS, common.STANDARD_LOAD_PF) * 1000
        bench_ps = figures[f"finish_{pin.lower()}_ps"]
        print(f"{pin}: bench {bench_ps:.1f} ps, Liberty {table_ps:.1f} ps, "
              f"{(bench_ps / table_ps - 1) * 100:+.2f}%")
        assert bench_ps == pytest.approx(table_ps, rel=0.05)
        # The keeper slows the evaluation: the reference without it is faster.
        assert figures[f"finish_{pin.lower()}_off_ps"] < bench_ps
        assert figures[f"penalty_{pin.lower()}_pct"] > 0
