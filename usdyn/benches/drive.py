# ==============================================================================
#  drive.py  ·  nfet and pfet drive per um, precharge width
# ==============================================================================

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from usdyn import sources, spice
from usdyn.sources import ROOT, Cell, SourceError

VDD    = 1.8     # V, |Vgs| = |Vds|
W_UM   = 1.0     # um, at the template's least length
TEMP_C = 25
CORNER = "tt"
# Size the precharge pfet to half the pull-down strength of the three-high
# evaluate stack (usdyn design, section 3).
STACK  = 3       # footer and two data nfets
SHARE  = 0.5     # precharge strength as a share of the stack's

DECK    = "drive.sp"
LOG     = "drive.log"
RESULTS = "results.txt"
KEYS    = ("nfet_a", "pfet_a")

DESCRIPTION = "Saturation drive per um of nfet_01v8 and pfet_01v8, and the precharge width it gives."


class DriveError(Exception):
    """The measurement could not be made or read."""


@dataclass(frozen=True)
class Drive:
    nfet_ua_per_um: float
    pfet_ua_per_um: float


# ------------------------------------------------------------------------------
#  ngspice deck
# ------------------------------------------------------------------------------
def deck(library: Path, l_um: float) -> str:
    return f"""* usdyn/benches/drive.py: saturation drive per um, {CORNER} {TEMP_C} C, |Vgs| = |Vds| = {VDD} V
.lib {library} {CORNER}
.temp {TEMP_C}
* nfet: drain and gate at VDD, source and body at 0
vdn dn 0 {VDD}
vgn gn 0 {VDD}
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={W_UM} l={l_um}
* pfet: source and body at VDD, drain and gate at 0
vsp sp 0 {VDD}
vdp dp 0 0
vgp gp 0 0
xp dp gp sp sp sky130_fd_pr__pfet_01v8 w={W_UM} l={l_um}
.control
op
set numdgt=9
let nfet_a = -i(vdn)
let pfet_a = i(vdp)
print nfet_a pfet_a > {RESULTS}
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
#  Results and sizing
# ------------------------------------------------------------------------------
def parse_results(text: str, source: str = RESULTS) -> Drive:
    """Drive in uA per um from ngspice's `print nfet_a pfet_a` output."""
    try:
        found = spice.printed_values(text, KEYS, source, others_allowed=True)
    except spice.SpiceError as error:
        raise DriveError(str(error)) from None
    for key, value in found.items():
        if value <= 0:
            raise DriveError(f"{source}: {key} = {value:g} is not a positive current")
    return Drive(
        nfet_ua_per_um=found["nfet_a"] * 1e6 / W_UM,
        pfet_ua_per_um=found["pfet_a"] * 1e6 / W_UM,
    )


def read_results(path: Path) -> Drive:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DriveError(f"{path}: ngspice wrote no results") from None
    return parse_results(text, str(path))


def precharge_width(w_in_um: float, nfet_ua_per_um: float, pfet_ua_per_um: float) -> float:
    """Width of pfet carrying SHARE of the STACK-high stack's current."""
    return SHARE * (w_in_um * nfet_ua_per_um / STACK) / pfet_ua_per_um


def w_in(cell: Cell) -> float:
    """The cell's [cell] w_in_um."""
    found = cell.get("w_in_um")
    if found is None:
        raise DriveError(f"{cell.source}: missing key [cell].w_in_um")
    if isinstance(found, bool) or not isinstance(found, (int, float)) or found <= 0:
        raise DriveError(f"{cell.source}: [cell].w_in_um must be a positive number, not {found!r}")
    return float(found)


# ------------------------------------------------------------------------------
#  ngspice run
# ------------------------------------------------------------------------------
def measure(run_folder: Path, ngspice: str = "ngspice", library: Path | None = None) -> Drive:
    try:
        library = library or sources.load_kit().models
        l_um = sources.load_template().devices.min_l_um
    except SourceError as error:
        raise DriveError(str(error)) from None
    if not library.exists():
        raise DriveError(f"{library}: model library not found (set PDK_ROOT)")
    run_folder.mkdir(parents=True, exist_ok=True)
    for stale in (RESULTS, LOG):
        (run_folder / stale).unlink(missing_ok=True)
    (run_folder / DECK).write_text(deck(library, l_um))
    try:
        spice.run(run_folder, DECK, "drive", ngspice)
    except spice.SpiceError as error:
        raise DriveError(str(error)) from None
    return read_results(run_folder / RESULTS)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usdyn.benches.drive", description=DESCRIPTION)
    parser.add_argument("cell_toml", type=Path, help="cells/CELL/cell.toml, for [cell] w_in_um")
    parser.add_argument("--run-dir", type=Path, help="run folder (default build/drive/CELL)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        cell = sources.cell_of(sources.read_toml(args.cell_toml, "cell description"),
                               str(args.cell_toml))
        width = w_in(cell)
        run_folder = args.run_dir or ROOT / "build" / "drive" / cell.name
        measured = measure(run_folder, args.ngspice)
    except (DriveError, SourceError) as error:
        print(f"usdyn.benches.drive: error: {error}", file=sys.stderr)
        return 1
    precharge_w = precharge_width(width, measured.nfet_ua_per_um, measured.pfet_ua_per_um)
    print(f"w_in_um = {width:g}")
    print(f"nfet_ua_per_um = {measured.nfet_ua_per_um:.1f}")
    print(f"pfet_ua_per_um = {measured.pfet_ua_per_um:.1f}")
    print(f"precharge_w_um = {precharge_w:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
