# ==============================================================================
#  characterise.py  ·  ngspice characterisation of the extracted cells
# ==============================================================================

from __future__ import annotations

import json
import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from usdyn import spice
from usdyn.indices import (CONSTRAINT_LOADS, CONSTRAINT_SLEWS, HIGH, LOADS_PF, LOW, SLEWS_NS,
                           TableIndexError, check_index, ramp_ns)
from usdyn.liberty.logic import CellLogic, LogicError, cell_logic
from usdyn.sources import ROOT, Cell, Corner, SourceError, load_cell, load_config, load_kit

SETTLE_NS = 1.0              # hold after an edge before the next one
SETTLE_NS_PER_PF = 15.0      # more hold for the output to settle at larger loads
EDGE_NS = 0.05               # set-up edges that are not measured
WINDOW_NS = 0.2              # baseline current before the next edge
# Hold a leakage state for 10 us, the hold check's evaluate phase: inner nodes
# charged through a source follower creep for microseconds, so a short hold
# reads their charging current as leakage.
LEAKAGE_HOLD_NS   = 10000.0
LEAKAGE_WINDOW_NS = 1000.0
LEAKAGE_STEP_PS   = 20000.0
STEP_PS = 2.0                # largest time step of every transient

# Constraint searches: bisection steps, brackets in ns and the output levels
# that decide them.
SEARCH_STEPS     = 8
SEARCH_STEP_PS   = 5.0
GLITCH_SHARE     = 0.1                # Y must stay below this share of VDD
COMPLETE_SHARE   = 0.9                # Y must reach this share of VDD
# setup_rise reaches below 0: an NTP cell with a slow data edge at ff evaluates
# before CLK falls though the data's 50% point comes after it.
BRACKETS_NS      = {"setup_fall": (-0.6, 0.4), "setup_rise": (-0.4, 1.2),
                    "hold_rise": (-0.8, 1.2),
                    "pulse_high": (0.05, 1.5), "pulse_low": (0.1, 2.5)}


class CharacteriseError(Exception):
    """A run that cannot be set up, simulated or read."""


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------
def read_cell(name: str, root: Path) -> tuple[Cell, CellLogic | None]:
    try:
        cell = load_cell(name, root)
        return cell, cell_logic(cell.table)
    except (SourceError, LogicError) as error:
        raise CharacteriseError(str(error)) from None


def spice_options(root: Path) -> str:
    """The [spice] options of the sign-off configuration, which every run here shares."""
    try:
        return load_config(root / "signoff" / "usdyn.toml").spice_options
    except SourceError as error:
        raise CharacteriseError(str(error)) from None


def netlist(name: str, root: Path) -> Path:
    path = root / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{name}: no {path.relative_to(root)}; run "
                                f"signoff extract signoff/usdyn.toml {name}")
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", path.read_text(), re.M | re.I):
        raise CharacteriseError(f"{name}: {path.relative_to(root)} holds no subcircuit {name}")
    return path


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------
@dataclass
class Run:
    key: str
    sources: dict[str, list[float]]          # pin -> PWL time, value pairs flattened
    load_pf: float
    stop_ns: float
    measures: list[str] = field(default_factory=list)
    step_ps: float = STEP_PS


def settle_ns(load_pf: float) -> float:
    return SETTLE_NS + SETTLE_NS_PER_PF * load_pf


def level(vdd: float, share: float) -> str:
    return f"{vdd * share:.6g}"


def edge_measures(key: str, pin: str, output: str, rising_in: bool, rising_out: bool,
                  vdd: float) -> list[str]:
    into = "rise" if rising_in else "fall"
    out = "rise" if rising_out else "fall"
    first, second = (LOW, HIGH) if rising_out else (HIGH, LOW)
    return [f"meas tran {key}_delay trig v({pin.lower()}) val={level(vdd, 0.5)} {into}=1 "
            f"targ v({output.lower()}) val={level(vdd, 0.5)} {out}=1",
            f"meas tran {key}_slew trig v({output.lower()}) val={level(vdd, first)} {out}=1 "
            f"targ v({output.lower()}) val={level(vdd, second)} {out}=1"]


def energy_measures(key: str, start_ns: float, end_ns: float, output: str) -> list[str]:
    return [f"meas tran {key}_charge integ i(vpwr) from={start_ns:.6g}n to={end_ns:.6g}n",
            f"meas tran {key}_base avg i(vpwr) from={end_ns - WINDOW_NS:.6g}n to={end_ns:.6g}n",
            f"meas tran {key}_final find v({output.lower()}) at={end_ns - 0.001:.6g}n"]


def grid_points() -> list[tuple[int, int]]:
    return [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]


def clock_runs(logic: CellLogic, output: str, vdd: float) -> list[Run]:
    """CLK up and down over the grid, in every side state of the data inputs."""
    runs = []
    for side_index, side in enumerate(logic.sensitising(output, logic.clock)):
        for i, j in grid_points():
            slew, load = SLEWS_NS[i], LOADS_PF[j]
            key = f"clock_{output}_{side_index}_{i}_{j}"
            ramp, hold = ramp_ns(slew), settle_ns(load) + ramp_ns(slew)
            start = 0.5
            fall = start + ramp + hold
            stop = fall + ramp + hold
            sources = {pin: [0.0, vdd * side[pin]] for pin in logic.data}
            sources[logic.clock] = [0, 0, start, 0, start + ramp, vdd, fall, vdd,
                                    fall + ramp, 0]
            run = Run(key, sources, load, stop)
            run.measures += edge_measures(f"{key}_rise", logic.clock, output, True, True, vdd)
            run.measures += edge_measures(f"{key}_fall", logic.clock, output, False, False, vdd)
            run.measures += energy_measures(f"{key}_rise", start, fall, output)
            run.measures += energy_measures(f"{key}_fall", fall, stop, output)
            runs.append(run)
    return runs


