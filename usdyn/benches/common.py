# ==============================================================================
#  common.py  ·  what every keeper bench shares
# ==============================================================================

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from usdyn import spice
from usdyn.indices import LOADS_PF, SLEWS_NS
from usdyn.liberty.logic import CellLogic, LogicError, cell_logic
from usdyn.sources import Cell, SourceError, load_cell

# The standard slew and load are the third points of the Liberty indices, 0.12
# ns and 0.012 pF; the light load is the first point of the load index.
STANDARD_SLEW_NS = SLEWS_NS[2]
STANDARD_LOAD_PF = LOADS_PF[2]
LIGHT_LOAD_PF    = LOADS_PF[0]

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class BenchError(Exception):
    """A bench that cannot be set up, run or read."""


# ------------------------------------------------------------------------------
#  Environment
# ------------------------------------------------------------------------------
@dataclass
class Setting:
    cell: str
    corner: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path
    logic: CellLogic
    description: Cell


def setting(cell: str, environment: dict | None = None) -> Setting:
    """The run that the sign-off asks for, from its SIGNOFF_* variables."""
    environment = dict(os.environ if environment is None else environment)
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                               "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
               if not environment.get(key)]
    if missing:
        raise BenchError(f"{cell}: {', '.join(missing)} not set; the sign-off runs this bench")
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{cell}: no file {path}")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"{cell}: SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    try:
        description = load_cell(cell)
        logic = cell_logic(description.table)
    except (SourceError, LogicError) as error:
        raise BenchError(str(error)) from None
    if logic is None or logic.clock is None:
        raise BenchError(f"{cell}: not a domino cell")
    folder = Path(environment["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Setting(cell, environment["SIGNOFF_CORNER"], vdd, temp, folder, header, netlist,
                   logic, description)


# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------
def subcircuit(text: str, cell: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of a cell's subcircuit, continuation lines joined."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    ports, body, inside = None, [], False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return ports, body


def flatten(text: str, cell: str, nets: dict[str, str], prefix: str) -> list[str]:
    """The cell's devices at the top level: ports on the given nets, inner nets prefixed.

    Inner nets such as the dynamic node x then stand as PREFIXx, where a source
    can force them, which no subcircuit instance allows.
    """
    ports, body = subcircuit(text, cell)
    absent = [port for port in ports if port not in nets]
    if absent:
        raise BenchError(f"{cell}: no net given for ports {', '.join(absent)}")

    def net(name: str) -> str:
        if name in nets:
            return nets[name]
        if name == "0":
            return "0"
        return prefix + name

    lines = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            parameters = next((k for k, word in enumerate(words) if "=" in word), len(words))
            nodes, model = words[1:parameters - 1], words[parameters - 1]
            lines.append(" ".join([words[0][0] + prefix + words[0][1:]] + [net(n) for n in nodes]
                                  + [model] + words[parameters:]))
        elif kind in "crl":
            lines.append(" ".join([words[0][0] + prefix + words[0][1:], net(words[1]),
                                   net(words[2])] + words[3:]))
        elif kind == "m":
            lines.append(" ".join([words[0][0] + prefix + words[0][1:]]
                                  + [net(n) for n in words[1:5]] + words[5:]))
        else:
            raise BenchError(f"{cell}: netlist line '{line}' is of a kind this bench cannot place")
    return lines


def supply_nets(ports: list[str], signals: dict[str, str]) -> dict[str, str]:
    nets = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    nets.update(signals)
    return {port: nets[port] for port in ports if port in nets}


# ------------------------------------------------------------------------------
#  Running
# ------------------------------------------------------------------------------
def run(folder: Path, name: str, deck: str) -> str:
    """Run one ngspice process on a deck; its log is NAME.log in the folder."""
    (folder / f"{name}.sp").write_text(deck)
    try:
        return spice.run(folder, f"{name}.sp", name)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def measures(text: str, names: list[str]) -> dict[str, float]:
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"measures missing or garbled: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def report(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(cell_bench, argv: list[str] | None = None) -> int:
    """Run a bench for the cell named on the command line; exit 1 on any failure."""
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m usdyn.benches.NAME CELL", file=sys.stderr)
        return 2
    try:
        report(cell_bench(setting(arguments[0])))
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0
