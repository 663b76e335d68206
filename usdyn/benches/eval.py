# ==============================================================================
#  eval.py  ·  evaluation time and the keeper's share of it
# ==============================================================================

from __future__ import annotations

import sys
from dataclasses import dataclass

from usdyn.benches import common
from usdyn.benches.hold import inner_nets

CLOCK_NS    = 0.5              # CLK rises here, after the precharge
EDGE_NS     = 0.02             # the CLK edge
START_NS    = 1.0              # the last input starts rising
RAMP_NS     = 1.0              # 0 to VDD
# Leave 5 ns after the ramp, so a slow cell prints a figure past the limit
# rather than a measure that never fires.
SETTLE_NS   = 5.0
MAX_STEP_PS = 2.0
THRESHOLD   = 0.9              # share of VDD that Y must reach
# Y must still be below this share of VDD when the last input starts.
QUIET       = 0.1


@dataclass
class Case:
    key:    str                # a, b, or a0, a1 ... where a pin has several side states
    pin:    str
    side:   dict[str, int]


def cases(logic, output: str) -> list[Case]:
    found = []
    for pin in logic.data:
        sides = logic.sensitising(output, pin)
        if not sides:
            raise common.BenchError(f"{logic.name}: {pin} never moves {output} with CLK high")
        for index, side in enumerate(sides):
            key = pin.lower() if len(sides) == 1 else f"{pin.lower()}{index}"
            found.append(Case(key, pin, side))
    return found


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------
def finish_ps(delay_s: float) -> float:
    return delay_s * 1e12


def penalty_pct(with_keeper_ps: float, keeper_off_ps: float) -> float:
    if keeper_off_ps <= 0:
        raise common.BenchError(f"evaluation time with the keeper off is {keeper_off_ps:.4g} ps")
    return (with_keeper_ps / keeper_off_ps - 1.0) * 100.0


def worst(values: dict[str, float]) -> tuple[str, float]:
    """The largest value and its key; the first key on a tie."""
    if not values:
        raise common.BenchError("no case to take the worst of")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def copies(keeper: bool) -> tuple[str, ...]:
    """The cell as drawn, and with a keeper gate its keeper-off reference."""
    return ("on", "off") if keeper else ("on",)


def names(keys: list[str], keeper: bool = True) -> list[str]:
    return [f"{key}_{copy}{what}" for key in keys for copy in copies(keeper)
            for what in ("", "_quiet_v")]


def figures(found: dict[str, float], keys: list[str], vdd: float,
            keeper: bool = True) -> dict[str, float]:
    """finish_ps and each case's finish; with a keeper also penalty_pct and the
    keeper-off figures."""
    finish, off, penalty = {}, {}, {}
    for key in keys:
        for copy in copies(keeper):
            quiet = found[f"{key}_{copy}_quiet_v"]
            if quiet > QUIET * vdd:
                raise common.BenchError(f"case {key}, keeper {copy}: Y at {quiet:.4g} V before "
                                        "the last input rises")
        finish[key] = finish_ps(found[f"{key}_on"])
        if keeper:
            off[key] = finish_ps(found[f"{key}_off"])
            penalty[key] = penalty_pct(finish[key], off[key])
    result = {"finish_ps": worst(finish)[1]}
    if keeper:
        result["penalty_pct"] = worst(penalty)[1]
    for key in keys:
        result[f"finish_{key}_ps"] = finish[key]
        if keeper:
            result[f"finish_{key}_off_ps"] = off[key]
            result[f"penalty_{key}_pct"]   = penalty[key]
    return result


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def keeper_gate(run: common.Setting, body: list[str]) -> str | None:
    """The keeper gate that cell.toml names, which the netlist must hold; None for
    a cell that names none, such as an NTP cell."""
    named = run.description.get("keeper_gate")
    if named is None:
        return None
    if not isinstance(named, str) or named.lower() not in inner_nets(body):
        shown = named.lower() if isinstance(named, str) else named
        raise common.BenchError(f"{run.cell}: the netlist has no keeper gate '{shown}'")
    return named.lower()


def deck(run: common.Setting, threshold: float = THRESHOLD) -> tuple[str, list[str], bool]:
    """The deck, its case keys, and whether it holds keeper-off copies."""
    cell, logic, vdd = run.cell, run.logic, run.vdd
    output = next(iter(logic.outputs))
    text = run.netlist.read_text()
    ports, body = common.subcircuit(text, cell)
    keeper = keeper_gate(run, body)
    clock = logic.clock.lower()
    start, stop = START_NS, START_NS + RAMP_NS + SETTLE_NS
    lines = [f"* eval of {cell} at {run.corner}", f".include {run.header}",
             f"vdd vdd 0 {vdd:g}",
             f"v{clock} {clock} 0 pwl(0 0 {CLOCK_NS:g}n 0 {CLOCK_NS + EDGE_NS:g}n {vdd:g})"]
    ramps = sorted({case.pin for case in cases(logic, output)})
    for pin in ramps:
        lines.append(f"vramp_{pin.lower()} ramp_{pin.lower()} 0 "
                     f"pwl(0 0 {start:g}n 0 {start + RAMP_NS:g}n {vdd:g})")
    measures, keys = [], []
    for case in cases(logic, output):
        keys.append(case.key)
        signals = {pin: ("vdd" if case.side[pin] else "0") for pin in logic.data
                   if pin != case.pin}
        signals[logic.clock] = clock
        signals[case.pin] = f"ramp_{case.pin.lower()}"
        # Flattened copies of the cell in one transient: as drawn, and keeper off.
        for copy in copies(keeper is not None):
            prefix = f"{case.key}_{copy}_"
            nets = dict(signals, **{output: f"{prefix}{output.lower()}"})
            lines += common.flatten(text, cell, common.supply_nets(ports, nets), prefix)
            lines.append(f"cload_{case.key}_{copy} {prefix}{output.lower()} 0 "
                         f"{common.STANDARD_LOAD_PF:g}p")
            measures.append(f"meas tran {case.key}_{copy} trig v(ramp_{case.pin.lower()}) "
                            f"val={vdd / 2:.6g} rise=1 targ v({prefix}{output.lower()}) "
                            f"val={threshold * vdd:.6g} rise=1")
            measures.append(f"meas tran {case.key}_{copy}_quiet_v max "
                            f"v({prefix}{output.lower()}) from={CLOCK_NS:g}n to={start:g}n")
        # Hold the keeper off: a source on its gate overrides the feedback inverter.
        if keeper is not None:
            lines.append(f"vhold_{case.key} {case.key}_off_{keeper} 0 {vdd:g}")
    lines += [".control", f"tran 1p {stop:g}n 0 {MAX_STEP_PS:g}p"] + measures
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n", keys, keeper is not None


def bench(run: common.Setting, threshold: float = THRESHOLD) -> dict[str, float]:
    if not 0 < threshold < 1:
        raise common.BenchError(f"threshold {threshold} is not a share of VDD")
    text, keys, keeper = deck(run, threshold)
    if not keeper:
        print(f"eval: {run.cell} has no keeper gate, so no keeper-off reference runs and "
              "penalty_pct is not printed", file=sys.stderr)
    output = common.run(run.folder, "eval", text)
    return figures(common.measures(output, names(keys, keeper)), keys, run.vdd, keeper)


if __name__ == "__main__":
    sys.exit(common.main(bench))