def data_runs(logic: CellLogic, output: str, vdd: float) -> list[Run]:
    """Each data input rising over the grid with CLK high, in every side state."""
    runs = []
    for pin in logic.data:
        for side_index, side in enumerate(logic.sensitising(output, pin)):
            for i, j in grid_points():
                slew, load = SLEWS_NS[i], LOADS_PF[j]
                key = f"data_{pin}_{output}_{side_index}_{i}_{j}"
                ramp, hold = ramp_ns(slew), settle_ns(load) + ramp_ns(slew)
                clock_edge, start = 0.3, 1.0
                stop = start + ramp + hold
                sources = {name: [0.0, vdd * side[name]] for name in logic.data if name != pin}
                sources[logic.clock] = [0, 0, clock_edge, 0, clock_edge + EDGE_NS, vdd]
                sources[pin] = [0, 0, start, 0, start + ramp, vdd]
                run = Run(key, sources, load, stop)
                run.measures += edge_measures(key, pin, output, True, True, vdd)
                run.measures += energy_measures(key, start, stop, output)
                runs.append(run)
    return runs


def static_runs(logic: CellLogic, output: str, vdd: float) -> list[Run]:
    """Each input of a static cell up then down over the grid, under its first side state."""
    runs = []
    for pin in logic.inputs:
        side = logic.sensitising(output, pin)[0]
        rising_out = logic.sense(output, pin) == "positive_unate"
        for i, j in grid_points():
            slew, load = SLEWS_NS[i], LOADS_PF[j]
            key = f"static_{pin}_{output}_{i}_{j}"
            ramp, hold = ramp_ns(slew), settle_ns(load) + ramp_ns(slew)
            start = 0.5
            fall = start + ramp + hold
            stop = fall + ramp + hold
            sources = {name: [0.0, vdd * side[name]] for name in logic.inputs if name != pin}
            sources[pin] = [0, 0, start, 0, start + ramp, vdd, fall, vdd, fall + ramp, 0]
            run = Run(key, sources, load, stop)
            run.measures += edge_measures(f"{key}_up", pin, output, True, rising_out, vdd)
            run.measures += edge_measures(f"{key}_down", pin, output, False, not rising_out, vdd)
            run.measures += energy_measures(f"{key}_up", start, fall, output)
            run.measures += energy_measures(f"{key}_down", fall, stop, output)
            runs.append(run)
    return runs


