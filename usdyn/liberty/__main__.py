# ==============================================================================
#  __main__.py  ·  make liberty: characterise the cells, write the Liberty
# ==============================================================================

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from usdyn import provenance
from usdyn.liberty import writer
from usdyn.liberty.characterise import CharacteriseError, characterise, read_cell
from usdyn.sources import ROOT, SourceError, load_liberty_corners

TIMES = ROOT / "build" / "characterise" / "times.txt"


def chosen_corners(names: list[str] | None) -> list:
    every = load_liberty_corners()
    if not names:
        return every
    known = {corner.name: corner for corner in every}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CharacteriseError(f"unknown corner {', '.join(unknown)}")
    return [known[name] for name in names]


def write_times(cells: list[str], corners: list, results: dict) -> None:
    TIMES.parent.mkdir(parents=True, exist_ok=True)
    with TIMES.open("w") as handle:
        for corner in corners:
            for cell in cells:
                data = results[corner.name][cell]
                if data.get("logic"):
                    handle.write(f"{cell} {corner.name} {data['runs']} runs "
                                 f"{data['seconds']:.1f} s, {data.get('searches', 0)} "
                                 f"searches {data.get('search_seconds', 0.0):.1f} s\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m usdyn.liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", default=None,
                        help="a Liberty corner of the sign-off configuration (default: all)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once")
    parser.add_argument("--into", type=Path, default=ROOT,
                        help="folder under which lib/ is written (default: the root)")
    arguments = parser.parse_args(argv)
    try:
        corners = chosen_corners(arguments.corner)
        for cell in arguments.cells:
            read_cell(cell, ROOT)
        run = provenance.of_run(ROOT)
        results = characterise(arguments.cells, corners, jobs=arguments.jobs)
        command = "python -m usdyn.liberty " + " ".join(arguments.cells)
        for corner in corners:
            path = writer.write(arguments.into, corner, arguments.cells, results[corner.name],
                                command, ROOT, run)
            print(f"wrote {path}")
        write_times(arguments.cells, corners, results)
    except (CharacteriseError, SourceError, writer.LibertyWriteError,
            provenance.ProvenanceError) as error:
        print(f"usdyn.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
