# ==============================================================================
#  test_liberty_states.py  ·  Liberty figures in every side state and cycle
# ==============================================================================
# A constraint or delay group carries no `when`, so its figure must hold in
# every state of the other inputs that sensitises the pin, and a rising setup
# after the evaluation that a falling input follows. Each case below is a copy
# of the cell in one transient, driven as the characteriser drives its edges,
# with Y loaded by 0.5 fF, and is judged against the committed Liberty.

from __future__ import annotations

import sys
from dataclasses import dataclass, field

import pytest

from usdyn.liberty import reader as liberty_reader
from usdyn.sources import ROOT, load_corners

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import copies  # noqa: E402

LOAD_PF   = 0.0005
GLITCH    = 0.1                    # share of VDD that Y must stay below
STEP_PS   = 2.0                    # the characteriser's step ceiling
RAMP      = 0.6                    # 20% to 80% over rail to rail
CORNERS   = {corner.name: corner for corner in load_corners()}


# ------------------------------------------------------------------------------
#  Side states
# ------------------------------------------------------------------------------
def test_side_states_of_the_functions():
    assert copies.side_states("dnand2_ntp_4", "B") == [{"A": 1}]
    assert copies.side_states("dnor2_kp_4", None) == [
        {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert copies.side_states("dao22_kp_4", "A2") == [
        {"A1": 1, "B1": 0, "B2": 0}, {"A1": 1, "B1": 0, "B2": 1}, {"A1": 1, "B1": 1, "B2": 0}]


# ------------------------------------------------------------------------------
#  Liberty figures
# ------------------------------------------------------------------------------
def figure(corner: str, cell: str, pin: str, timing_type: str, table_kind: str,
           first: float, second: float) -> float:
    """A table's value against CLK at index points that the table holds exactly."""
    library = liberty_reader.read(ROOT / "lib" / f"usdyn__{corner}.lib")
    group = liberty_reader.pin(liberty_reader.cell(library, cell), pin)
    timings = [timing for timing in group.children("timing")
               if timing.attributes.get("related_pin") == "CLK"
               and timing.attributes.get("timing_type", "combinational") == timing_type]
    assert len(timings) == 1, f"{group.where()}: {len(timings)} {timing_type} groups"
    tables = [child for child in timings[0].groups if child.kind == table_kind]
    assert len(tables) == 1, f"{timings[0].where()}: no single {table_kind}"
    table = liberty_reader.table(tables[0], library)
    i, j = list(table.index_1).index(first), list(table.index_2).index(second)
    values = table.values[i][j]
    return float(values[0] if table.index_3 is not None else values)


# ------------------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------------------
@dataclass
class Case:
    name:    str
    cell:    str
    corner:  str
    sources: dict[str, list[tuple[float, float]]]
    start:   float                     # Y's peak is read from here on, ns
    stop:    float
    figure:  float                     # the Liberty's, ns
    delay:   bool = False              # CLK rise to Y rise, else Y's peak
    extra:   dict = field(default_factory=dict)


def ramp_ns(slew: float) -> float:
    return slew / RAMP


def held(level: float) -> list[tuple[float, float]]:
    return [(0.0, level)]


def edge(middle: float, slew: float, before: float, after: float) -> list[tuple[float, float]]:
    return copies.edge(middle, ramp_ns(slew), before, after)


def hold_cases() -> list[Case]:
    """dao22_kp_4 A2 rising at its hold_falling after CLK falls, ss, 0.7 ns slews."""
    corner, slew = "ss_100C_1v60", 0.7
    vdd = CORNERS[corner].vdd
    hold = figure(corner, "dao22_kp_4", "A2", "hold_falling", "rise_constraint", slew, slew)
    rise, fall = 3.0, 7.0
    cases = []
    for index, side in enumerate(copies.side_states("dao22_kp_4", "A2")):
        sources = {name: held(vdd * level) for name, level in side.items()}
        sources["CLK"] = held(0) + edge(rise, slew, 0, vdd) + edge(fall, slew, vdd, 0)
        sources["A2"] = held(0) + edge(fall + hold, slew, 0, vdd)
        cases.append(Case(f"hold_dao22_kp_4_A2_{index}", "dao22_kp_4", corner, sources, 0.1,
                          fall + 4.0, hold, extra={"side": side}))
    return cases


def delay_cases() -> list[Case]:
    """dnor2_kp_4 CLK rising to Y rising, tt, 0.01 ns and 0.5 fF."""
    corner, slew = "tt_025C_1v80", 0.01
    vdd = CORNERS[corner].vdd
    delay = figure(corner, "dnor2_kp_4", "Y", "combinational", "cell_rise", slew, LOAD_PF)
    cases = []
    for index, side in enumerate(copies.side_states("dnor2_kp_4", None)):
        sources = {name: held(vdd * level) for name, level in side.items()}
        sources["CLK"] = held(0) + edge(3.0, slew, 0, vdd)
        cases.append(Case(f"delay_dnor2_kp_4_CLK_{index}", "dnor2_kp_4", corner, sources, 0.1,
                          5.0, delay, delay=True, extra={"side": side}))
    return cases


def setup_cases() -> list[Case]:
    """dnand2_ntp_4 B falling at its setup_rising after an evaluation with A and B high
    and a precharge of min_pulse_width_low, ss, 0.7 ns slews."""
    corner, slew = "ss_100C_1v60", 0.7
    vdd = CORNERS[corner].vdd
    setup = figure(corner, "dnand2_ntp_4", "B", "setup_rising", "fall_constraint", slew, slew)
    library = liberty_reader.read(ROOT / "lib" / f"usdyn__{corner}.lib")
    clock = liberty_reader.pin(liberty_reader.cell(library, "dnand2_ntp_4"), "CLK")
    width = clock.number("min_pulse_width_low")
    assert width is not None, "dnand2_ntp_4 CLK has no min_pulse_width_low"
    ramp = ramp_ns(slew)
    rise = 1.0
    fall = rise + ramp + 2.5 + ramp / 2
    again = fall + width
    cases = []
    for index, side in enumerate(copies.side_states("dnand2_ntp_4", "B")):
        sources = {name: held(vdd * level) for name, level in side.items()}
        sources["CLK"] = (held(0) + edge(rise, slew, 0, vdd)
                          + copies.phase(fall, width, ramp, vdd, high=False))
        sources["B"] = held(vdd) + edge(again - setup, slew, vdd, 0)
        cases.append(Case(f"setup_dnand2_ntp_4_B_{index}", "dnand2_ntp_4", corner, sources,
                          again - min(ramp, width) / 2, again + 4.0, setup,
                          extra={"side": side, "width": width}))
    return cases


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------
def measure(index: int, case: Case) -> str:
    if case.delay:
        half = CORNERS[case.corner].vdd / 2
        return (f"meas tran value{index} trig v(xcopy{index}.clk) val={half:g} rise=1 "
                f"targ v(xcopy{index}.y) val={half:g} rise=1")
    return (f"meas tran value{index} max v(xcopy{index}.y) from={case.start:.5f}n "
            f"to={case.stop}n")


@pytest.fixture(scope="module")
def results(tmp_path_factory) -> dict[str, tuple[Case, float]]:
    cases = hold_cases() + delay_cases() + setup_cases()
    found = {}
    for corner in sorted({case.corner for case in cases}):
        chosen = [case for case in cases if case.corner == corner]
        text = copies.deck(CORNERS[corner], [copies.Copy(case.cell, case.sources, LOAD_PF)
                                             for case in chosen],
                           max(case.stop for case in chosen), STEP_PS,
                           [measure(index, case) for index, case in enumerate(chosen)])
        values = copies.values(tmp_path_factory.mktemp(corner), text, len(chosen),
                               f"Liberty cases at {corner}")
        found.update({case.name: (case, value) for case, value in zip(chosen, values)})
    return found


# ------------------------------------------------------------------------------
#  Judgements
# ------------------------------------------------------------------------------
def within(delay_ns: float, table_ns: float) -> bool:
    """The brief's tolerance: 5% of the table or 2 ps, the larger."""
    return abs(delay_ns - table_ns) <= max(0.05 * table_ns, 0.002)


def test_tolerance_just_inside_and_past_each_limit():
    assert within(0.0219, 0.0200)                      # 1.9 ps, under 2 ps
    assert not within(0.0221, 0.0200)                  # 2.1 ps, over 2 ps and 5%
    assert not within(0.0200, 0.0221)                  # the other order
    assert within(0.3149, 0.3000)                      # 14.9 ps, under 5%
    assert not within(0.3151, 0.3000)                  # 15.1 ps, over 5%
    assert not within(0.2849, 0.3000)                  # 15.1 ps below


@pytest.mark.parametrize("index", range(3))
def test_hold_keeps_y_low_in_every_side_state(results, index):
    case, peak = results[f"hold_dao22_kp_4_A2_{index}"]
    vdd = CORNERS[case.corner].vdd
    assert peak < GLITCH * vdd, (
        f"{case.name}: A2 rising {case.figure * 1e3:.1f} ps after CLK falls, the Liberty's "
        f"hold_falling at {case.corner} with 0.7 ns slews, lifts Y to {peak / vdd:.1%} of VDD "
        f"with {case.extra['side']}")


@pytest.mark.parametrize("index", range(3))
def test_clock_delay_is_not_optimistic_in_any_side_state(results, index):
    case, delay = results[f"delay_dnor2_kp_4_CLK_{index}"]
    assert delay * 1e9 <= case.figure + max(0.05 * case.figure, 0.002), (
        f"{case.name}: CLK to Y rise is {delay * 1e12:.1f} ps with {case.extra['side']}, "
        f"over the Liberty's {case.figure * 1e3:.1f} ps by more than 5% or 2 ps")


def test_clock_delay_table_is_the_slowest_state(results):
    """The slowest side state lies within the tolerance of the table on both sides, so
    the table is neither optimistic nor padded."""
    found = [results[f"delay_dnor2_kp_4_CLK_{index}"] for index in range(3)]
    slowest = max(delay for _, delay in found) * 1e9
    assert within(slowest, found[0][0].figure), (
        f"dnor2_kp_4 CLK to Y rise: slowest side state {slowest * 1e3:.1f} ps against the "
        f"Liberty's {found[0][0].figure * 1e3:.1f} ps")


def test_setup_after_an_evaluation_keeps_y_low(results):
    case, peak = results["setup_dnand2_ntp_4_B_0"]
    vdd = CORNERS[case.corner].vdd
    assert peak < GLITCH * vdd, (
        f"{case.name}: B falling {case.figure * 1e3:.1f} ps before CLK rises, the Liberty's "
        f"setup_rising at {case.corner} with 0.7 ns slews, after an evaluation and a "
        f"{case.extra['width'] * 1e3:.1f} ps precharge lifts Y to {peak / vdd:.1%} of VDD")
