# ==============================================================================
#  __init__.py  ·  Verilog models and datasheets
# ==============================================================================

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from usdyn.files import write_atomic


def write_all(texts: dict[Path, str]) -> list[Path]:
    """Write the texts, all made before the first write so that a failure writes none."""
    for path, text in texts.items():
        write_atomic(path, text)
    return list(texts)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------
def command(argv, make, errors: tuple, module: str, description: str, *, cells: str,
            into: str, liberty: str, liberty_help: str, nothing: str) -> int:
    """Parse a view's options, call make(cells, root, into, liberty), print what it wrote."""
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=description)
    parser.add_argument("cells", nargs="+", help=cells)
    parser.add_argument("--root", default=".", help="the project's root (default: the current folder)")
    parser.add_argument("--into", default=None,
                        help=f"the folder under which {into} is written (default: the root)")
    parser.add_argument("--liberty", default=liberty, help=liberty_help)
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        for path in make(args.cells, root, Path(args.into) if args.into is not None else root,
                         args.liberty):
            print(f"wrote {path}")
    except errors as error:
        print(f"{module}: error: {error}; {nothing}", file=sys.stderr)
        return 1
    return 0