def pin_runs(logic: CellLogic, output: str, vdd: float) -> list[Run]:
    """Each input up and down with the output held low: capacitance and hidden energy."""
    runs = []
    slew, load = SLEWS_NS[len(SLEWS_NS) // 2], LOADS_PF[0]
    ramp, hold = ramp_ns(slew), SETTLE_NS + ramp_ns(slew)
    for pin in logic.inputs:
        key = f"pin_{pin}"
        start = 0.5
        fall = start + ramp + hold
        stop = fall + ramp + hold
        sources = {name: [0.0, 0.0] for name in logic.inputs}
        sources[pin] = [0, 0, start, 0, start + ramp, vdd, fall, vdd, fall + ramp, 0]
        run = Run(key, sources, load, stop)
        name = pin.lower()
        run.measures += [
            f"meas tran {key}_rise_input integ i(v{name}) from={start:.6g}n to={fall:.6g}n",
            f"meas tran {key}_fall_input integ i(v{name}) from={fall:.6g}n to={stop:.6g}n"]
        run.measures += energy_measures(f"{key}_rise", start, fall, output)
        run.measures += energy_measures(f"{key}_fall", fall, stop, output)
        runs.append(run)
    return runs


def capacitance_runs(logic: CellLogic, output: str, vdd: float) -> list[Run]:
    """Domino pins through a cycle that evaluates, one run per side state.

    A data pin rises with CLK high, so X falls and adds its Miller charge, and
    falls again once CLK is low. CLK rises with the data set, so the cell
    evaluates, and falls to precharge X.
    """
    runs = []
    slew, load = SLEWS_NS[len(SLEWS_NS) // 2], LOADS_PF[0]
    ramp, hold = ramp_ns(slew), SETTLE_NS + ramp_ns(slew)
    clock = logic.clock
    for pin in [*logic.data, clock]:
        for side_index, side in enumerate(logic.sensitising(output, pin)):
            key = f"cap_{pin}_{side_index}"
            sources = {name: [0.0, vdd * side[name]] for name in logic.data if name != pin}
            if pin == clock:
                rise = 0.5
                precharge = rise + ramp + hold
                fall, stop = precharge, precharge + ramp + hold
                sources[clock] = [0, 0, rise, 0, rise + ramp, vdd, fall, vdd, fall + ramp, 0]
            else:
                rise = 1.0
                precharge = rise + ramp + hold
                fall = precharge + EDGE_NS + hold
                stop = fall + ramp + hold
                sources[clock] = [0, 0, 0.3, 0, 0.3 + EDGE_NS, vdd, precharge, vdd,
                                  precharge + EDGE_NS, 0]
                sources[pin] = [0, 0, rise, 0, rise + ramp, vdd, fall, vdd, fall + ramp, 0]
            run = Run(key, sources, load, stop)
            name = pin.lower()
            run.measures += [
                f"meas tran {key}_rise_input integ i(v{name}) from={rise:.6g}n to={precharge:.6g}n",
                f"meas tran {key}_fall_input integ i(v{name}) from={fall:.6g}n to={stop:.6g}n",
                f"meas tran {key}_evaluated find v({output.lower()}) at={precharge - 0.001:.6g}n"]
            runs.append(run)
    return runs


def leakage_runs(logic: CellLogic, output: str, vdd: float) -> list[Run]:
    """Each input state reached the way a domino cell reaches it: monotonic data."""
    runs = []
    for index, state in enumerate(logic.states()):
        key = f"leak_{index}"
        clock_up, data_up, clock_down = 0.5, 1.0, 2.0
        sources = {}
        for pin in logic.data:
            sources[pin] = ([0, 0, data_up, 0, data_up + EDGE_NS, vdd] if state[pin]
                            else [0.0, 0.0])
        if logic.clock:
            sources[logic.clock] = [0, 0, clock_up, 0, clock_up + EDGE_NS, vdd]
            if not state[logic.clock]:
                sources[logic.clock] += [clock_down, vdd, clock_down + EDGE_NS, 0]
        stop = clock_down + LEAKAGE_HOLD_NS
        run = Run(key, sources, LOADS_PF[0], stop, step_ps=LEAKAGE_STEP_PS)
        run.measures.append(f"meas tran {key}_current avg i(vpwr) "
                            f"from={stop - LEAKAGE_WINDOW_NS:.6g}n to={stop:.6g}n")
        runs.append(run)
    return runs


def plan(logic: CellLogic, vdd: float) -> list[Run]:
    try:
        check_index(SLEWS_NS, "slew index")
        check_index(LOADS_PF, "load index")
    except TableIndexError as error:
        raise CharacteriseError(str(error)) from None
    if not logic.inputs:
        return leakage_runs(logic, "", vdd)
    if len(logic.outputs) != 1:
        raise CharacteriseError(f"{logic.name}: cells with inputs and several outputs are "
                                "not characterised yet")
    output = next(iter(logic.outputs))
    if logic.clock is None:
        return (static_runs(logic, output, vdd) + pin_runs(logic, output, vdd)
                + leakage_runs(logic, output, vdd))
    return (clock_runs(logic, output, vdd) + data_runs(logic, output, vdd)
            + pin_runs(logic, output, vdd) + capacitance_runs(logic, output, vdd)
            + leakage_runs(logic, output, vdd))


# ------------------------------------------------------------------------------
#  Constraint searches
# ------------------------------------------------------------------------------
@dataclass
class Search:
    """Smallest value of a time variable in ns for which the cell still works in
    every side state."""
    key: str
    kind: str                                 # a key of BRACKETS_NS
    states: list[dict[str, list[str]]]        # per side state, pin -> PWL pairs of t
    load_pf: float
    stop_ns: float
    output: str
    window_ns: tuple[float | str, float]       # the first may be an expression of t
    vdd: float
    # CLK's phase t below its ramp: the ramp, each state's sources and the window's
    # opening of that form, where the phase is a V that stops short of the rail
    below: tuple[float, list[dict[str, list[str]]], str] | None = None

    @property
    def must_reach(self) -> bool:
        return self.kind in ("setup_rise", "pulse_high")


def rising_near_clock_fall(clock: str, pin: str, edge: float, offset: str, clock_ramp: float,
                           data_ramp: float, high: str) -> dict:
    """CLK high from 0.3 ns and falling through 50% at EDGE, the pin rising at EDGE OFFSET."""
    return {clock: ["0 0", "0.3 0", f"{0.3 + EDGE_NS:.6g} {high}",
                    f"{edge - clock_ramp / 2:.6g} {high}", f"{edge + clock_ramp / 2:.6g} 0"],
            pin:   ["0 0", f"({edge:.6g}{offset}-{data_ramp / 2:.6g}) 0",
                    f"({edge:.6g}{offset}+{data_ramp / 2:.6g}) {high}"]}


def clock_low(fall: float, width: float, ramp: float, vdd: float) -> list[str]:
    """PWL pairs of CLK falling through 50% at FALL and rising again WIDTH later.

    A width no longer than the ramp turns the low phase into a V that stops
    short of 0 V, which is all of the phase that the width then promises.
    """
    high = f"{vdd:.6g}"
    if width > ramp:
        return [f"{fall - ramp / 2:.6g} {high}", f"{fall + ramp / 2:.6g} 0",
                f"{fall + width - ramp / 2:.6g} 0", f"{fall + width + ramp / 2:.6g} {high}"]
    bottom = vdd * (0.5 - width / (2 * ramp))
    return [f"{fall - ramp / 2:.6g} {high}", f"{fall + width / 2:.6g} {bottom:.6g}",
            f"{fall + width + ramp / 2:.6g} {high}"]


def held_levels(logic: CellLogic, side: dict, vdd: float, moving: list[str]) -> dict:
    """Constant sources of the data inputs that do not move."""
    return {name: [f"0 {vdd * side[name]:.6g}"] for name in logic.data if name not in moving}


def pulse_searches(logic: CellLogic, output: str, vdd: float) -> list[Search]:
    """CLK's least high and low phases, 50% to 50%, at each CLK slew of the constraint
    index and over every side state of CLK.

    A phase t shorter than the ramp turns the pulse into a V that stops short of
    the rail, and the search switches to that form as t crosses the ramp.
    """
    clock, high = logic.clock, f"{vdd:.6g}"
    sides = logic.sensitising(output, clock)
    searches = []
    for i in CONSTRAINT_SLEWS:
        ramp = ramp_ns(SLEWS_NS[i])
        # CLK high for t with the data set: Y must complete its rise at the largest load
        start = 0.5
        longer = ["0 0", f"{start:.6g} 0", f"{start + ramp:.6g} {high}",
                  f"({start:.6g}+t) {high}", f"({start + ramp:.6g}+t) 0"]
        shorter = ["0 0", f"{start:.6g} 0",
                   f"({start:.6g}+({ramp:.6g}+t)/2) ({high}*({ramp:.6g}+t)/{2 * ramp:.6g})",
                   f"({start + ramp:.6g}+t) 0"]
        states = [{**held_levels(logic, side, vdd, []), clock: longer} for side in sides]
        below = [{**held_levels(logic, side, vdd, []), clock: shorter} for side in sides]
        stop = start + ramp + BRACKETS_NS["pulse_high"][1] + ramp + 1.0
        searches.append(Search(f"pulse_high_{i}", "pulse_high", states, LOADS_PF[-1], stop,
                               output, (start, stop), vdd,
                               below_ramp(ramp, "pulse_high", below, f"{start:.6g}")))
        # CLK low for t after an evaluation, the data falling with CLK: Y must fall and
        # stay low from where CLK starts to rise again
        fall = 0.5 + ramp + settle_ns(LOADS_PF[-1]) + ramp
        rising = ["0 0", "0.5 0", f"{0.5 + ramp:.6g} {high}", f"{fall:.6g} {high}"]
        longer = rising + [f"{fall + ramp:.6g} 0", f"({fall:.6g}+t) 0",
                           f"({fall + ramp:.6g}+t) {high}"]
        shorter = rising + [f"({fall:.6g}+({ramp:.6g}+t)/2) "
                            f"({high}*(1-({ramp:.6g}+t)/{2 * ramp:.6g}))",
                            f"({fall + ramp:.6g}+t) {high}"]
        falling = [f"0 {high}", f"{fall:.6g} {high}", f"{fall + ramp:.6g} 0"]

        def sources(side: dict, wave: list[str]) -> dict:
            return {**held_levels(logic, side, vdd, []), clock: wave,
                    **{name: falling for name in logic.data if side[name]}}

        states = [sources(side, longer) for side in sides]
        below = [sources(side, shorter) for side in sides]
        stop = fall + ramp + BRACKETS_NS["pulse_low"][1] + ramp + 1.5
        searches.append(Search(f"pulse_low_{i}", "pulse_low", states, LOADS_PF[-1], stop,
                               output, (f"{fall:.6g}+t", stop), vdd,
                               below_ramp(ramp, "pulse_low", below,
                                          f"{fall:.6g}+({ramp:.6g}+t)/2")))
    return searches


def below_ramp(ramp: float, kind: str, states: list[dict], opens: str) -> tuple | None:
    """The V form of a pulse search, where its bracket reaches below the ramp."""
    return (ramp, states, opens) if BRACKETS_NS[kind][0] < ramp else None


def edge_searches(logic: CellLogic, output: str, vdd: float, precharge_ns: float) -> list[Search]:
    """Setups and holds of each data pin against CLK, over every side state of the pin.

    The time variable t is in ns. A fall setup t puts the data input's falling 50%
    point t before CLK's rising one, after an evaluation with the input high and a
    precharge of PRECHARGE_NS, CLK's least low phase; a rise setup puts its rising
    50% point t before CLK's falling one; a rise hold puts it t after CLK's falling
    one.
    """
    searches = []
    clock, high = logic.clock, f"{vdd:.6g}"
    for pin in logic.data:
        sides = logic.sensitising(output, pin)
        for i in CONSTRAINT_SLEWS:
            for j in CONSTRAINT_SLEWS:
                clock_ramp, data_ramp = ramp_ns(SLEWS_NS[i]), ramp_ns(SLEWS_NS[j])
                # data falls t before CLK rises, with the smallest load: the largest glitch
                fall = 0.3 + clock_ramp + settle_ns(LOADS_PF[0]) + clock_ramp / 2
                edge = fall + precharge_ns
                moving = {clock: ["0 0", "0.3 0", f"{0.3 + clock_ramp:.6g} {high}",
                                  *clock_low(fall, precharge_ns, clock_ramp, vdd)],
                          pin:   [f"0 {high}", f"({edge:.6g}-t-{data_ramp / 2:.6g}) {high}",
                                  f"({edge:.6g}-t+{data_ramp / 2:.6g}) 0"]}
                states = [{**held_levels(logic, side, vdd, [pin]), **moving} for side in sides]
                opens = edge - min(clock_ramp, precharge_ns) / 2
                stop = edge + clock_ramp + 0.6
                searches.append(Search(f"setup_fall_{pin}_{i}_{j}", "setup_fall", states,
                                       LOADS_PF[0], stop, output, (opens, stop), vdd))
                # data rises t before CLK falls: Y must reach 90% at each load
                lowest, highest = BRACKETS_NS["setup_rise"]
                edge = 0.6 + data_ramp + highest
                moving = rising_near_clock_fall(clock, pin, edge, "-t", clock_ramp, data_ramp,
                                                high)
                states = [{**held_levels(logic, side, vdd, [pin]), **moving} for side in sides]
                stop = edge + clock_ramp + 0.3 - lowest
                for k in CONSTRAINT_LOADS:
                    searches.append(Search(f"setup_rise_{pin}_{i}_{j}_{k}", "setup_rise",
                                           states, LOADS_PF[k], stop, output, (0.5, stop),
                                           vdd))
                # data rises t after CLK falls, with the smallest load: the largest glitch
                lowest, highest = BRACKETS_NS["hold_rise"]
                edge = 0.4 + (clock_ramp + data_ramp) / 2 - lowest
                moving = rising_near_clock_fall(clock, pin, edge, "+t", clock_ramp, data_ramp,
                                                high)
                states = [{**held_levels(logic, side, vdd, [pin]), **moving} for side in sides]
                stop = edge + highest + data_ramp + 0.6
                searches.append(Search(f"hold_rise_{pin}_{i}_{j}", "hold_rise", states,
                                       LOADS_PF[0], stop, output, (0.5, stop), vdd))
    return searches


def alter_lines(pin: str, pairs: list[str]) -> list[str]:
    """A PWL source's points put in with t, each time and value an expression."""
    if len(pairs) == 1:
        pairs = ["0 " + pairs[0].split(" ", 1)[1], "1 " + pairs[0].split(" ", 1)[1]]
    lines, points = [], []
    for index, pair in enumerate(pairs):
        time_text, value = pair.split(" ", 1)
        name = f"{pin.lower()}{index}"
        lines += [f"let p{name} = ({time_text}) * 1e-9", f"let q{name} = {value}"]
        points.append(f"$&p{name} $&q{name}")
    return lines + [f"alter @v{pin.lower()}[pwl] = [ " + " ".join(points) + " ]"]


def trial(search: Search, index: int, inputs: list[str]) -> list[str]:
    """ngspice lines that run one side state at the time t and measure Y's peak."""
    first, last = search.window_ns
    longer = [line for pin in inputs for line in alter_lines(pin, search.states[index][pin])]
    longer.append(f"let opens = ({first}) * 1e-9")
    if search.below is None:
        lines = longer
    else:
        ramp, states, opens = search.below
        shorter = [line for pin in inputs for line in alter_lines(pin, states[index][pin])]
        shorter.append(f"let opens = ({opens}) * 1e-9")
        lines = ([f"if t < {ramp:.9g}"] + indent(shorter, 1) + ["else"] + indent(longer, 1)
                 + ["end"])
    return lines + [f"alter @cload[capacitance] = {search.load_pf:.6g}p",
                    f"tran 1p {search.stop_ns:.6g}n 0 {SEARCH_STEP_PS:g}p",
                    f"meas tran peak max v({search.output.lower()}) from=$&opens "
                    f"to={last:.6g}n"]


def indent(lines: list[str], depth: int) -> list[str]:
    return ["  " * depth + line for line in lines]


def search_block(search: Search, inputs: list[str]) -> list[str]:
    """ngspice lines that find the search's least working t and echo it, the failing
    t below it and the side state that fails there.

    The first side state is bisected over the whole bracket. Each further state is
    run at the working end found so far and, only where it fails there, bisected
    from that end up to the top of the bracket. The result is the most restrictive
    state's to the same resolution, at one extra transient for each state that the
    earlier ones already cover.
    """
    low, high = BRACKETS_NS[search.kind]
    resolution = (high - low) / 2 ** SEARCH_STEPS
    level = (COMPLETE_SHARE if search.must_reach else GLITCH_SHARE) * search.vdd
    works = f"peak > {level:.6g}" if search.must_reach else f"peak < {level:.6g}"
    fails = f"peak <= {level:.6g}" if search.must_reach else f"peak >= {level:.6g}"
    lines = ["setplot const", f"set low = {low}", f"set high = {high}", "set limiting = 0"]
    for index in range(len(search.states)):
        if index:
            lines += ["let t = $high"] + trial(search, index, inputs)
            lines += [f"if {fails}", '  set low = "$high"', f"  set high = {high}",
                      f"  set limiting = {index}", "end", "setplot const", "destroy all"]
        lines += ["let count = 0", f"while count < {SEARCH_STEPS}",
                  "  let width = ($high) - ($low)",
                  f"  if width > {resolution * 1.001:.9g}",
                  "    let t = ($low + $high) / 2"]
        lines += indent(trial(search, index, inputs), 2)
        lines += [f"    if {works}", '      set high = "$&t"', "    else", '      set low = "$&t"',
                  "    end", "    setplot const", "    destroy all", "  end",
                  "  let count = count + 1", "end"]
    lines.append(f'echo "{search.key} = $high $low $limiting"')
    return lines


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def pwl(values: list[float]) -> str:
    """A PWL vector for alter, times given in ns."""
    if len(values) == 2:
        values = [0.0, values[1], 1.0, values[1]]
    pairs = [f"{values[k] * 1e-9:.6g} {values[k + 1]:.6g}" for k in range(0, len(values), 2)]
    return "[ " + " ".join(pairs) + " ]"


def deck(cell: str, ports: list[str], logic: CellLogic, corner: Corner, runs: list[Run],
         netlist_path: Path, model_library: Path | None, searches: list[Search] = (),
         options: str = "", header: Path | None = None) -> str:
    """The deck of a run list; a bench's header, where given, stands for the model
    library and temperature."""
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    nodes = " ".join(supplies.get(port, port.lower()) for port in ports)
    if header is not None:
        setting = [f".include {header}"]
    else:
        setting = [f".lib {model_library} {corner.process}", f".temp {corner.temp:g}"]
    lines = [f"* {cell} at {corner.name}", *setting,
             f".include {netlist_path}"] + ([f".options {options}"] if options else []) + [
             f"vpwr vpwr 0 {corner.vdd:g}",
             f"xcell {nodes} {cell}"]
    output = next(iter(logic.outputs)).lower()
    lines.append(f"cload {output} 0 1f")
    for pin in logic.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1n 0)")
    lines += [".control", "set noaskquit"]
    for run in runs:
        for pin in logic.inputs:
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(run.sources[pin])}")
        lines.append(f"alter @cload[capacitance] = {run.load_pf:.6g}p")
        lines.append(f"tran 1p {run.stop_ns:.6g}n 0 {run.step_ps:g}p")
        lines += run.measures
        lines.append("destroy all")
    for search in searches:
        lines += search_block(search, logic.inputs)
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class Measures(dict):
    """Measured values by name; ngspice prints every name in lower case."""

    def __getitem__(self, name: str) -> float:
        return super().__getitem__(name.lower())


