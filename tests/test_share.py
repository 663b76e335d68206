# ==============================================================================
#  test_share.py  ·  share bench checks and its charge cross-check
# ==============================================================================

from __future__ import annotations

import dataclasses
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from usdyn import sources  # noqa: E402
from usdyn.benches import common, share  # noqa: E402
from usdyn.liberty.logic import cell_logic  # noqa: E402

CELL           = "dnand2_kp_4"
NETLIST        = ROOT / "build" / "extracted" / f"{CELL}.spice"
VERILOG        = ROOT / "cells" / CELL / f"{CELL}.v"
KIT_LIB        = sources.load_kit().models
VDD            = 1.8
ANALYSIS_HZ    = 100e6
COUPLING_STEPS = 6

# Ideal sharing against the bench's drop; a factor of 2 either way is caught.
IDEAL_TOLERANCE      = 0.30
# Keeper held off, with the stack node's measured end voltage and A's coupling
# charge in the balance. The tt run of this file left 4.4% (327 against 313 mV).
KEEPER_OFF_TOLERANCE = 0.15


# ------------------------------------------------------------------------------
#  Setting
# ------------------------------------------------------------------------------
def environment(folder: Path) -> dict[str, str]:
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {KIT_LIB} tt\n.temp 25\n.param vdd={VDD:g}\n")
    return {**os.environ, "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_VDD": f"{VDD:g}", "SIGNOFF_TEMP": "25",
            "SIGNOFF_CORNER": "tt"}


def setting_with(folder: Path, vector) -> common.Setting:
    """A tt Setting whose cell.toml description carries the given share vector."""
    run = common.setting(CELL, environment(folder))
    table = tomllib.loads((ROOT / run.description.source).read_text())
    table["cell"].pop("share_vector", None)
    if vector is not None:
        table["cell"]["share_vector"] = vector
    description = sources.cell_of(table, run.description.source)
    return dataclasses.replace(run, description=description)


def run_bench(env: dict[str, str]) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "usdyn.benches.share", CELL], cwd=ROOT,
                          capture_output=True, text=True, env=env)


# ------------------------------------------------------------------------------
#  Share vector and Verilog model
# ------------------------------------------------------------------------------
def test_vector_that_evaluates_is_refused(tmp_path):
    run = setting_with(tmp_path, ["A", "B"])
    with pytest.raises(common.BenchError, match="would evaluate"):
        share.bench(run)
    assert not list(run.folder.glob("*.sp"))


