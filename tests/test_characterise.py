# ==============================================================================
#  test_characterise.py  ·  characteriser arithmetic, parsing and picks
# ==============================================================================

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from usdyn import indices
from usdyn.liberty import characterise
from usdyn.liberty import writer as liberty
from usdyn.liberty import reader as liberty_reader
from usdyn.liberty.characterise import CharacteriseError
from usdyn.sources import Corner
from usdyn.liberty.logic import Expression, LogicError, cell_logic
from usdyn.provenance import Provenance

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
RUN = Provenance("0" * 40, False, "2026-12-20 00:00 UTC", "ngspice-45")


# ------------------------------------------------------------------------------
#  Indices
# ------------------------------------------------------------------------------
def test_indices_rise_strictly():
    indices.check_index(indices.SLEWS_NS, "slew index")
    indices.check_index(indices.LOADS_PF, "load index")


@pytest.mark.parametrize("values", [(0.01, 0.04, 0.04, 0.3, 0.7),
                                    (0.01, 0.04, 0.03, 0.3, 0.7),
                                    (0.0, 0.04, 0.12, 0.3, 0.7),
                                    (0.01, 0.04, 0.12, 0.3)])
def test_bad_indices_fail(values):
    with pytest.raises(indices.TableIndexError):
        indices.check_index(values, "slew index")


# ------------------------------------------------------------------------------
#  Measures
# ------------------------------------------------------------------------------
def test_measures_read_in_any_case():
    text = "clock_y_0_0_0_rise_delay = 5.5e-11 targ= 1e-9 trig= 9e-10\nleak_0_current = -7e-10\n"
    values = characterise.read_measures(text, ["clock_Y_0_0_0_rise_delay", "leak_0_current"])
    assert values["clock_Y_0_0_0_rise_delay"] == pytest.approx(5.5e-11)


def test_missing_measure_fails():
    text = "clock_y_0_0_0_rise_delay = 5.5e-11\n meas tran leak_0_current avg i(vpwr) failed!\n"
    with pytest.raises(CharacteriseError, match="1 measures missing or garbled: leak_0_current"):
        characterise.read_measures(text, ["clock_Y_0_0_0_rise_delay", "leak_0_current"])


def test_garbled_measure_fails():
    text = "clock_y_0_0_0_rise_delay = nan\n"
    with pytest.raises(CharacteriseError, match="missing or garbled"):
        characterise.read_measures(text, ["clock_Y_0_0_0_rise_delay"])


# ------------------------------------------------------------------------------
#  Constraint searches
# ------------------------------------------------------------------------------
def search(key: str, kind: str, states: int = 1) -> characterise.Search:
    return characterise.Search(key, kind, [{}] * states, 0.0, 1.0, "Y", (0.5, 1.0), 1.8)


SETUP     = search("setup_fall_A_0_0", "setup_fall", 3)
PULSE     = search("pulse_high", "pulse_high")
LOW, HIGH = characterise.BRACKETS_NS["setup_fall"]


def test_search_results_read_in_any_case():
    text = "setup_fall_a_0_0 = 0.0125 0.00859375 2\npulse_high = 0.3 0.29 0\n"
    found, limiting = characterise.read_searches(text, [SETUP, PULSE])
    assert found == {"setup_fall_A_0_0": 0.0125, "pulse_high": 0.3}
    assert limiting == {"setup_fall_A_0_0": 2, "pulse_high": 0}


def test_search_just_inside_its_bracket_passes():
    text = f"setup_fall_a_0_0 = {HIGH - 0.001} {LOW + 0.001} 0\n"
    assert characterise.read_searches(text, [SETUP])[0] == {"setup_fall_A_0_0": HIGH - 0.001}


def test_later_state_failing_at_the_top_names_its_state():
    text = f"setup_fall_a_0_0 = {HIGH} {HIGH} 2\n"
    with pytest.raises(CharacteriseError, match="fails across the bracket .* in side state 2"):
        characterise.read_searches(text, [SETUP])


