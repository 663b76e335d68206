# ==============================================================================
#  cin.py  ·  NTP input capacitance against the keeper twin
# ==============================================================================

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from usdyn.benches import common
from usdyn.liberty import characterise
from usdyn.liberty.logic import CellLogic
from usdyn.sources import ROOT, Corner, SourceError, load_cell



@dataclass(frozen=True)
class Capacitance:
    evaluating_ff: float       # CLK high, X falling while the pin rises
    held_ff:       float       # CLK low, X held high


# ------------------------------------------------------------------------------
#  Twin
# ------------------------------------------------------------------------------
def twin_of(run: common.Setting) -> str:
    """The keeper cell that cell.toml names as twin, with the same function."""
    twin = run.description.get("twin")
    if not isinstance(twin, str) or not twin:
        raise common.BenchError(f"{run.cell}: cell.toml [cell] names no twin")
    try:
        described = load_cell(twin)
    except SourceError as error:
        raise common.BenchError(f"{run.cell}: twin {twin}: {error}") from None
    if described.function.split("=", 1)[-1].replace(" ", "") != \
            run.description.function.split("=", 1)[-1].replace(" ", ""):
        raise common.BenchError(f"{run.cell}: twin {twin} computes {described.function}, "
                                f"not {run.description.function}")
    return twin


# Take the twin's extraction from make extract, as the characteriser does: the
# sign-off extracts only the cell under test into the bench's folder.
def netlist_of(cell: str, root: Path = ROOT) -> Path:
    try:
        return characterise.netlist(cell, root)
    except characterise.CharacteriseError as error:
        raise common.BenchError(str(error)) from None


# ------------------------------------------------------------------------------
#  Measurement
# ------------------------------------------------------------------------------
def runs(logic: CellLogic, vdd: float) -> list[characterise.Run]:
    """The characteriser's capacitance runs of the data pins: the evaluating cycle,
    and the held state with CLK low."""
    output = next(iter(logic.outputs))
    data = set(logic.data)
    cycle = [run for run in characterise.capacitance_runs(logic, output, vdd)
             if run.key.split("_")[1] in data]
    held = [run for run in characterise.pin_runs(logic, output, vdd)
            if run.key.split("_", 1)[1] in data]
    return cycle + held


def capacitances(values: dict[str, float], logic: CellLogic, vdd: float) -> dict[str, Capacitance]:
    """Each data pin's capacitance in fF, by the characteriser's own reading."""
    output = next(iter(logic.outputs))
    found = {}
    for pin in logic.data:
        sides = len(logic.sensitising(output, pin))
        try:
            cycle = characterise.evaluating_capacitance(pin, sides, values, vdd)
        except characterise.CharacteriseError as error:
            raise common.BenchError(str(error)) from None
        found[pin] = Capacitance(cycle["rise_capacitance"] * 1e3,
                                 -values[f"pin_{pin}_rise_input"] / vdd * 1e15)
    return found


def measure(cell: str, netlist: Path, run: common.Setting, label: str) -> dict[str, Capacitance]:
    """One ngspice process on one cell's netlist at the run's corner."""
    text = netlist.read_text()
    ports, _ = common.subcircuit(text, cell)
    plan = runs(run.logic, run.vdd)
    corner = Corner(run.corner, "", run.vdd, run.temp)
    deck = characterise.deck(cell, ports, run.logic, corner, plan, netlist.resolve(), None,
                             header=run.header)
    output = common.run(run.folder, label, deck)
    try:
        values = characterise.read_measures(output, characterise.measure_names(plan))
    except characterise.CharacteriseError as error:
        raise common.BenchError(f"{cell}: {error}") from None
    return capacitances(values, run.logic, run.vdd)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------
def mismatch_pct(value_ff: float, twin_ff: float) -> float:
    if not twin_ff > 0:
        raise common.BenchError(f"the twin's capacitance is {twin_ff:.4g} fF")
    return (value_ff / twin_ff - 1.0) * 100.0


def figures(cell: dict[str, Capacitance], twin: dict[str, Capacitance]) -> dict[str, float]:
    """mismatch_pct is the largest magnitude over the data pins; each pin's signed
    mismatch and both states of both cells stand beside it."""
    if set(cell) != set(twin) or not cell:
        raise common.BenchError(f"data pins {sorted(cell)} against the twin's {sorted(twin)}")
    signed = {pin: mismatch_pct(cell[pin].evaluating_ff, twin[pin].evaluating_ff)
              for pin in sorted(cell)}
    held = {pin: mismatch_pct(cell[pin].held_ff, twin[pin].held_ff) for pin in sorted(cell)}
    result = {"mismatch_pct": max(abs(value) for value in signed.values())}
    for pin in sorted(cell):
        name = pin.lower()
        result[f"mismatch_{name}_pct"]      = signed[pin]
        result[f"held_mismatch_{name}_pct"] = held[pin]
        result[f"{name}_ff"]                = cell[pin].evaluating_ff
        result[f"{name}_twin_ff"]           = twin[pin].evaluating_ff
        result[f"{name}_held_ff"]           = cell[pin].held_ff
        result[f"{name}_twin_held_ff"]      = twin[pin].held_ff
    return result


def bench(run: common.Setting, twin_netlist: Path | None = None) -> dict[str, float]:
    twin = twin_of(run)
    twin_path = twin_netlist or netlist_of(twin)
    if not twin_path.is_file():
        raise common.BenchError(f"{twin}: no {twin_path}")
    own = measure(run.cell, run.netlist, run, "cin")
    other = measure(twin, twin_path, run, "cin_twin")
    return figures(own, other)


if __name__ == "__main__":
    sys.exit(common.main(bench))