def read_measures(text: str, expected: list[str]) -> Measures:
    wanted = {name.lower() for name in expected}
    found = Measures()
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1).lower() in wanted:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expected if name.lower() not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise CharacteriseError(f"{len(missing)} measures missing or garbled: {shown}")
    return found


SEARCH_RESULT = re.compile(r"^(\w+) = (\S+) (\S+) (\S+)\s*$")


def read_searches(text: str, searches: list[Search]) -> tuple[dict[str, float], dict[str, int]]:
    """The least working value of each search in ns, and the side state that fails
    just below it; an undecided search fails."""
    printed = {}
    for line in text.splitlines():
        match = SEARCH_RESULT.match(line.strip())
        if match:
            printed[match.group(1).lower()] = match.groups()[1:]
    found, limiting = {}, {}
    for search in searches:
        if search.key.lower() not in printed:
            raise CharacteriseError(f"search {search.key} printed no result")
        shown = " ".join(printed[search.key.lower()])
        try:
            works, fails = (float(value) for value in printed[search.key.lower()][:2])
            state = int(printed[search.key.lower()][2])
        except ValueError:
            raise CharacteriseError(f"search {search.key} printed '{shown}'") from None
        if not 0 <= state < len(search.states):
            raise CharacteriseError(f"search {search.key} printed '{shown}', with no side "
                                    f"state {state} of {len(search.states)}")
        low, high = BRACKETS_NS[search.kind]
        # a later state that fails at the top leaves both ends there
        if math.isfinite(works) and works >= high:
            raise CharacteriseError(f"search {search.key}: the cell fails across the bracket "
                                    f"up to {high} ns in side state {state}")
        if not (math.isfinite(works) and math.isfinite(fails) and fails < works):
            raise CharacteriseError(f"search {search.key} printed '{shown}', not a working "
                                    "value above a failing one")
        if fails <= low:
            raise CharacteriseError(f"search {search.key}: the cell works across the bracket "
                                    f"down to {low} ns")
        found[search.key], limiting[search.key] = works, state
    return found, limiting


