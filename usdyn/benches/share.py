# ==============================================================================
#  share.py  ·  charge-sharing margin of a domino cell
# ==============================================================================

from __future__ import annotations

import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from usdyn.benches import common
from usdyn.indices import SLEWS_NS, ramp_ns
from usdyn.liberty.logic import CellLogic, Expression, LogicError
from usdyn.sources import ROOT, Cell

# Edges are 20-80% slews of the characterisation's index. The fast and slow
# data edges are its two ends, so every edge the Liberty tables admit lies
# between them. The slow end, 1.5 ns, also times the other inputs' fall. On
# dnor2_kp_4, whose share event is CLK, it left less margin than the middle
# 0.3 ns at every corner. CLK keeps the middle slew where it is not the event.
EDGES_NS      = {"fast": SLEWS_NS[0], "slow": SLEWS_NS[-1]}
CLOCK_RAMP_NS = ramp_ns(SLEWS_NS[2])
SLOW_RAMP_NS  = ramp_ns(EDGES_NS["slow"])
STEP_V        = 0.001

# Stimulus times in ns: first evaluation, precharge, second evaluation. The
# first evaluation, with the data inputs outside the case's vector high,
# discharges the inner stack nodes, which fall slowly during the precharge.
# The other inputs fall at the slow edge and settle before CLK rises again with
# the data low. The vector's inputs then rise at the case's edge, and the
# dynamic node shares its charge with the inner nodes that they connect. An
# empty vector's event is CLK's second rise, which then takes the case's edge.
OTHERS_RISE_NS = 0.5
FIRST_CLK_NS   = 1.0
PRECHARGE_NS   = 3.0
OTHERS_FALL_NS = 4.0
SECOND_CLK_NS  = OTHERS_FALL_NS + SLOW_RAMP_NS + 0.5
VECTOR_NS      = SECOND_CLK_NS + 1.0
STOP_NS        = VECTOR_NS + SLOW_RAMP_NS + 2.0

# The next domino gate tolerates Y up to this share of VDD.
Y_PEAK_LIMIT_PCT  = 25.0
# The dynamic node must stand at least this high before the vector rises.
PRECHARGED_PCT    = 90.0

VERILOG_ALLOWED = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[&|~!()]|\s+")


# ------------------------------------------------------------------------------
#  Share vector
# ------------------------------------------------------------------------------
def share_vector(cell: str, description: Cell, logic: CellLogic) -> list[str]:
    vector = description.get("share_vector")
    if vector is None:
        raise common.BenchError(f"{cell}: cell.toml [cell] has no share_vector")
    if not isinstance(vector, (list, tuple)) or not all(isinstance(pin, str) for pin in vector):
        raise common.BenchError(f"{cell}: cell.toml share_vector is not a list of input names")
    strangers = [pin for pin in vector if pin not in logic.data]
    if strangers:
        raise common.BenchError(f"{cell}: share_vector names {', '.join(strangers)}, "
                                f"not data inputs ({', '.join(logic.data)})")
    if len(set(vector)) != len(vector):
        raise common.BenchError(f"{cell}: share_vector names an input twice")
    return list(vector)


def candidate_vectors(cell: str, logic: CellLogic, vector: list[str]) -> list[tuple[str, ...]]:
    """The cell's share vector, then each other largest set of data inputs leaving Y at 0.

    A largest set takes no further input without Y rising. The sets come from
    the cell.toml function, so the Verilog model remains a second reading.
    """
    function = next(iter(logic.outputs.values()))

    def evaluates(pins: tuple[str, ...]) -> int:
        state = {pin: int(pin in pins) for pin in logic.data}
        state[logic.clock] = 1
        try:
            return function.value(state)
        except LogicError as error:
            raise common.BenchError(f"{cell}: {error}") from None

    quiet = [pins for size in range(len(logic.data) + 1)
             for pins in itertools.combinations(logic.data, size) if not evaluates(pins)]
    if not quiet:
        raise common.BenchError(f"{cell}: every set of data inputs makes the output rise")
    largest = [pins for pins in quiet if not any(set(pins) < set(other) for other in quiet)]
    return [tuple(vector)] + [pins for pins in largest if set(pins) != set(vector)]


def verilog_function(text: str, output: str, source: str) -> Expression:
    """The right-hand side of the model's `assign OUTPUT = ...;` as an Expression."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    found = re.findall(rf"\bassign\s+{re.escape(output)}\s*=\s*([^;]*);", text)
    if len(found) != 1:
        raise common.BenchError(f"{source}: {len(found)} 'assign {output} = ...;' lines, "
                                "one expected")
    right = found[0]
    position = 0
    while position < len(right):
        match = VERILOG_ALLOWED.match(right, position)
        if match is None:
            raise common.BenchError(f"{source}: cannot read '{right.strip()}' at "
                                    f"'{right[position:].strip()}'; only names, & | ~ ! "
                                    "and parentheses")
        position = match.end()
    try:
        return Expression(right.replace("~", "!"))
    except LogicError as error:
        raise common.BenchError(f"{source}: {error}") from None


def check_vector(cell: str, logic: CellLogic, vector, verilog: Path) -> None:
    """Refuse a vector under which the Verilog model's output rises."""
    if not verilog.is_file():
        raise common.BenchError(f"{cell}: no Verilog model {verilog}")
    output = next(iter(logic.outputs))
    function = verilog_function(verilog.read_text(), output, verilog.name)
    state = {pin: int(pin in vector) for pin in logic.data}
    state[logic.clock] = 1
    try:
        value = function.value(state)
    except LogicError as error:
        raise common.BenchError(f"{verilog.name}: {error}") from None
    if value:
        raised = " and ".join(vector) if vector else "no data input"
        raise common.BenchError(f"{cell}: share vector {raised} makes {output} = 1 in "
                                f"{verilog.name}; it would evaluate, not share")