def test_search_at_the_top_of_its_bracket_fails():
    text = f"setup_fall_a_0_0 = {HIGH} {HIGH - 0.004} 0\n"
    with pytest.raises(CharacteriseError, match=f"fails across the bracket up to {HIGH} ns"):
        characterise.read_searches(text, [SETUP])


def test_search_at_the_bottom_of_its_bracket_fails():
    text = f"setup_fall_a_0_0 = {LOW + 0.004} {LOW} 0\n"
    with pytest.raises(CharacteriseError, match=f"works across the bracket down to {LOW} ns"):
        characterise.read_searches(text, [SETUP])


def test_missing_search_result_fails():
    text = "setup_fall_a_0_0 = 0.0125 0.00859375 0\n"
    with pytest.raises(CharacteriseError, match="search pulse_high printed no result"):
        characterise.read_searches(text, [SETUP, PULSE])


@pytest.mark.parametrize("printed", ["$high $low $limiting", "0.0125 zero 0", "nan 0.0086 0",
                                     "0.0086 0.0125 0", "0.0125 0.0125 0", "0.0125 0.0086 1.5",
                                     "0.0125 0.0086 3", "0.0125 0.0086 -1"])
def test_garbled_search_result_fails(printed):
    with pytest.raises(CharacteriseError, match="search setup_fall_A_0_0 printed"):
        characterise.read_searches(f"setup_fall_a_0_0 = {printed}\n", [SETUP])


def test_search_result_without_its_state_fails():
    with pytest.raises(CharacteriseError, match="search setup_fall_A_0_0 printed no result"):
        characterise.read_searches("setup_fall_a_0_0 = 0.0125 0.0086\n", [SETUP])


# ------------------------------------------------------------------------------
#  Worst picks
# ------------------------------------------------------------------------------
def test_worst_table_in_both_orders():
    slow = [[2.0, 1.0], [3.0, 4.0]]
    fast = [[1.0, 2.0], [3.5, 0.5]]
    expected = [[2.0, 2.0], [3.5, 4.0]]
    assert characterise.worst([slow, fast]) == expected
    assert characterise.worst([fast, slow]) == expected


def test_worst_leakage_in_both_orders():
    low, high = {"when": "A", "value_nw": 1.2}, {"when": "!A", "value_nw": 7.5}
    assert characterise.worst_leakage([low, high]) == 7.5
    assert characterise.worst_leakage([high, low]) == 7.5
    with pytest.raises(CharacteriseError):
        characterise.worst_leakage([])


# ------------------------------------------------------------------------------
#  Energy and settling
# ------------------------------------------------------------------------------
def test_energy_hand_calculation():
    # 100 fC from the supply over 2 ns with 1 uA of leakage, 10 fF charged to 1.8 V:
    # 1.8 x (100 fC - 2 fC) = 176.4 fJ, less 10 fF x 1.8^2 = 32.4 fJ, gives 144 fJ.
    values = characterise.Measures({"x_charge": -100e-15, "x_base": -1e-6})
    assert characterise.energy_pj(values, "x", 1.0, 3.0, 1.8, 0.01, True) == pytest.approx(0.144)
    assert characterise.energy_pj(values, "x", 1.0, 3.0, 1.8, 0.01, False) == pytest.approx(0.1764)


def test_unsettled_output_fails():
    values = characterise.Measures({"x_final": 1.72})
    characterise.settled(values, "x", 1.8, True)
    with pytest.raises(CharacteriseError, match="does not settle"):
        characterise.settled(values, "x", 1.8, False)
    values = characterise.Measures({"x_final": 1.70})
    with pytest.raises(CharacteriseError, match="does not settle"):
        characterise.settled(values, "x", 1.8, True)


# ------------------------------------------------------------------------------
#  Cells and netlists
# ------------------------------------------------------------------------------
def copy_cell(tmp_path: Path, netlist_text: str | None) -> Path:
    shutil.copytree(ROOT / "cells" / "dnand2_kp_4", tmp_path / "cells" / "dnand2_kp_4")
    if netlist_text is not None:
        (tmp_path / "build" / "extracted").mkdir(parents=True)
        (tmp_path / "build" / "extracted" / "dnand2_kp_4.spice").write_text(netlist_text)
    return tmp_path