def measure_names(runs: list[Run]) -> list[str]:
    return [line.split()[2] for run in runs for line in run.measures]



def worst(tables: list[list[list[float]]]) -> list[list[float]]:
    """The largest value at each point over the side states' tables."""
    if not tables:
        raise CharacteriseError("no table to take the worst of")
    rows, columns = len(tables[0]), len(tables[0][0])
    return [[max(table[i][j] for table in tables) for j in range(columns)] for i in range(rows)]


def worst_leakage(entries: list[dict]) -> float:
    """The cell's figure is its leakiest state."""
    if not entries:
        raise CharacteriseError("no leakage state")
    return max(entry["value_nw"] for entry in entries)


def settled(values: dict[str, float], key: str, vdd: float, high: bool) -> None:
    final = values[f"{key}_final"]
    if (high and final < 0.95 * vdd) or (not high and final > 0.05 * vdd):
        raise CharacteriseError(f"{key}: output at {final:.3g} V when the window closes; "
                                "the run does not settle")


def energy_pj(values: dict[str, float], key: str, start_ns: float, end_ns: float, vdd: float,
              load_pf: float, charges_load: bool) -> float:
    """Supply energy of a window, less leakage and, where it charges the load, C V^2."""
    charge = -values[f"{key}_charge"]                       # coulomb out of the supply
    base = -values[f"{key}_base"] * (end_ns - start_ns) * 1e-9
    energy = vdd * (charge - base) * 1e12
    if charges_load:
        energy -= load_pf * vdd * vdd
    return energy


