# ==============================================================================
#  share.py  ·  charge-sharing margin of a domino cell
# ==============================================================================
# A first evaluation with the data inputs outside the share vector high
# discharges the inner stack nodes while Y stays 0. After a precharge, CLK
# rises with the data low and the vector's inputs rise: the dynamic node shares
# its charge with the inner nodes that they connect. A second copy of the cell,
# its dynamic node swept by a source, gives the output inverter's switching
# point in the same ngspice process.

from __future__ import annotations

import re
import sys
from pathlib import Path

from usdyn.benches import common
from usdyn.characterise import SLEWS_NS
from usdyn.logic import CellLogic, Expression, LogicError

# The Liberty middle slew, 0.12 ns, is 20-80%: a straight ramp spans it in 0.6
# of its time.
RAMP_NS = SLEWS_NS[2] / 0.6
STEP_V  = 0.001

# Stimulus times in ns: first evaluation, precharge, second evaluation.
OTHERS_RISE_NS = 0.5
FIRST_CLK_NS   = 1.0
PRECHARGE_NS   = 3.0
OTHERS_FALL_NS = 4.0
SECOND_CLK_NS  = 5.0
VECTOR_NS      = 6.0
STOP_NS        = 10.0

# The next domino gate tolerates Y up to this share of VDD.
Y_PEAK_LIMIT_PCT  = 25.0
# The dynamic node must stand at least this high before the vector rises.
PRECHARGED_PCT    = 90.0

VERILOG_ALLOWED = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[&|~!()]|\s+")


# ------------------------------------------------------------------------------
#  Share vector
# ------------------------------------------------------------------------------
def share_vector(cell: str, description: dict, logic: CellLogic) -> list[str]:
    vector = description.get("cell", {}).get("share_vector")
    if vector is None:
        raise common.BenchError(f"{cell}: cell.toml [cell] has no share_vector")
    if not isinstance(vector, list) or not all(isinstance(pin, str) for pin in vector):
        raise common.BenchError(f"{cell}: cell.toml share_vector is not a list of input names")
    strangers = [pin for pin in vector if pin not in logic.data]
    if strangers:
        raise common.BenchError(f"{cell}: share_vector names {', '.join(strangers)}, "
                                f"not data inputs ({', '.join(logic.data)})")
    if len(set(vector)) != len(vector):
        raise common.BenchError(f"{cell}: share_vector names an input twice")
    return vector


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


def check_vector(cell: str, logic: CellLogic, vector: list[str], verilog: Path) -> None:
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


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def ramp(node: str, vdd: float, edges: list[tuple[float, int]]) -> str:
    """A PWL source from 0 V through straight ramps; edges are (start ns, level)."""
    points, level = ["0 0"], 0
    for start, target in edges:
        points += [f"{start:g}n {level * vdd:g}", f"{start + RAMP_NS:g}n {target * vdd:g}"]
        level = target
    return f"v{node} {node} 0 pwl({' '.join(points)})"


def deck(run: common.Setting, vector: list[str]) -> str:
    cell, logic, vdd = run.cell, run.logic, run.vdd
    output = next(iter(logic.outputs))
    dynamic = run.description["cell"].get("dynamic_node", "X").lower()
    text = run.netlist.read_text()
    ports, _ = common.subcircuit(text, cell)
    signals = {pin: pin.lower() for pin in logic.inputs}
    signals[output] = "y"
    copy = {pin: "0" for pin in logic.data}
    copy[logic.clock] = "vdd"
    copy[output] = "copy_y"
    window = SECOND_CLK_NS if not vector else VECTOR_NS

    lines = [f"* share of {cell} at {run.corner}", f".include {run.header}",
             f"vdd vdd 0 {vdd:g}"]
    lines += common.flatten(text, cell, common.supply_nets(ports, signals), "")
    lines.append(f"cload y 0 {common.LIGHT_LOAD_PF:g}p")
    lines.append(ramp(logic.clock.lower(), vdd, [(FIRST_CLK_NS, 1), (PRECHARGE_NS, 0),
                                                 (SECOND_CLK_NS, 1)]))
    for pin in logic.data:
        if pin in vector:
            lines.append(ramp(pin.lower(), vdd, [(VECTOR_NS, 1)]))
        else:
            lines.append(ramp(pin.lower(), vdd, [(OTHERS_RISE_NS, 1), (OTHERS_FALL_NS, 0)]))
    lines += ["* switching point: a copy with its dynamic node forced"]
    lines += common.flatten(text, cell, common.supply_nets(ports, copy), "copy_")
    lines += [f"vforce copy_{dynamic} 0 0",
              ".control",
              f"dc vforce 0 {vdd:g} {STEP_V:g}",
              f"meas dc vsw when v(copy_y)=v(copy_{dynamic})",
              f"tran 1p {STOP_NS:g}n 0 2p",
              f"meas tran x_before find v({dynamic}) at={window - 0.05:g}n",
              f"meas tran x_lowest min v({dynamic}) from={window:g}n to={STOP_NS:g}n",
              f"meas tran y_peak max v(y) from={window:g}n to={STOP_NS:g}n",
              f"wrdata share.txt v({dynamic}) v(y)",
              "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def figures(found: dict[str, float], vdd: float) -> dict[str, float]:
    """Bench figures from the measures; a level outside the rails is a failed run."""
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


def bench(run: common.Setting) -> dict[str, float]:
    vector = share_vector(run.cell, run.description, run.logic)
    check_vector(run.cell, run.logic, vector,
                 common.ROOT / "cells" / run.cell / f"{run.cell}.v")
    output = common.run(run.folder, "share", deck(run, vector))
    found = common.measures(output, ["vsw", "x_before", "x_lowest", "y_peak"])
    return figures(found, run.vdd)


if __name__ == "__main__":
    sys.exit(common.main(bench))