# ------------------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    vector: tuple[str, ...]
    edge:   str                # a key of EDGES_NS

    @property
    def slew_ns(self) -> float:
        return EDGES_NS[self.edge]

    @property
    def label(self) -> str:
        pins = "_".join(pin.lower() for pin in self.vector) or "clk"
        return f"{pins}_{self.edge}"

    def describe(self) -> str:
        edge = f"{self.slew_ns * 1000:g} ps"
        if not self.vector:
            return f"CLK alone, {edge} CLK edge"
        return f"vector {' and '.join(self.vector)}, {edge} data edge"


def cases(run: common.Setting, verilog: Path | None = None) -> list[Case]:
    """Every candidate vector at each edge, each vector checked against the Verilog model."""
    vector = share_vector(run.cell, run.description, run.logic)
    verilog = verilog or ROOT / "cells" / run.cell / f"{run.cell}.v"
    vectors = candidate_vectors(run.cell, run.logic, vector)
    for candidate in vectors:
        check_vector(run.cell, run.logic, candidate, verilog)
    return [Case(candidate, edge) for candidate in vectors for edge in EDGES_NS]


def names(every: list[Case]) -> list[str]:
    return ["vsw"] + [f"{what}_{case.label}" for case in every
                      for what in ("x_before", "x_lowest", "y_peak")]


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------
def margin_mv(x_lowest_v: float, vsw_v: float) -> float:
    return (x_lowest_v - vsw_v) * 1000.0


def y_peak_pct(y_peak_v: float, vdd: float) -> float:
    """Y's peak as % of VDD; above the limit is a failure of its own.

    A Y level above 25% of VDD fails even when margin_mv >= 0, since the next
    domino gate tolerates no more (Second review: precharge timing and
    charge-sharing levels of dnand2_kp_4, section 4).
    """
    peak = 100.0 * y_peak_v / vdd
    if peak > Y_PEAK_LIMIT_PCT:
        raise common.BenchError(f"Y peaks at {peak:.2f}% of VDD after the share vector, "
                                f"above the {Y_PEAK_LIMIT_PCT:g}% the next domino gate "
                                "tolerates")
    return peak


def figures(found: dict[str, float], vdd: float) -> dict[str, float]:
    """One case's figures from its measures; a level outside the rails is a failed run."""
    for name in ("vsw", "x_before", "x_lowest", "y_peak"):
        if not -0.1 * vdd <= found[name] <= 1.1 * vdd:
            raise common.BenchError(f"measure {name} = {found[name]:g} V lies outside the rails")
    if not 0.0 < found["vsw"] < vdd:
        raise common.BenchError(f"switching point {found['vsw']:g} V is not between the rails")
    if found["x_before"] < PRECHARGED_PCT / 100.0 * vdd:
        raise common.BenchError(f"dynamic node stands at {found['x_before']:g} V before the "
                                f"share vector, below {PRECHARGED_PCT:g}% of VDD; the first "
                                "evaluation or the precharge went wrong")
    result = {"margin_mv": margin_mv(found["x_lowest"], found["vsw"]),
              "y_peak_pct": 100.0 * found["y_peak"] / vdd,
              "vsw_v": found["vsw"], "x_lowest_v": found["x_lowest"]}
    try:
        y_peak_pct(found["y_peak"], vdd)
    except common.BenchError as error:
        shown = ", ".join(f"{name} = {value:.6g}" for name, value in result.items())
        raise common.BenchError(f"{error} ({shown})") from None
    return result


@dataclass
class Worst:
    figures:      dict[str, float]
    least_margin: Case
    highest_peak: Case