def leakage_table(logic: CellLogic, vdd: float, values: dict[str, float]) -> list[dict]:
    found = []
    for index, state in enumerate(logic.states()):
        current = -values[f"leak_{index}_current"]
        when = "&".join(pin if state[pin] else f"!{pin}" for pin in logic.inputs)
        found.append({"when": when, "value_nw": current * vdd * 1e9})
    return found


def static_tables(logic: CellLogic, corner: Corner, values: dict[str, float]) -> dict:
    """Tables of a static cell: each input's arc with both edges, pins and leakage."""
    vdd = corner.vdd
    if not logic.inputs:
        leakage = leakage_table(logic, vdd, values)
        return {"outputs": {name: expression.text for name, expression in logic.outputs.items()},
                "arcs": [], "pins": {}, "leakage": [],
                "cell_leakage_nw": worst_leakage(leakage)}
    output = next(iter(logic.outputs))
    result = {"output": output, "arcs": [], "pins": {}, "leakage": []}
    for pin in logic.inputs:
        sense = logic.sense(output, pin)
        arc = {"pin": pin, "sense": sense, "type": "combinational"}
        # the input edge that makes each output edge
        making = {"rise": "up", "fall": "down"} if sense == "positive_unate" else \
                 {"rise": "down", "fall": "up"}
        for edge, input_edge in making.items():
            delays, slews, energy = [], [], []
            for i, slew in enumerate(SLEWS_NS):
                delay_row, slew_row, energy_row = [], [], []
                for j, load in enumerate(LOADS_PF):
                    name = f"static_{pin}_{output}_{i}_{j}_{input_edge}"
                    ramp, hold = ramp_ns(slew), settle_ns(load) + ramp_ns(slew)
                    start = 0.5 if input_edge == "up" else 0.5 + ramp + hold
                    delay_row.append(values[name + "_delay"] * 1e9)
                    slew_row.append(values[name + "_slew"] * 1e9)
                    settled(values, name, vdd, edge == "rise")
                    energy_row.append(energy_pj(values, name, start, start + ramp + hold, vdd,
                                                load, edge == "rise"))
                delays.append(delay_row)
                slews.append(slew_row)
                energy.append(energy_row)
            arc[f"cell_{edge}"] = delays
            arc[f"{edge}_transition"] = slews
            arc[f"{edge}_power"] = energy
        result["arcs"].append(arc)
    slew = SLEWS_NS[len(SLEWS_NS) // 2]
    for pin in logic.inputs:
        rise_c = -values[f"pin_{pin}_rise_input"] / vdd * 1e12
        fall_c = values[f"pin_{pin}_fall_input"] / vdd * 1e12
        result["pins"][pin] = {"rise_capacitance": rise_c, "fall_capacitance": fall_c,
                               "capacitance": (rise_c + fall_c) / 2}
    result["leakage"] = leakage_table(logic, vdd, values)
    result["cell_leakage_nw"] = worst_leakage(result["leakage"])
    return result


def side_tables(values: dict[str, float], names: list, start_ns, rising: bool,
                vdd: float) -> tuple[list, list, list]:
    """Worst delay, slew and energy tables over the side states, point by point.

    names holds one function per side state that names the run at slew i and
    load j; start_ns gives the energy window's start from the ramp and hold.
    """
    delays, slews, energies = [], [], []
    for name in names:
        delays.append([[values[name(i, j) + "_delay"] * 1e9 for j in range(len(LOADS_PF))]
                       for i in range(len(SLEWS_NS))])
        slews.append([[values[name(i, j) + "_slew"] * 1e9 for j in range(len(LOADS_PF))]
                      for i in range(len(SLEWS_NS))])
        energy = []
        for i, slew in enumerate(SLEWS_NS):
            row = []
            for j, load in enumerate(LOADS_PF):
                ramp, hold = ramp_ns(slew), settle_ns(load) + ramp_ns(slew)
                start = start_ns(ramp, hold)
                settled(values, name(i, j), vdd, rising)
                row.append(energy_pj(values, name(i, j), start, start + ramp + hold, vdd, load,
                                     rising))
            energy.append(row)
        energies.append(energy)
    return worst(delays), worst(slews), worst(energies)


def pin_figures(logic: CellLogic, output: str, values: dict[str, float], vdd: float) -> dict:
    """Capacitance in the evaluating cycle and hidden energy with the output low."""
    found = {}
    slew = SLEWS_NS[len(SLEWS_NS) // 2]
    ramp, hold = ramp_ns(slew), SETTLE_NS + ramp_ns(slew)
    for pin in logic.inputs:
        key = f"pin_{pin}"
        start, fall = 0.5, 0.5 + ramp + hold
        for edge in ("rise", "fall"):
            settled(values, f"{key}_{edge}", vdd, False)
        figures = evaluating_capacitance(pin, len(logic.sensitising(output, pin)), values, vdd)
        figures.update({
            "held_rise_capacitance": -values[f"{key}_rise_input"] / vdd * 1e12,
            "held_fall_capacitance": values[f"{key}_fall_input"] / vdd * 1e12,
            "rise_power": energy_pj(values, f"{key}_rise", start, fall, vdd, 0, False),
            "fall_power": energy_pj(values, f"{key}_fall", fall, fall + ramp + hold, vdd, 0,
                                    False)})
        found[pin] = figures
    return found


def tables(logic: CellLogic, corner: Corner, values: dict[str, float]) -> dict:
    if logic.clock is None:
        return static_tables(logic, corner, values)
    vdd = corner.vdd
    output = next(iter(logic.outputs))
    result = {"output": output, "arcs": [], "pins": {}, "leakage": [], "clock": logic.clock}

    def tabulated(pin: str) -> range:
        return range(len(logic.sensitising(output, pin)))

    # clock arc, both edges
    arc = {"pin": logic.clock, "sense": logic.sense(output, logic.clock), "type": "combinational"}
    for edge in ("rise", "fall"):
        names = [lambda i, j, side=side, edge=edge: f"clock_{output}_{side}_{i}_{j}_{edge}"
                 for side in tabulated(logic.clock)]
        start = ((lambda ramp, hold: 0.5) if edge == "rise"
                 else (lambda ramp, hold: 0.5 + ramp + hold))
        arc[f"cell_{edge}"], arc[f"{edge}_transition"], arc[f"{edge}_power"] = \
            side_tables(values, names, start, edge == "rise", vdd)
    result["arcs"].append(arc)

    # data arcs, rising only
    for pin in logic.data:
        arc = {"pin": pin, "sense": logic.sense(output, pin), "type": "combinational_rise"}
        names = [lambda i, j, side=side, pin=pin: f"data_{pin}_{output}_{side}_{i}_{j}"
                 for side in tabulated(pin)]
        arc["cell_rise"], arc["rise_transition"], arc["rise_power"] = \
            side_tables(values, names, lambda ramp, hold: 1.0, True, vdd)
        result["arcs"].append(arc)

    result["pins"] = pin_figures(logic, output, values, vdd)
    result["leakage"] = leakage_table(logic, vdd, values)
    result["cell_leakage_nw"] = worst_leakage(result["leakage"])
    return result


def evaluating_capacitance(pin: str, sides: int, values: dict[str, float], vdd: float) -> dict:
    """Capacitance of the side state that draws the most charge while X falls, in pF."""
    charges = {}
    for side in range(sides):
        key = f"cap_{pin}_{side}"
        if values[f"{key}_evaluated"] < COMPLETE_SHARE * vdd:
            raise CharacteriseError(f"{key}: Y at {values[f'{key}_evaluated']:.3g} V, so the "
                                    "cell did not evaluate")
        charges[side] = -values[f"{key}_rise_input"]
    if not charges:
        raise CharacteriseError(f"{pin}: no side state that evaluates")
    side = max(sorted(charges), key=lambda index: charges[index])
    rise_c = charges[side] / vdd * 1e12
    fall_c = values[f"cap_{pin}_{side}_fall_input"] / vdd * 1e12
    return {"rise_capacitance": rise_c, "fall_capacitance": fall_c,
            "capacitance": max(rise_c, fall_c), "capacitance_side": side}


def widest(found: dict[str, float], kind: str) -> float:
    """A pulse width that holds at every CLK slew of the constraint index."""
    return max(found[f"{kind}_{i}"] for i in CONSTRAINT_SLEWS)


def constraint_tables(logic: CellLogic, found: dict[str, float]) -> dict:
    result = {"slews": [SLEWS_NS[k] for k in CONSTRAINT_SLEWS],
              "loads": [LOADS_PF[k] for k in CONSTRAINT_LOADS], "setup_fall": {},
              "setup_rise": {}, "hold_rise": {}, "pulse_high": widest(found, "pulse_high"),
              "pulse_low": widest(found, "pulse_low")}
    for kind in ("setup_fall", "hold_rise"):
        for pin in logic.data:
            result[kind][pin] = [[found[f"{kind}_{pin}_{i}_{j}"] for j in CONSTRAINT_SLEWS]
                                 for i in CONSTRAINT_SLEWS]
    for pin in logic.data:
        result["setup_rise"][pin] = [[[found[f"setup_rise_{pin}_{i}_{j}_{k}"]
                                       for k in CONSTRAINT_LOADS] for j in CONSTRAINT_SLEWS]
                                     for i in CONSTRAINT_SLEWS]
    return result


# ------------------------------------------------------------------------------
#  Running
# ------------------------------------------------------------------------------
def models() -> Path:
    try:
        return load_kit().models
    except SourceError as error:
        raise CharacteriseError(str(error)) from None


def ngspice(folder: Path, deck_name: str, label: str) -> str:
    """One ngspice process on a deck of the folder; its log sits beside it."""
    try:
        return spice.run(folder, deck_name, label)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None


def run_folder(build: Path, cell: str, corner: Corner, part: str) -> Path:
    folder = build / "characterise" / cell / corner.name / part
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def simulate(cell: str, corner: Corner, root: Path, build: Path) -> dict:
    """Tables, pins and leakage of one cell at one corner, in one ngspice process."""
    found, logic = read_cell(cell, root)
    if logic is None:
        return {"cell": cell, "corner": corner.name, "logic": False}
    path = netlist(cell, root)
    folder = run_folder(build, cell, corner, "tables")
    began = time.monotonic()
    runs = plan(logic, corner.vdd)
    (folder / "deck.sp").write_text(deck(cell, found.ports, logic, corner, runs,
                                         path.resolve(), models(), (), spice_options(root)))
    stdout = ngspice(folder, "deck.sp", f"{cell} at {corner.name}")
    try:
        data = tables(logic, corner, read_measures(stdout, measure_names(runs)))
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell} at {corner.name}: {error}") from None
    data.update({"cell": cell, "corner": corner.name, "logic": True, "runs": len(runs),
                 "seconds": time.monotonic() - began})
    (folder / "results.json").write_text(json.dumps(data, indent=1, sort_keys=True))
    return data


def run_searches(folder: Path, name: str, cell: Cell, logic: CellLogic, corner: Corner,
                 searches: list[Search], path: Path, root: Path) -> tuple[dict, dict]:
    (folder / f"{name}.sp").write_text(deck(cell.name, cell.ports, logic, corner, [], path,
                                            models(), searches, spice_options(root)))
    stdout = ngspice(folder, f"{name}.sp", f"{cell.name} {name} at {corner.name}")
    try:
        return read_searches(stdout, searches)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}") from None


