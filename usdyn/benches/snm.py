# ==============================================================================
#  snm.py  ·  static noise margin of a domino cell
# ==============================================================================

from __future__ import annotations

import sys

from usdyn.benches import common, margin

STEP_V = 0.001


def tie_offs(logic, output: str, swept: str, vdd: float) -> dict[str, float]:
    """Levels of every input. The swept one starts low and CLK is high. The other
    data inputs take the side state with the fewest inputs high among those under
    which the swept one controls the output, so inputs in series with it sit high
    and those in parallel low."""
    sides = logic.sensitising(output, swept)
    if not sides:
        raise common.BenchError(f"{logic.name}: {swept} never controls {output}")
    side = min(sides, key=lambda state: sum(state.values()))
    return {pin: 0.0 if pin == swept else vdd * side[pin] for pin in logic.inputs}


def bench(run: common.Setting) -> dict[str, float]:
    cell, logic, vdd = run.cell, run.logic, run.vdd
    output = next(iter(logic.outputs))
    # Sweep the data input on the transistor nearest the rail, with CLK high and
    # the other inputs tied so that the swept one controls Y.
    swept = run.description.get("nearest_rail")
    if swept not in logic.data:
        raise common.BenchError(f"{cell}: cell.toml nearest_rail '{swept}' is no data input")
    levels = tie_offs(logic, output, swept, vdd)
    text = run.netlist.read_text()
    ports, _ = common.subcircuit(text, cell)
    signals = {pin: pin.lower() for pin in logic.inputs}
    signals[output] = "y"
    lines = [f"* snm of {cell} at {run.corner}", f".include {run.header}",
             f"vdd vdd 0 {vdd:g}"]
    lines += common.flatten(text, cell, common.supply_nets(ports, signals), "")
    for pin in logic.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {levels[pin]:g}")
    dynamic = run.description.get("dynamic_node", "X").lower()
    # The dynamic node starts high, as the precharge leaves it, and a keeper on.
    nodeset = f".nodeset v({dynamic})={vdd:g} v(y)=0"
    keeper = run.description.get("keeper_gate")
    if keeper is not None:
        nodeset += f" v({str(keeper).lower()})=0"
    lines += [nodeset,
              ".control",
              f"dc v{swept.lower()} {margin.sweep_start(vdd):g} {vdd:g} {STEP_V:g}",
              f"let gain_x = deriv(v({dynamic}))",
              "let gain_y = deriv(v(y))",
              "meas dc x_unity when gain_x=-1 cross=1",
              "meas dc y_unity when gain_y=1 cross=1",
              f"wrdata sweep.txt v({dynamic}) v(y)",
              "quit 0", ".endc", ".end"]
    found = common.measures(common.run(run.folder, "snm", "\n".join(lines) + "\n"),
                            ["x_unity", "y_unity"])
    try:
        least = margin.smaller_margin_pct(found["x_unity"], found["y_unity"], vdd)
        check = margin.check_mv(run.folder / "sweep.txt", found["x_unity"], found["y_unity"])
    except margin.SweepError as error:
        raise common.BenchError(str(error)) from None
    return {"margin_pct": least, "check_mv": check, "x_unity_v": found["x_unity"],
            "y_unity_v": found["y_unity"]}


if __name__ == "__main__":
    sys.exit(common.main(bench))
