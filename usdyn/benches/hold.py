# ==============================================================================
#  hold.py  ·  dynamic-node droop over the evaluate phase
# ==============================================================================

from __future__ import annotations

import sys

from usdyn.benches import common

PRECHARGE_NS = 1.0
EDGE_NS      = 0.02
EVALUATE_NS  = 10000.0
# Adaptive steps with a 10 ns ceiling: 1,000 steps at least over the phase.
MAX_STEP_NS  = 10.0
# The node must start the phase within this share of VDD, or it never precharged.
PRECHARGED   = 0.95


def droop_pct(vdd: float, lowest_v: float) -> float:
    return (vdd - lowest_v) / vdd * 100.0


def inner_nets(body: list[str]) -> set[str]:
    """Every net named on a device line of the subcircuit body, in lower case as
    ngspice reads them: the schematic names X where Magic's extraction says x."""
    nets: set[str] = set()
    for line in body:
        words = line.split()
        parameters = next((k for k, word in enumerate(words) if "=" in word), len(words))
        kind = words[0][0].lower()
        if kind == "x":
            nets.update(words[1:parameters - 1])
        elif kind == "m":
            nets.update(words[1:5])
        else:
            nets.update(words[1:3])
    return {net.lower() for net in nets}


def dynamic_node(run: common.Setting, body: list[str]) -> str:
    name = run.description.get("dynamic_node", "X").lower()
    if name not in inner_nets(body):
        raise common.BenchError(f"{run.cell}: the netlist has no dynamic node '{name}'")
    return name


def deck(run: common.Setting, leak_ua: float = 0.0) -> str:
    """The hold deck; leak_ua draws a further current out of the dynamic node."""
    cell, logic, vdd = run.cell, run.logic, run.vdd
    output = next(iter(logic.outputs))
    text = run.netlist.read_text()
    ports, body = common.subcircuit(text, cell)
    node = dynamic_node(run, body)
    signals = {pin: f"in_{pin.lower()}" for pin in logic.inputs}
    signals[output] = "out"
    rise = PRECHARGE_NS
    stop = rise + EVALUATE_NS
    lines = [f"* hold of {cell} at {run.corner}", f".include {run.header}",
             f"vdd vdd 0 {vdd:g}"]
    lines += common.flatten(text, cell, common.supply_nets(ports, signals), "")
    lines.append(f"cload out 0 {common.LIGHT_LOAD_PF:g}p")
    for pin in logic.data:
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 0")
    lines.append(f"v{logic.clock.lower()} in_{logic.clock.lower()} 0 "
                 f"pwl(0 0 {rise:g}n 0 {rise + EDGE_NS:g}n {vdd:g})")
    if leak_ua:
        lines.append(f"ileak {node} 0 {leak_ua:g}u")
    lines += [".control",
              f"tran 1n {stop:g}n 0 {MAX_STEP_NS:g}n",
              f"meas tran precharged_v find v({node}) at={rise:g}n",
              f"meas tran lowest_v min v({node}) from={rise:g}n to={stop:g}n",
              f"meas tran end_v find v({node}) at={stop:g}n",
              "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(found: dict[str, float], vdd: float) -> dict[str, float]:
    if found["precharged_v"] < PRECHARGED * vdd:
        raise common.BenchError(f"the dynamic node stands at {found['precharged_v']:.4g} V "
                                f"when CLK rises; it never precharged")
    return {"droop_pct":     droop_pct(vdd, found["lowest_v"]),
            "end_droop_pct": droop_pct(vdd, found["end_v"]),
            "lowest_x_v":    found["lowest_v"]}


def bench(run: common.Setting, leak_ua: float = 0.0) -> dict[str, float]:
    output = common.run(run.folder, "hold", deck(run, leak_ua))
    return figures(common.measures(output, ["precharged_v", "lowest_v", "end_v"]), run.vdd)


if __name__ == "__main__":
    sys.exit(common.main(bench))