def test_cell_missing_from_netlist_fails(tmp_path):
    root = copy_cell(tmp_path, ".subckt other A B\n.ends\n")
    with pytest.raises(CharacteriseError, match="holds no subcircuit dnand2_kp_4"):
        characterise.netlist("dnand2_kp_4", root)


def test_missing_netlist_names_the_extraction(tmp_path):
    root = copy_cell(tmp_path, None)
    with pytest.raises(CharacteriseError, match="run signoff extract"):
        characterise.netlist("dnand2_kp_4", root)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cells/nosuch/cell.toml: no such cell description"):
        characterise.read_cell("nosuch", tmp_path)


def test_deck_takes_every_run():
    cell, logic = characterise.read_cell("dnand2_kp_4", ROOT)
    runs = characterise.plan(logic, TT.vdd)
    text = characterise.deck("dnand2_kp_4", cell.ports, logic, TT, runs, Path("netlist.spice"),
                             Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"))
    # tables of CLK, A and B, three pin runs, three capacitance runs, eight leakage states
    assert text.count("\ntran ") == len(runs) == 6 * 6 * (1 + 2) + 3 + 3 + 8
    assert "xcell a b clk 0 0 vpwr vpwr y dnand2_kp_4" in text
    assert ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n" in text


# ------------------------------------------------------------------------------
#  Logic
# ------------------------------------------------------------------------------
def test_domino_and_sensitising_states():
    cell, logic = characterise.read_cell("dnand2_kp_4", ROOT)
    assert logic.clock == "CLK" and logic.data == ["A", "B"]
    assert logic.sensitising("Y", "A") == [{"B": 1, "CLK": 1}]
    assert logic.sensitising("Y", "CLK") == [{"A": 1, "B": 1}]
    assert logic.sense("Y", "CLK") == "positive_unate"


def test_or_has_two_states_for_clock():
    cell = {"cell": {"name": "probe", "function": "Y = CLK&(A|B)",
                     "ports": ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"],
                     "precharge": "!CLK"}}
    logic = cell_logic(cell)
    assert logic.sensitising("Y", "A") == [{"B": 0, "CLK": 1}]
    assert len(logic.sensitising("Y", "CLK")) == 3


@pytest.mark.parametrize("text", ["CLK&", "(A|B", "A B", "A+B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_function_of_unknown_pin_fails():
    cell = {"cell": {"name": "probe", "function": "Y = A&C", "ports": ["A", "B", "Y"]}}
    with pytest.raises(LogicError, match="reads C"):
        cell_logic(cell)


# ------------------------------------------------------------------------------
#  Liberty writer
# ------------------------------------------------------------------------------
def test_number_format():
    assert liberty.number(0.1000004) == "0.1"
    assert liberty.number(-0.0000001) == "0"
    assert liberty.number(12.0) == "12"


def test_physical_cell_needs_its_lef(tmp_path):
    shutil.copytree(ROOT / "cells" / "tap_1", tmp_path / "cells" / "tap_1")
    with pytest.raises(liberty.LibertyWriteError, match="no lef/tap_1.lef"):
        liberty.text(TT, ["tap_1"], {"tap_1": {"logic": False}}, "test", tmp_path, RUN)
    (tmp_path / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "tap_1.lef", tmp_path / "lef")
    text = liberty.text(TT, ["tap_1"], {"tap_1": {"logic": False}}, "test", tmp_path, RUN)
    assert "area : 2.5024;" in text and "pg_type : primary_power;" in text
    assert "\n    pin (" not in text
    assert "    dont_use : true;" in text


# ------------------------------------------------------------------------------
#  Every side state
# ------------------------------------------------------------------------------
OR_CELL = {"cell": {"name": "probe", "function": "Y = CLK&(A|B)",
                    "ports": ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"],
                    "precharge": "!CLK"}}


def test_tables_take_every_side_state_of_clock():
    logic = cell_logic(OR_CELL)
    runs = characterise.plan(logic, 1.8)
    assert sum(run.key.startswith("clock_") for run in runs) == 3 * 36
    assert sum(run.key.startswith("data_") for run in runs) == 2 * 36


def every_search(logic, precharge_ns: float = 1.0) -> list[characterise.Search]:
    return (characterise.pulse_searches(logic, "Y", 1.8)
            + characterise.edge_searches(logic, "Y", 1.8, precharge_ns))


def test_searches_hold_every_side_state():
    logic = cell_logic(OR_CELL)
    searches = {found.key: found for found in every_search(logic)}
    assert len(searches["setup_fall_A_0_0"].states) == 1          # B low
    assert len(searches["pulse_high_2"].states) == 3
    levels = [state["A"][0] for state in searches["pulse_high_2"].states]
    assert levels == ["0 0", "0 1.8", "0 1.8"]
    # pulse_low: a data input that is high falls with CLK
    assert [len(state["B"]) for state in searches["pulse_low_2"].states] == [3, 1, 3]


def search_lines(states: int) -> list[str]:
    found = search("hold_rise_A_0_0", "hold_rise", states)
    found.states = [{"A": ["0 0"], "CLK": ["0 0"]}] * states
    return characterise.search_block(found, ["A", "CLK"])


def test_first_state_is_bisected_and_each_other_tried_once():
    lines = [line.strip() for line in search_lines(3)]
    assert lines.count("let t = $high") == 2
    assert sum(line.startswith("tran ") for line in lines) == 3 + 2
    assert lines.count("set limiting = 1") == lines.count("set limiting = 2") == 1
    assert lines[-1] == 'echo "hold_rise_A_0_0 = $high $low $limiting"'


def test_bisection_stops_at_the_bracket_resolution():
    low, high = characterise.BRACKETS_NS["hold_rise"]
    width = (high - low) / 2 ** characterise.SEARCH_STEPS
    lines = [line.strip() for line in search_lines(1)]
    gate = next(line for line in lines if line.startswith("if width > "))
    assert float(gate.split(">")[1]) == pytest.approx(width, rel=2e-3)
    assert "while count < 8" in lines


def test_longest_jobs_start_first():
    cell, logic = characterise.read_cell("dao22_kp_4", ROOT)
    tables = characterise.transients(characterise.simulate, logic)
    searches = characterise.transients(characterise.search, logic)
    assert tables == 7 * 36 + 4 * 3 * 36 + 5 + (4 * 3 + 7) + 32
    assert searches > 8 * len(every_search(logic))
    assert characterise.transients(characterise.simulate, None) == 0


def test_error_line_fails_a_characterisation_run(tmp_path, monkeypatch):
    import os
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "bench_ngspice_error", tools / "ngspice")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "deck.sp").write_text("* deck\n")
    with pytest.raises(CharacteriseError, match="ngspice says 'Error: no such vector pa0'"):
        characterise.ngspice(tmp_path, "deck.sp", "probe")


# ------------------------------------------------------------------------------
#  Capacitance in the evaluating state
# ------------------------------------------------------------------------------
def charges(rise: dict[int, float], evaluated: float = 1.8) -> characterise.Measures:
    values = characterise.Measures()
    for side, charge in rise.items():
        values[f"cap_a_{side}_rise_input"] = -charge
        values[f"cap_a_{side}_fall_input"] = charge / 2 + side * 1e-16
        values[f"cap_a_{side}_evaluated"] = evaluated
    return values


def test_evaluating_capacitance_hand_calculation():
    figures = characterise.evaluating_capacitance("A", 1, charges({0: 1.8e-14}), 1.8)
    assert figures["rise_capacitance"] == pytest.approx(0.01)          # 18 fC / 1.8 V = 10 fF
    assert figures["fall_capacitance"] == pytest.approx(0.005)
    assert figures["capacitance"] == pytest.approx(0.01)


def test_evaluating_capacitance_takes_the_most_charge_in_both_orders():
    first = characterise.evaluating_capacitance("A", 2, charges({0: 1e-14, 1: 2e-14}), 1.8)
    second = characterise.evaluating_capacitance("A", 2, charges({0: 2e-14, 1: 1e-14}), 1.8)
    assert (first["capacitance_side"], second["capacitance_side"]) == (1, 0)
    assert first["rise_capacitance"] == pytest.approx(second["rise_capacitance"])
    assert first["fall_capacitance"] == pytest.approx(1e-14 / 1.8 * 1e12 + 1e-16 / 1.8 * 1e12)


def test_state_that_does_not_evaluate_fails():
    with pytest.raises(CharacteriseError, match="did not evaluate"):
        characterise.evaluating_capacitance("A", 1, charges({0: 1e-14}, evaluated=0.9 * 1.8 - 0.01),
                                            1.8)
    assert characterise.evaluating_capacitance("A", 1, charges({0: 1e-14}, evaluated=0.9 * 1.8),
                                               1.8)["rise_capacitance"] > 0


def test_missing_capacitance_measure_fails():
    values = charges({0: 1e-14})
    del values["cap_a_0_fall_input"]
    with pytest.raises(KeyError):
        characterise.evaluating_capacitance("A", 1, values, 1.8)


def level_at(points: list[float], time_ns: float) -> float:
    """A PWL source's value at a time, points as flattened (time, value) pairs."""
    pairs = list(zip(points[::2], points[1::2]))
    if len(pairs) == 1:
        return pairs[0][1]
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= time_ns <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time_ns - t0) / (t1 - t0)
    return pairs[-1][1]


