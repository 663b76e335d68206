# ==============================================================================
#  netlist.py  ·  cells that the carry4 block places
# ==============================================================================

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from usdyn.sources import ROOT, SourceError, load_config

NETLIST  = ROOT / "block" / "carry4" / "carry4.v"
PLATFORM = ROOT / "build" / "platform" / "usdyn" / "config.mk"

DECLARATIONS = {"input", "output", "inout", "wire"}
INSTANCE     = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\)$", re.DOTALL)
CONNECTION   = re.compile(r"^\.\w+\s*\(\s*[\w\[\]]*\s*\)$")


class BlockError(Exception):
    """A netlist or platform that cannot be read."""


# ------------------------------------------------------------------------------
#  Structural netlist
# ------------------------------------------------------------------------------
def line_of(text: str, offset: int) -> int:
    return text.count("\n", 0, offset) + 1


def instances(verilog: str) -> dict[str, str]:
    """Instance name to cell name of the one module of a structural netlist."""
    text = re.sub(r"//[^\n]*", lambda m: " " * len(m.group(0)), verilog)
    module = re.search(r"\bmodule\s+\w+\s*\([^)]*\)\s*;", text)
    end = re.search(r"\bendmodule\b", text)
    if module is None or end is None or end.start() < module.end():
        raise BlockError("netlist: no module ... endmodule")
    found = {}
    start = module.end()
    for statement in re.finditer(r"[^;]+;", text[module.end():end.start()]):
        body = statement.group(0)[:-1].strip()
        offset = start + statement.start() + len(statement.group(0)) - len(statement.group(0).lstrip())
        if not body or body.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.match(body)
        ports = [p.strip() for p in match.group(3).split(",")] if match else []
        if match is None or not all(CONNECTION.match(p) for p in ports):
            raise BlockError(f"netlist line {line_of(text, offset)}: not a declaration or an "
                             f"instance with named ports")
        cell, name = match.group(1), match.group(2)
        if name in found:
            raise BlockError(f"netlist line {line_of(text, offset)}: instance {name} twice")
        found[name] = cell
    if not found:
        raise BlockError("netlist: the module has no instance")
    return found


# ------------------------------------------------------------------------------
#  Cells the flow places
# ------------------------------------------------------------------------------
def platform_cells(config_mk: str) -> set[str]:
    """The tap and fill cells that the platform's config.mk names."""
    cells = set()
    for key in ("TAP_CELL_NAME", "FILL_CELLS"):
        found = re.search(rf"^export\s+{key}\s*\??=\s*(.*)$", config_mk, re.MULTILINE)
        if found is None or not found.group(1).split():
            raise BlockError(f"platform config.mk: no {key}")
        cells.update(found.group(1).split())
    return cells


def unplaced(cells: list[str], verilog: str, config_mk: str) -> list[str]:
    """Cells of the library that neither the netlist nor the platform places."""
    placed = set(instances(verilog).values()) | platform_cells(config_mk)
    return [cell for cell in cells if cell not in placed]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m usdyn.block.netlist")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--platform", type=Path, default=PLATFORM)
    arguments = parser.parse_args(argv)
    try:
        missing = unplaced(list(load_config().cells), arguments.netlist.read_text(),
                           arguments.platform.read_text())
    except (BlockError, SourceError, OSError) as error:
        print(f"usdyn.block.netlist: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"usdyn.block.netlist: the block places no {', '.join(missing)}", file=sys.stderr)
        return 1
    print("usdyn.block.netlist: the block places every cell of the library")
    return 0


if __name__ == "__main__":
    sys.exit(main())