def search(cell: str, corner: Corner, root: Path, build: Path) -> dict:
    """Constraints of one domino cell at one corner: CLK's pulse widths, then the setups
    and holds, whose falling setup follows the least low phase, in processes of their own."""
    found, logic = read_cell(cell, root)
    path = netlist(cell, root).resolve()
    folder = run_folder(build, cell, corner, "constraints")
    began = time.monotonic()
    output = next(iter(logic.outputs))
    pulses = pulse_searches(logic, output, corner.vdd)
    values, limiting = run_searches(folder, "pulses", found, logic, corner, pulses, path, root)
    # the precharge rounded as the Liberty writes min_pulse_width_low
    precharge = round(widest(values, "pulse_low"), 6)
    edges = edge_searches(logic, output, corner.vdd, precharge)
    more, more_limiting = run_searches(folder, "edges", found, logic, corner, edges, path, root)
    values.update(more)
    limiting.update(more_limiting)
    try:
        tables_found = constraint_tables(logic, values)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell} at {corner.name}: {error}") from None
    result = {"constraints": tables_found, "searches": len(pulses) + len(edges),
              "search_seconds": time.monotonic() - began, "limiting_states": limiting}
    (folder / "results.json").write_text(json.dumps(result, indent=1, sort_keys=True))
    return result