def test_capacitance_runs_rise_with_clock_high_and_fall_with_it_low():
    cell, logic = characterise.read_cell("dnand2_kp_4", ROOT)
    runs = {run.key: run for run in characterise.capacitance_runs(logic, "Y", 1.8)}
    assert set(runs) == {"cap_A_0", "cap_B_0", "cap_CLK_0"}
    run = runs["cap_A_0"]
    rise = float(run.measures[0].split("from=")[1].split("n")[0])
    fall = float(run.measures[1].split("from=")[1].split("n")[0])
    assert level_at(run.sources["CLK"], rise) == 1.8 and level_at(run.sources["B"], rise) == 1.8
    assert level_at(run.sources["A"], rise) == 0 and level_at(run.sources["A"], fall) == 1.8
    assert level_at(run.sources["CLK"], fall) == 0
    clock = runs["cap_CLK_0"]
    assert level_at(clock.sources["A"], 0) == level_at(clock.sources["B"], 0) == 1.8


# ------------------------------------------------------------------------------
#  Holds and the load axis of the rising setup
# ------------------------------------------------------------------------------
def resolve(pairs: list[str], t: float) -> list[tuple[float, float]]:
    """A search's PWL pairs with t put in, times in ns."""
    found = []
    for pair in pairs:
        time_text, value = pair.split(" ", 1)
        found.append((eval(time_text.replace("t", repr(t))), eval(value.replace("t", repr(t)))))
    return found


