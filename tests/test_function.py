# ==============================================================================
#  test_function.py  ·  each domino cell's truth table against its Verilog
# ==============================================================================
# Every data vector gets its own copy of the schematic in one ngspice run at
# tt: precharge with the data low, CLK rises, the vector's inputs rise, and Y
# then must equal the Verilog model's assign; it must be low in precharge.

from __future__ import annotations

import itertools
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from usdyn.benches import common
from usdyn.logic import Expression

ROOT   = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
VDD    = 1.8
DOMINO = sorted(path.parent.name for path in (ROOT / "cells").glob("*/cell.toml")
                if "precharge" in tomllib.loads(path.read_text())["cell"])


def verilog_function(cell: str) -> tuple[str, Expression]:
    text = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    match = re.search(r"assign\s+(\w+)\s*=\s*([^;]+);", text)
    assert match, f"{cell}.v has no assign"
    return match.group(1), Expression(match.group(2).replace("~", "!"))


@pytest.mark.parametrize("cell", DOMINO)
def test_truth_table_of_the_schematic(cell, tmp_path):
    description = tomllib.loads((ROOT / "cells" / cell / "cell.toml").read_text())["cell"]
    clock = description["precharge"].lstrip("!")
    ports = description["ports"]
    data = [port for port in ports if port not in common.SUPPLY_PORTS and port != clock
            and port != "Y"]
    output, function = verilog_function(cell)
    text = (ROOT / "cells" / cell / f"{cell}.spice").read_text()
    vectors = list(itertools.product((0, 1), repeat=len(data)))
    lines = ["* truth table", f".lib {MODELS} tt", ".temp 25", f"vdd vdd 0 {VDD}",
             f"vclk clk 0 pwl(0 0 1n 0 1.05n {VDD})"]
    for index, vector in enumerate(vectors):
        nets = {clock: "clk", output: f"y{index}"}
        for pin, bit in zip(data, vector):
            nets[pin] = f"d{index}_{pin.lower()}"
            rise = f"pwl(0 0 2n 0 2.1n {VDD})" if bit else "0"
            lines.append(f"v{index}_{pin.lower()} d{index}_{pin.lower()} 0 {rise}")
        ports_used, _ = common.subcircuit(text, cell)
        lines += common.flatten(text, cell, common.supply_nets(ports_used, nets), f"c{index}_")
    lines += [".control", "tran 5p 5n"]
    for index in range(len(vectors)):
        lines += [f"meas tran pre{index} find v(y{index}) at=0.9n",
                  f"meas tran end{index} find v(y{index}) at=4.9n"]
    lines += ["quit 0", ".endc", ".end"]
    (tmp_path / "table.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(common.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "table.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-1500:]
    names = [f"pre{index}" for index in range(len(vectors))] + \
            [f"end{index}" for index in range(len(vectors))]
    found = common.measures(result.stdout, names)
    for index, vector in enumerate(vectors):
        state = dict(zip(data, vector), **{clock: 1})
        expected = function.value(state)
        assert found[f"pre{index}"] < 0.1 * VDD, f"{cell} {state}: Y high in precharge"
        level = found[f"end{index}"]
        assert (level > 0.9 * VDD) if expected else (level < 0.1 * VDD), \
            f"{cell} {state}: Y at {level:.3f} V, Verilog says {expected}"