def transients(job, logic: CellLogic | None) -> int:
    """About how many transients a job runs, to start the longest first."""
    if logic is None:
        return 0
    if job is search:
        output = next(iter(logic.outputs))
        return sum(SEARCH_STEPS + len(found.states) - 1 for found in
                   pulse_searches(logic, output, 1.8) + edge_searches(logic, output, 1.8, 1.0))
    return len(plan(logic, 1.8))


def characterise(cells: list[str], corners: list[Corner], root: Path = ROOT,
                 build: Path | None = None, jobs: int | None = None) -> dict[str, dict]:
    """Every cell at every corner; a domino cell's constraints run as a job of their own,
    and the longest jobs start first."""
    build = build or root / "build"
    jobs = jobs or len(os.sched_getaffinity(0))
    work = []
    for corner in corners:
        for cell in cells:
            _, logic = read_cell(cell, root)
            work.append((transients(simulate, logic), simulate, cell, corner))
            if logic is not None and logic.clock:
                work.append((transients(search, logic), search, cell, corner))
    work.sort(key=lambda item: -item[0])
    results: dict[str, dict] = {corner.name: {} for corner in corners}
    constraints: dict[tuple[str, str], dict] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(job, cell, corner, root, build): (job, cell, corner)
                   for _, job, cell, corner in work}
        errors = []
        for future, (job, cell, corner) in futures.items():
            try:
                if job is search:
                    constraints[cell, corner.name] = future.result()
                else:
                    results[corner.name][cell] = future.result()
            except CharacteriseError as error:
                errors.append(str(error))
    if errors:
        raise CharacteriseError("\n".join(errors))
    for (cell, corner_name), found in constraints.items():
        results[corner_name][cell].update(found)
    return results