def worst(every: list[Case], results: dict[Case, dict[str, float]]) -> Worst:
    """The least margin with its case's levels, and the highest Y peak of any case.

    Y's peak is a failure of its own, so it is taken over all cases, not only
    from the case of least margin. The first case wins a tie.
    """
    if not every:
        raise common.BenchError("no share case to take the worst of")
    missing = [case.describe() for case in every if case not in results]
    if missing:
        raise common.BenchError(f"no result for {'; '.join(missing)}")
    strangers = [case.describe() for case in results if case not in every]
    if strangers:
        raise common.BenchError(f"a result for {'; '.join(strangers)}, not a case of the bench")
    least = min(every, key=lambda case: results[case]["margin_mv"])
    highest = max(every, key=lambda case: results[case]["y_peak_pct"])
    chosen = {"margin_mv":  results[least]["margin_mv"],
              "y_peak_pct": results[highest]["y_peak_pct"],
              "vsw_v":      results[least]["vsw_v"],
              "x_lowest_v": results[least]["x_lowest_v"]}
    return Worst(chosen, least, highest)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def ramp(node: str, vdd: float, edges: list[tuple[float, int, float]]) -> str:
    """A PWL source from 0 V through straight ramps; edges are (start ns, level, ramp ns)."""
    points, level = ["0 0"], 0
    for start, target, span in edges:
        points += [f"{start:.6f}n {level * vdd:g}", f"{start + span:.6f}n {target * vdd:g}"]
        level = target
    return f"v{node} {node} 0 pwl({' '.join(points)})"


def window_ns(case: Case) -> float:
    return VECTOR_NS if case.vector else SECOND_CLK_NS


def deck(run: common.Setting, every: list[Case]) -> str:
    cell, logic, vdd = run.cell, run.logic, run.vdd
    output = next(iter(logic.outputs))
    dynamic = run.description.get("dynamic_node", "X").lower()
    text = run.netlist.read_text()
    ports, _ = common.subcircuit(text, cell)
    lines = [f"* share of {cell} at {run.corner}", f".include {run.header}",
             f"vdd vdd 0 {vdd:g}"]
    # Each case on its own flattened copy of the cell, all in one transient
    measures, saved = [], []
    for case in every:
        prefix, edge = f"{case.label}_", ramp_ns(case.slew_ns)
        signals = {pin: prefix + pin.lower() for pin in logic.inputs}
        signals[output] = f"{prefix}y"
        lines.append(f"* {case.describe()}")
        lines += common.flatten(text, cell, common.supply_nets(ports, signals), prefix)
        lines.append(f"cload_{case.label} {prefix}y 0 {common.LIGHT_LOAD_PF:g}p")
        second = edge if not case.vector else CLOCK_RAMP_NS
        lines.append(ramp(signals[logic.clock], vdd, [(FIRST_CLK_NS, 1, CLOCK_RAMP_NS),
                                                      (PRECHARGE_NS, 0, CLOCK_RAMP_NS),
                                                      (SECOND_CLK_NS, 1, second)]))
        for pin in logic.data:
            if pin in case.vector:
                lines.append(ramp(signals[pin], vdd, [(VECTOR_NS, 1, edge)]))
            else:
                lines.append(ramp(signals[pin], vdd, [(OTHERS_RISE_NS, 1, CLOCK_RAMP_NS),
                                                      (OTHERS_FALL_NS, 0, SLOW_RAMP_NS)]))
        window = window_ns(case)
        measures += [f"meas tran x_before_{case.label} find v({prefix}{dynamic}) "
                     f"at={window - 0.05:.6f}n",
                     f"meas tran x_lowest_{case.label} min v({prefix}{dynamic}) "
                     f"from={window:.6f}n to={STOP_NS:.6f}n",
                     f"meas tran y_peak_{case.label} max v({prefix}y) "
                     f"from={window:.6f}n to={STOP_NS:.6f}n"]
        saved += [f"v({prefix}{dynamic})", f"v({prefix}y)"]
    copy = {pin: "0" for pin in logic.data}
    copy[logic.clock] = "vdd"
    copy[output] = "copy_y"
    # The output inverter's switching point, from a copy whose dynamic node a source sweeps
    lines += ["* switching point: a copy with its dynamic node forced"]
    lines += common.flatten(text, cell, common.supply_nets(ports, copy), "copy_")
    lines += [f"vforce copy_{dynamic} 0 0",
              ".control",
              f"dc vforce 0 {vdd:g} {STEP_V:g}",
              f"meas dc vsw when v(copy_y)=v(copy_{dynamic})",
              f"tran 1p {STOP_NS:.6f}n 0 2p"]
    lines += measures
    lines += [f"wrdata share.txt {' '.join(saved)}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def judge(run: common.Setting) -> Worst:
    every = cases(run)
    output = common.run(run.folder, "share", deck(run, every))
    found = common.measures(output, names(every))
    results = {}
    for case in every:
        levels = {what: found[f"{what}_{case.label}"] for what in ("x_before", "x_lowest",
                                                                  "y_peak")}
        try:
            results[case] = figures({"vsw": found["vsw"], **levels}, run.vdd)
        except common.BenchError as error:
            raise common.BenchError(f"{case.describe()}: {error}") from None
    return worst(every, results)


def bench(run: common.Setting) -> dict[str, float]:
    return judge(run).figures


def command(run: common.Setting) -> dict[str, float]:
    """The bench for the sign-off, naming its worst cases.

    Name them in lines without '=': the sign-off judges every `name = number`.
    """
    verdict = judge(run)
    print(f"worst margin_mv: {verdict.least_margin.describe()}")
    print(f"worst y_peak_pct: {verdict.highest_peak.describe()}")
    return verdict.figures


if __name__ == "__main__":
    sys.exit(common.main(command))