def crossing(points: list[tuple[float, float]], level: float, rising: bool) -> float:
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


@pytest.mark.parametrize("t", [-0.3, 0.0, 0.25])
def test_hold_puts_rising_data_t_after_clock_falls(t):
    cell, logic = characterise.read_cell("dnand2_kp_4", ROOT)
    searches = [s for s in every_search(logic)
                if s.kind == "hold_rise"]
    assert len(searches) == 2 * 9
    for search in searches:
        pin = search.key.split("_")[2]
        clock_fall = crossing(resolve(search.states[0]["CLK"], t), 0.9, False)
        data_rise = crossing(resolve(search.states[0][pin], t), 0.9, True)
        assert data_rise - clock_fall == pytest.approx(t, abs=1e-5)   # times of 6 digits
        assert not search.must_reach and search.load_pf == indices.LOADS_PF[0]
        assert resolve(search.states[0][pin], characterise.BRACKETS_NS["hold_rise"][0])[1][0] > 0.35


def crossings(points: list[tuple[float, float]], level: float) -> list[float]:
    """Every time a PWL wave crosses level, either way."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("slew, width", [(0.01, 0.6), (0.7, 1.2), (0.7, 0.6)])
def test_falling_setup_follows_an_evaluation_and_the_least_precharge(slew, width):
    cell, logic = characterise.read_cell("dnand2_ntp_4", ROOT)
    i = indices.SLEWS_NS.index(slew)
    search = next(s for s in characterise.edge_searches(logic, "Y", 1.8, width)
                  if s.key == f"setup_fall_B_{i}_{i}")
    t = 0.1
    clock = resolve(search.states[0]["CLK"], t)
    rise, fall, again = crossings(clock, 0.9)
    assert again - fall == pytest.approx(width, abs=1e-5)
    assert fall - rise > characterise.settle_ns(indices.LOADS_PF[0])
    data = resolve(search.states[0]["B"], t)
    assert data[0][1] == 1.8 and data[-1][1] == 0                 # high through the evaluation
    assert again - crossing(data, 0.9, False) == pytest.approx(t, abs=1e-5)
    assert search.states[0]["A"] == ["0 1.8"]                     # the side state
    ramp = indices.ramp_ns(slew)
    assert search.window_ns[0] == pytest.approx(again - min(ramp, width) / 2, abs=1e-5)
    lowest = resolve(search.states[0]["B"], characterise.BRACKETS_NS["setup_fall"][1])
    assert lowest[1][0] > 0                                       # the fall starts after 0 ns


@pytest.mark.parametrize("width", [0.3, 1.0 / 0.6 * 0.7, 1.2])
def test_clock_low_phase_keeps_its_width_when_shorter_than_the_ramp(width):
    ramp = 0.7 / 0.6
    pairs = characterise.clock_low(2.0, width, ramp, 1.8)
    points = [(float(pair.split()[0]), float(pair.split()[1])) for pair in pairs]
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    down, up = crossings(points, 0.9)
    assert (down, up - down) == (pytest.approx(2.0), pytest.approx(width, abs=1e-5))
    bottom = min(value for _, value in points)
    expected = 0.0 if width >= ramp else 1.8 * (0.5 - width / (2 * ramp))
    assert bottom == pytest.approx(expected, abs=1e-5)
    assert len(points) == (4 if width > ramp else 3)


@pytest.mark.parametrize("kind", ["pulse_high", "pulse_low"])
@pytest.mark.parametrize("t", [0.3, 1.1, 1.3])
def test_pulse_keeps_its_width_below_and_above_the_ramp(kind, t):
    cell, logic = characterise.read_cell("dnand2_kp_4", ROOT)
    search = next(s for s in every_search(logic) if s.key == f"{kind}_4")
    ramp, states, opens = search.below
    assert ramp == pytest.approx(indices.ramp_ns(0.7))
    pairs = states[0]["CLK"] if t < ramp else search.states[0]["CLK"]
    clock = resolve(pairs, t)
    assert all(later[0] > earlier[0] for earlier, later in zip(clock, clock[1:]))
    edges = crossings(clock, 0.9)
    assert edges[-1] - edges[-2] == pytest.approx(t, abs=1e-5)
    if kind == "pulse_low":
        # Y's window opens where CLK starts to rise again
        turn = min(clock[3:], key=lambda point: point[1])[0] if t < ramp else clock[-2][0]
        window = eval((opens if t < ramp else search.window_ns[0]).replace("t", repr(t)))
        assert window == pytest.approx(turn, abs=1e-5)


def test_pulse_at_the_fastest_slew_has_no_v_form():
    cell, logic = characterise.read_cell("dnand2_kp_4", ROOT)
    found = {s.key: s for s in every_search(logic)}
    assert found["pulse_high_0"].below is None and found["pulse_low_0"].below is None
    assert found["pulse_high_2"].below is not None


def test_pulse_width_is_the_widest_over_slews_in_both_orders():
    assert characterise.widest({"pulse_low_0": 0.3, "pulse_low_2": 0.5, "pulse_low_4": 0.4},
                               "pulse_low") == 0.5
    assert characterise.widest({"pulse_low_0": 0.5, "pulse_low_2": 0.3, "pulse_low_4": 0.4},
                               "pulse_low") == 0.5
    with pytest.raises(KeyError):
        characterise.widest({"pulse_low_0": 0.5}, "pulse_low")


def test_v_form_is_chosen_in_the_deck_below_the_ramp():
    cell, logic = characterise.read_cell("dnand2_kp_4", ROOT)
    search = next(s for s in every_search(logic) if s.key == "pulse_low_4")
    lines = [line.strip() for line in characterise.search_block(search, logic.inputs)]
    assert lines.count(f"if t < {search.below[0]:.9g}") == len(search.states)
    assert sum(line.startswith("tran ") for line in lines) == len(search.states)


def test_rising_setup_runs_at_three_loads():
    cell, logic = characterise.read_cell("dnand2_kp_4", ROOT)
    searches = [s for s in every_search(logic)
                if s.kind == "setup_rise" and s.key.startswith("setup_rise_A_0_0_")]
    assert [s.load_pf for s in searches] == [indices.LOADS_PF[k]
                                             for k in indices.CONSTRAINT_LOADS]
    assert all(s.must_reach for s in searches)


def test_constraint_tables_put_load_last():
    cell, logic = characterise.read_cell("dnand2_kp_4", ROOT)
    found = {}
    for index, search in enumerate(every_search(logic)):
        found[search.key] = float(index)
    tables = characterise.constraint_tables(logic, found)
    rise = tables["setup_rise"]["A"]
    assert len(rise) == len(rise[0]) == len(rise[0][0]) == 3
    assert rise[1][2][0] == found["setup_rise_A_2_4_0"]
    assert rise[1][2][2] == found["setup_rise_A_2_4_5"]
    assert tables["hold_rise"]["B"][2][0] == found["hold_rise_B_4_0"]


def test_three_axis_table_reads_back(tmp_path):
    values = [[[i * 100 + j * 10 + k for k in range(3)] for j in range(3)] for i in range(3)]
    lines = liberty.table("rise_constraint", "constraint_load_template", values, "",
                          (0.01, 0.12, 0.7), (0.01, 0.12, 0.7), (0.0005, 0.012, 0.12))
    path = tmp_path / "probe.lib"
    path.write_text("library (probe) {\n cell (c) {\n  pin (A) {\n   timing () {\n"
                    + "\n".join(lines) + "\n   }\n  }\n }\n}\n")
    group = liberty_reader.read(path)
    arc = liberty_reader.arcs(liberty_reader.pin(liberty_reader.cell(group, "c"), "A"))[0]
    table = arc.tables["rise_constraint"]
    assert table.values.shape == (3, 3, 3)
    assert table.values[1, 2, 0] == 120 and table.values[2, 0, 1] == 201
    assert list(table.index_3) == [0.0005, 0.012, 0.12]


def test_three_axis_table_of_the_wrong_size_fails(tmp_path):
    lines = liberty.table("rise_constraint", "t", [[[1, 2, 3]] * 3] * 3, "",
                          (0.01, 0.12, 0.7), (0.01, 0.12, 0.7), (0.0005, 0.012, 0.12))
    text = "\n".join(lines).replace('"1, 2, 3" \\', '"1, 2" \\', 1)
    path = tmp_path / "probe.lib"
    path.write_text("library (probe) {\n cell (c) {\n  pin (A) {\n   timing () {\n"
                    + text + "\n   }\n  }\n }\n}\n")
    group = liberty_reader.read(path)
    with pytest.raises(liberty_reader.LibertyError, match="x 3 x 3"):
        liberty_reader.arcs(liberty_reader.pin(liberty_reader.cell(group, "c"), "A"))


@pytest.mark.parametrize("field", ["commit", "date", "ngspice"])
def test_header_without_a_run_field_fails(tmp_path, field):
    shutil.copytree(ROOT / "cells" / "tap_1", tmp_path / "cells" / "tap_1")
    (tmp_path / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "tap_1.lef", tmp_path / "lef")
    run = Provenance(**{**RUN.__dict__, field: ""})
    with pytest.raises(liberty.LibertyWriteError, match=f"no {field} of the run"):
        liberty.text(TT, ["tap_1"], {"tap_1": {"logic": False}}, "test", tmp_path, run)
    text = liberty.text(TT, ["tap_1"], {"tap_1": {"logic": False}}, "test", tmp_path, RUN)
    assert f"/* Made at commit {'0' * 40}," in text and "with ngspice-45," in text