def test_vector_of_cell_passes_the_model():
    logic = cell_logic({"cell": {"name": CELL, "function": "Y = CLK&A&B", "precharge": "!CLK",
                                "ports": ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"]}})
    share.check_vector(CELL, logic, ["A"], VERILOG)
    share.check_vector(CELL, logic, ["B"], VERILOG)


def test_inverting_operators_and_comments_are_read(tmp_path):
    run = setting_with(tmp_path, ["A"])
    with pytest.raises(common.BenchError, match="would evaluate"):
        share.check_vector(CELL, run.logic, ["A"], CASES / "share_inverted.v")
    share.check_vector(CELL, run.logic, ["B"], CASES / "share_inverted.v")


@pytest.mark.parametrize("case, message", [("share_unparsed.v", "cannot read"),
                                           ("share_no_assign.v", "0 'assign Y"),
                                           ("share_absent.v", "no Verilog model")])
def test_unreadable_model_fails(tmp_path, case, message):
    run = setting_with(tmp_path, ["A"])
    with pytest.raises(common.BenchError, match=message):
        share.check_vector(CELL, run.logic, ["A"], CASES / case)


def test_every_candidate_is_checked_against_the_model(tmp_path):
    run = setting_with(tmp_path, ["A"])
    model = tmp_path / "b_alone.v"
    model.write_text("module m (A, B, CLK, Y);\n    assign Y = CLK & B;\nendmodule\n")
    with pytest.raises(common.BenchError, match="vector B makes Y = 1 in b_alone.v"):
        share.cases(run, model)


@pytest.mark.parametrize("cell, vector, expected", [
    ("dnand2_kp_4", ["A"],        [("A",), ("B",)]),
    ("dnor2_kp_4",  [],           [()]),
    ("dao22_kp_4",  ["A1", "B1"], [("A1", "B1"), ("A1", "B2"), ("A2", "B1"), ("A2", "B2")]),
    ("dao22_kp_4",  ["A1"],       [("A1",), ("A1", "B1"), ("A1", "B2"), ("A2", "B1"),
                                   ("A2", "B2")]),
])
def test_candidates_are_the_vector_then_the_largest_quiet_sets(cell, vector, expected):
    description = sources.load_cell(cell)
    assert share.candidate_vectors(cell, cell_logic(description.table), vector) == expected


def test_function_that_always_evaluates_fails():
    logic = cell_logic({"cell": {"name": CELL, "function": "Y = CLK&(A|!A)", "precharge": "!CLK",
                                "ports": ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"]}})
    with pytest.raises(common.BenchError, match="every set of data inputs"):
        share.candidate_vectors(CELL, logic, [])


def test_model_naming_no_input_fails(tmp_path):
    run = setting_with(tmp_path, ["A"])
    model = tmp_path / "stranger.v"
    model.write_text("module m (A, B, CLK, Y);\n    assign Y = CLK & A & D;\nendmodule\n")
    with pytest.raises(common.BenchError, match="no value for D"):
        share.check_vector(CELL, run.logic, ["A"], model)


@pytest.mark.parametrize("vector, message", [(None, "no share_vector"),
                                             (["CLK"], "not data inputs"),
                                             (["C"], "not data inputs"),
                                             (["A", "A"], "twice"),
                                             ("A", "not a list")])
def test_bad_share_vector_fails(tmp_path, vector, message):
    run = setting_with(tmp_path, vector)
    with pytest.raises(common.BenchError, match=message):
        share.bench(run)
    assert not list(run.folder.glob("*.sp"))


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("x_lowest, vsw, expected", [(1.3, 0.9, 400.0), (0.9, 1.3, -400.0),
                                                     (1.677, 0.915, 762.0)])
def test_margin_is_lowest_node_less_switching_point(x_lowest, vsw, expected):
    assert share.margin_mv(x_lowest, vsw) == pytest.approx(expected)


def test_y_peak_just_past_limit_fails():
    with pytest.raises(common.BenchError, match="25% the next domino gate"):
        share.y_peak_pct(0.2501 * VDD, VDD)


@pytest.mark.parametrize("fraction", [0.2499, 0.25])
def test_y_peak_up_to_limit_passes(fraction):
    assert share.y_peak_pct(fraction * VDD, VDD) == pytest.approx(100 * fraction)


def test_y_peak_fails_even_with_positive_margin():
    found = {"vsw": 0.9, "x_before": 1.8, "x_lowest": 1.5, "y_peak": 0.26 * VDD}
    with pytest.raises(common.BenchError, match=r"margin_mv = 600"):
        share.figures(found, VDD)


@pytest.mark.parametrize("name, value, message", [("vsw", 0.0, "not between the rails"),
                                                  ("vsw", 3.0, "outside the rails"),
                                                  ("x_lowest", -1.0, "outside the rails"),
                                                  ("x_before", 1.5, "before the share vector")])
def test_implausible_measure_fails(name, value, message):
    found = {"vsw": 0.9, "x_before": 1.8, "x_lowest": 1.5, "y_peak": 0.01}
    found[name] = value
    with pytest.raises(common.BenchError, match=message):
        share.figures(found, VDD)


# ------------------------------------------------------------------------------
#  Bars of the measures
# ------------------------------------------------------------------------------
SOUND      = {"vsw": 0.9, "x_before": 1.8, "x_lowest": 1.5, "y_peak": 0.01}
RAIL_LOW   = -0.1 * VDD
RAIL_HIGH  = 1.1 * VDD
PRECHARGED = 0.9 * VDD


@pytest.mark.parametrize("name", ["vsw", "x_before", "x_lowest", "y_peak"])
@pytest.mark.parametrize("value", [RAIL_LOW - 0.001, RAIL_HIGH + 0.001])
def test_measure_just_outside_a_rail_fails(name, value):
    found = dict(SOUND, **{name: value})
    with pytest.raises(common.BenchError, match=f"measure {name} = .* outside the rails"):
        share.figures(found, VDD)


@pytest.mark.parametrize("name, value", [("x_lowest", RAIL_LOW + 0.001),
                                         ("x_lowest", RAIL_HIGH - 0.001),
                                         ("x_before", RAIL_HIGH - 0.001),
                                         ("y_peak",   RAIL_LOW + 0.001)])
def test_measure_just_inside_a_rail_passes(name, value):
    found = dict(SOUND, **{name: value})
    result = share.figures(found, VDD)
    assert result["x_lowest_v"] == found["x_lowest"]
    assert result["y_peak_pct"] == pytest.approx(100 * found["y_peak"] / VDD)


# Inside the rails, these levels meet the bench's next bar instead.
@pytest.mark.parametrize("name, value, message", [
    ("vsw",      RAIL_LOW + 0.001,  "switching point -0.179 V is not between the rails"),
    ("vsw",      RAIL_HIGH - 0.001, "switching point 1.979 V is not between the rails"),
    ("x_before", RAIL_LOW + 0.001,  "stands at -0.179 V before the share vector"),
    ("y_peak",   RAIL_HIGH - 0.001, "Y peaks at 109.94% of VDD"),
])
def test_measure_just_inside_a_rail_meets_the_next_bar(name, value, message):
    with pytest.raises(common.BenchError, match=message):
        share.figures(dict(SOUND, **{name: value}), VDD)


@pytest.mark.parametrize("vsw", [0.001, VDD - 0.001])
def test_switching_point_just_inside_the_rails_passes(vsw):
    assert share.figures(dict(SOUND, vsw=vsw), VDD)["vsw_v"] == vsw


def test_switching_point_on_the_upper_rail_fails():
    with pytest.raises(common.BenchError, match="switching point 1.8 V is not between"):
        share.figures(dict(SOUND, vsw=VDD), VDD)


@pytest.mark.parametrize("x_before", [PRECHARGED, PRECHARGED + 0.001])
def test_precharge_up_to_the_bar_passes(x_before):
    assert share.figures(dict(SOUND, x_before=x_before), VDD)["x_lowest_v"] == 1.5


def test_precharge_just_under_the_bar_fails():
    with pytest.raises(common.BenchError, match="stands at 1.619 V before the share vector, "
                                                "below 90% of VDD"):
        share.figures(dict(SOUND, x_before=PRECHARGED - 0.001), VDD)


# ------------------------------------------------------------------------------
#  Worst of the cases
# ------------------------------------------------------------------------------
FAST_A = share.Case(("A",), "fast")
SLOW_A = share.Case(("A",), "slow")
FAST_B = share.Case(("B",), "fast")


def result(margin: float, peak: float) -> dict[str, float]:
    return {"margin_mv": margin, "y_peak_pct": peak, "vsw_v": 0.9,
            "x_lowest_v": 0.9 + margin / 1000}


@pytest.mark.parametrize("order", [[FAST_A, SLOW_A], [SLOW_A, FAST_A]])
def test_least_margin_is_picked_in_either_order(order):
    verdict = share.worst(order, {FAST_A: result(600.0, 0.2), SLOW_A: result(500.0, 0.2)})
    assert verdict.least_margin == SLOW_A
    assert verdict.figures["margin_mv"] == 500.0
    assert verdict.figures["x_lowest_v"] == pytest.approx(1.4)


@pytest.mark.parametrize("order", [[FAST_A, SLOW_A], [SLOW_A, FAST_A]])
def test_highest_peak_is_picked_in_either_order(order):
    verdict = share.worst(order, {FAST_A: result(600.0, 0.3), SLOW_A: result(600.0, 0.1)})
    assert verdict.highest_peak == FAST_A
    assert verdict.figures["y_peak_pct"] == 0.3


def test_least_margin_and_highest_peak_come_from_their_own_cases():
    results = {FAST_A: result(600.0, 0.2), SLOW_A: result(500.0, 0.1),
               FAST_B: result(700.0, 0.3)}
    verdict = share.worst([FAST_A, SLOW_A, FAST_B], results)
    assert (verdict.least_margin, verdict.highest_peak) == (SLOW_A, FAST_B)
    assert verdict.figures == {"margin_mv": 500.0, "y_peak_pct": 0.3, "vsw_v": 0.9,
                               "x_lowest_v": pytest.approx(1.4)}


def test_missing_case_result_fails():
    with pytest.raises(common.BenchError, match="no result for vector A, 1500 ps data edge"):
        share.worst([FAST_A, SLOW_A], {FAST_A: result(600.0, 0.2)})


def test_result_of_no_case_fails():
    with pytest.raises(common.BenchError, match="a result for vector B, 10 ps data edge"):
        share.worst([FAST_A], {FAST_A: result(600.0, 0.2), FAST_B: result(700.0, 0.3)})


def test_no_case_fails():
    with pytest.raises(common.BenchError, match="no share case"):
        share.worst([], {})


# ------------------------------------------------------------------------------
#  Edges in the deck
# ------------------------------------------------------------------------------
def pwl(deck: str, source: str) -> list[tuple[float, float]]:
    """Points of a PWL source in the deck, times in ps."""
    line = next(line for line in deck.splitlines() if line.split()[0] == source)
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(word[:-1]) * 1000 if word.endswith("n") else float(word) * 1e12
             for word in words[0::2]]
    return list(zip(times, [float(word) for word in words[1::2]]))


def crossing(points: list[tuple[float, float]], level: float, rising: bool) -> float:
    """The first time the source passes a level in the given direction."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"never passes {level} V")


def slew_ps(points: list[tuple[float, float]], rising: bool) -> float:
    low, high = crossing(points, 0.2 * VDD, rising), crossing(points, 0.8 * VDD, rising)
    return abs(high - low)


def test_fast_edge_is_10_ps_in_the_deck_written(tmp_path):
    assert run_with_fake(tmp_path, "share_ngspice_silent").returncode != 0
    deck = (tmp_path / "run" / "share.sp").read_text()
    assert slew_ps(pwl(deck, "va_fast_a"), rising=True) == pytest.approx(10.0, abs=0.01)
    assert slew_ps(pwl(deck, "va_slow_a"), rising=True) == pytest.approx(1500.0, abs=0.01)
    for case in ("a_fast", "a_slow"):
        other, clock = pwl(deck, f"v{case}_b"), pwl(deck, f"v{case}_clk")
        assert slew_ps(other, rising=False) == pytest.approx(1500.0, abs=0.01)
        # B has fallen before CLK rises for the second evaluation.
        second_clock = [point for point in clock if point[0] > share.OTHERS_FALL_NS * 1000]
        assert crossing(other, 0.2 * VDD, rising=False) < crossing(second_clock, 0.2 * VDD,
                                                                    rising=True)


def test_empty_vector_takes_the_edge_on_clk(tmp_path):
    env = environment(tmp_path)
    env["SIGNOFF_NETLIST"] = str(ROOT / "build" / "extracted" / "dnor2_kp_4.spice")
    run = common.setting("dnor2_kp_4", env)
    deck = share.deck(run, share.cases(run))
    for case, expected in (("clk_fast", 10.0), ("clk_slow", 1500.0)):
        clock = [point for point in pwl(deck, f"v{case}_clk")
                 if point[0] > share.OTHERS_FALL_NS * 1000]
        assert slew_ps(clock, rising=True) == pytest.approx(expected, abs=0.01)


# ------------------------------------------------------------------------------
#  ngspice output
# ------------------------------------------------------------------------------
def run_with_fake(tmp_path: Path, fake: str) -> subprocess.CompletedProcess:
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").symlink_to(CASES / fake)
    env = environment(tmp_path)
    env["PATH"] = f"{tools}{os.pathsep}{env['PATH']}"
    return run_bench(env)


@pytest.mark.parametrize("fake, message", [
    ("share_ngspice_garbled",            "missing or garbled"),
    ("share_ngspice_silent",             "missing or garbled"),
    ("share_ngspice_failed",             "ngspice exited 1"),
    ("share_cases_ngspice_garbled",      "missing or garbled: x_lowest_a_slow"),
    ("share_cases_ngspice_missing_case", "missing or garbled: x_before_b_slow, x_lowest_b_slow, "
                                         "y_peak_b_slow"),
    ("share_cases_ngspice_y_high",       "vector B, 10 ps data edge: Y peaks at 25.56% of VDD"),
])
def test_bad_ngspice_output_fails(tmp_path, fake, message):
    result = run_with_fake(tmp_path, fake)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_output_names_the_worst_cases_beside_the_figures(tmp_path):
    result = run_with_fake(tmp_path, "share_cases_ngspice_good")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "worst margin_mv: vector A, 1500 ps data edge",
        "worst y_peak_pct: vector B, 10 ps data edge",
        "margin_mv = 600", "y_peak_pct = 2", "vsw_v = 0.9", "x_lowest_v = 1.5"]


def test_missing_ngspice_fails(tmp_path):
    env = environment(tmp_path)
    env["PATH"] = str(tmp_path / "empty")
    result = subprocess.run([sys.executable, "-m", "usdyn.benches.share", CELL], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr


# ------------------------------------------------------------------------------
#  Cross-check: charge conservation (usdyn design, section 6)
# ------------------------------------------------------------------------------
def shared_nodes(text: str, dynamic: str, vector: list[str]) -> list[str]:
    """Inner nets that a transistor gated by the vector joins to the dynamic node."""
    _, body = common.subcircuit(text, CELL)
    found = []
    for line in body:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        drain, gate, source = words[1:4]
        if gate in vector and dynamic in (drain, source):
            found.append(source if drain == dynamic else drain)
    return found


def capacitance_lines(text: str, dynamic: str, nodes: list[str]) -> list[str]:
    """A copy of the cell with X, the shared nodes and A forced, for AC charge."""
    ports, _ = common.subcircuit(text, CELL)
    nets = common.supply_nets(ports, {"A": "cap_a", "B": "0", "CLK": "vdd", "Y": "cap_y"})
    lines = common.flatten(text, CELL, nets, "cap_")
    lines += [f"ccapload cap_y 0 {common.LIGHT_LOAD_PF:g}p",
              f"vcapx cap_{dynamic} 0 dc {VDD:g} ac 1",
              "vcapa cap_a 0 dc 0 ac 0"]
    lines += [f"vcapn{number} cap_{node} 0 dc 0 ac 1" for number, node in enumerate(nodes)]
    return lines


def trapezoid(values: list[float], span: float) -> float:
    """Integral over a span of values at evenly spaced points, ends included."""
    return span / (len(values) - 1) * (sum(values) - (values[0] + values[-1]) / 2)


@pytest.fixture(scope="module")
def crosscheck(tmp_path_factory):
    """The bench at tt, and one second ngspice run on the extracted netlist.

    The second run holds the keeper off (KG forced to VDD, as the eval bench's
    reference run) on the stimulus of the bench's case of least margin, which
    its output names. On a separate copy of the cell, it takes node
    capacitances as the imaginary part of the current of a source driving 1 V
    AC at 100 MHz: C_x and C_n with X and the shared nodes driven together
    (their mutual capacitance carries no current then), at COUPLING_STEPS + 1
    points on a straight path from the keeper-off run's start voltages to its
    end voltages with A = 0 and averaged (trapezoids), then A's coupling into
    them with A driven alone, at A = 0 to VDD in as many steps, X and the nodes
    at the end voltages. The meas results live in the tran1 plot, so alter
    names them so.
    """
    folder = tmp_path_factory.mktemp("share")
    result = run_bench(environment(folder))
    assert result.returncode == 0, result.stderr
    bench = common.measures(result.stdout, ["margin_mv", "y_peak_pct", "vsw_v", "x_lowest_v"])

    run = setting_with(folder / "second", ["A"])
    case = next(case for case in share.cases(run)
                if f"worst margin_mv: {case.describe()}\n" in result.stdout)
    assert case.vector == ("A",), case
    text = NETLIST.read_text()
    dynamic = run.description.get("dynamic_node", "X").lower()
    keeper = run.description.get("keeper_gate", "KG").lower()
    nodes = shared_nodes(text, dynamic, ["A"])
    assert len(nodes) == 2, nodes
    prefix = f"{case.label}_"
    window, stop = share.window_ns(case), share.STOP_NS
    deck = share.deck(run, [case])
    extra = [f"vkeeperoff {prefix}{keeper} 0 {VDD:g}"] + capacitance_lines(text, dynamic, nodes)
    sum_n = " + ".join(f"i(vcapn{number})" for number in range(len(nodes)))
    mean_start = " + ".join(f"v({prefix}{node})" for node in nodes)
    omega = 2 * math.pi * ANALYSIS_HZ
    control = [f"meas tran x_start find v({prefix}{dynamic}) at={window - 0.05:g}n",
               f"meas tran x_end find v({prefix}{dynamic}) at={stop:g}n",
               f"let n_mean = ({mean_start}) / {len(nodes)}",
               f"meas tran n_start find n_mean at={window - 0.05:g}n",
               f"meas tran n_end find n_mean at={stop:g}n",
               ]
    for step in range(COUPLING_STEPS + 1):
        share_of_path = step / COUPLING_STEPS
        control += [f"alter vcapx dc = tran1.x_start + (tran1.x_end - tran1.x_start) * "
                    f"{share_of_path:.6g}"]
        control += [f"alter vcapn{number} dc = tran1.n_start + (tran1.n_end - tran1.n_start) "
                    f"* {share_of_path:.6g}" for number in range(len(nodes))]
        control += [f"ac lin 1 {ANALYSIS_HZ:g} {ANALYSIS_HZ:g}",
                    f"let c_x_{step} = -imag(i(vcapx)) / {omega:.10g}",
                    f"let c_n_{step} = -imag({sum_n}) / {omega:.10g}",
                    f"print c_x_{step} c_n_{step}"]
    control += ["alter vcapx ac = 0", "alter vcapa ac = 1"]
    control += [f"alter vcapn{number} ac = 0" for number in range(len(nodes))]
    control += ["let x_bias = @vcapx[dc]", "let n_bias = @vcapn0[dc]", "print x_bias n_bias"]
    for step in range(COUPLING_STEPS + 1):
        control += [f"alter vcapa dc = {VDD * step / COUPLING_STEPS:.6g}",
                    f"ac lin 1 {ANALYSIS_HZ:g} {ANALYSIS_HZ:g}",
                    f"let c_a_{step} = imag(i(vcapx) + {sum_n}) / {omega:.10g}",
                    f"print c_a_{step}"]
    deck = deck.replace(".control\n", "\n".join(extra) + "\n.control\n", 1)
    deck = deck.replace("quit 0\n", "\n".join(control) + "\nquit 0\n", 1)
    output = common.run(run.folder, "crosscheck", deck)
    second = common.measures(output, ["x_start", "x_end", "n_start", "n_end",
                                      f"x_lowest_{case.label}", "x_bias", "n_bias"]
                             + [f"c_{kind}_{step}" for kind in ("x", "n", "a")
                                for step in range(COUPLING_STEPS + 1)])
    second["x_lowest"] = second[f"x_lowest_{case.label}"]
    second["c_x"] = trapezoid([second[f"c_x_{step}"] for step in range(COUPLING_STEPS + 1)], 1)
    second["c_n"] = trapezoid([second[f"c_n_{step}"] for step in range(COUPLING_STEPS + 1)], 1)
    log = (run.folder / "crosscheck.log").read_text()
    assert "Error" not in log, log
    assert second["x_bias"] == pytest.approx(second["x_end"])
    assert second["n_bias"] == pytest.approx(second["n_end"])
    return {"bench": bench, "second": second}


@pytest.mark.xfail(strict=True, reason="listed miss: ideal sharing predicts a drop 2.5 times "
                   "the keeper-on bench's, see Listed misses, section 2 "
                   "(Failing test cases)")
def test_bench_drop_against_ideal_sharing(crosscheck):
    """Ideal sharing: V_share = (C_x VDD + C_n V_n0) / (C_x + C_n), V_n0 = 0.

    A listed miss: the tt run of this file gave a bench drop of 198 mV, under
    A's 10 ps edge, against 501 mV. The keeper-off run shows why: the stack
    node starts at -0.36 V, not 0, ends at 1.18 V (in_a cuts off at VDD less
    its threshold) and A's gate couples 3.3 fC in. With the keeper on, X also
    refills while in_a conducts.
    """
    bench, second = crosscheck["bench"], crosscheck["second"]
    c_x, c_n = second["c_x"], second["c_n"]
    v_share = c_x * VDD / (c_x + c_n)
    ideal_drop, drop = VDD - v_share, VDD - bench["x_lowest_v"]
    assert 5e-15 < c_x < 30e-15 and 1e-15 < c_n < 15e-15, (c_x, c_n)
    assert drop == pytest.approx(ideal_drop, rel=IDEAL_TOLERANCE), (
        f"bench drop {drop * 1000:.0f} mV, ideal sharing {ideal_drop * 1000:.0f} mV "
        f"(C_x {c_x * 1e15:.2f} fF, C_n {c_n * 1e15:.2f} fF)")


def test_keeper_off_drop_against_charge_balance(crosscheck):
    """Charge on X and the shared nodes, with A's coupling charge, is conserved.

    C_x (x_start - x_end) = C_n (n_end - n_start) - Q_a, with C_x and C_n the
    path means and Q_a A's coupling capacitance integrated from 0 to VDD at
    the end state: charge is a function of state, so this path gives it.
    The stack node stops below X (in_a cuts off at VDD less its threshold), so
    its end voltage comes from the keeper-off run.
    """
    second = crosscheck["second"]
    coupling = [second[f"c_a_{step}"] for step in range(COUPLING_STEPS + 1)]
    charge_a = trapezoid(coupling, VDD)
    predicted = (second["c_n"] * (second["n_end"] - second["n_start"]) - charge_a) \
        / second["c_x"]
    drop = second["x_start"] - second["x_end"]
    print(f"keeper off: drop {drop * 1000:.1f} mV, charge balance {predicted * 1000:.1f} mV, "
          f"C_x {second['c_x'] * 1e15:.2f} fF, C_n {second['c_n'] * 1e15:.2f} fF, "
          f"Q_a {charge_a * 1e15:.2f} fC, n {second['n_start']:.3f} to {second['n_end']:.3f} V")
    assert drop > 0.1
    assert drop == pytest.approx(predicted, rel=KEEPER_OFF_TOLERANCE), (drop, predicted)


def test_keeper_narrows_the_drop(crosscheck):
    bench, second = crosscheck["bench"], crosscheck["second"]
    keeper_on = VDD - bench["x_lowest_v"]
    keeper_off = second["x_start"] - second["x_lowest"]
    assert 0 < keeper_on < keeper_off
    assert bench["margin_mv"] == pytest.approx((bench["x_lowest_v"] - bench["vsw_v"]) * 1000,
                                               abs=0.01)


# ------------------------------------------------------------------------------
#  Vectors of the other domino cells
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, vector, evaluates", [
    ("dnor2_kp_4", [],             False),
    ("dnor2_kp_4", ["A"],          True),
    ("dnor2_kp_4", ["B"],          True),
    ("dao22_kp_4", ["A1", "B1"],   False),
    ("dao22_kp_4", ["A1", "A2"],   True),
    ("dao22_kp_4", ["B1", "B2"],   True),
])
def test_vectors_of_each_cell_against_its_model(cell, vector, evaluates):
    description = sources.load_cell(cell)
    logic = cell_logic(description.table)
    verilog = ROOT / "cells" / cell / f"{cell}.v"
    if evaluates:
        with pytest.raises(common.BenchError, match="it would evaluate"):
            share.check_vector(cell, logic, vector, verilog)
    else:
        share.check_vector(cell, logic, vector, verilog)
        assert list(description.get("share_vector")) == vector
