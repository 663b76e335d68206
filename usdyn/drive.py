# ==============================================================================
#  drive.py  ·  nfet and pfet drive per um, precharge width
# ==============================================================================
# Size the precharge pfet to half the pull-down strength of the three-high
# evaluate stack (architecture, section 3).

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from usdyn import spice

ROOT = Path(__file__).resolve().parent.parent

VDD    = 1.8     # V, |Vgs| = |Vds|
W_UM   = 1.0
L_UM   = 0.15
TEMP_C = 25
CORNER = "tt"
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
def model_library() -> Path:
    kit_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(kit_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def deck(library: Path) -> str:
    return f"""* usdyn/drive.py: saturation drive per um, {CORNER} {TEMP_C} C, |Vgs| = |Vds| = {VDD} V
.lib {library} {CORNER}
.temp {TEMP_C}
* nfet: drain and gate at VDD, source and body at 0
vdn dn 0 {VDD}
vgn gn 0 {VDD}
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={W_UM} l={L_UM}
* pfet: source and body at VDD, drain and gate at 0
vsp sp 0 {VDD}
vdp dp 0 0
vgp gp 0 0
xp dp gp sp sp sky130_fd_pr__pfet_01v8 w={W_UM} l={L_UM}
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
RESULT_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_results(text: str, source: str = RESULTS) -> Drive:
    """Drive in uA per um from ngspice's `print nfet_a pfet_a` output."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if not match or match.group(1) not in KEYS:
            continue
        key, raw = match.groups()
        if key in found:
            raise DriveError(f"{source}: {key} is given twice")
        try:
            value = float(raw)
        except ValueError:
            raise DriveError(f"{source}: {key} = {raw!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise DriveError(f"{source}: {key} = {raw} is not a positive current")
        found[key] = value
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise DriveError(f"{source}: no value for {', '.join(missing)}")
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


def read_w_in(path: Path) -> tuple[str, float]:
    """The cell's name and [cell] w_in_um."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DriveError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DriveError(f"{path}: not valid TOML: {error}") from None
    cell = data.get("cell")
    if not isinstance(cell, dict):
        raise DriveError(f"{path}: missing table [cell]")
    w_in = cell.get("w_in_um")
    if w_in is None:
        raise DriveError(f"{path}: missing key [cell].w_in_um")
    if isinstance(w_in, bool) or not isinstance(w_in, (int, float)) or w_in <= 0:
        raise DriveError(f"{path}: [cell].w_in_um must be a positive number, not {w_in!r}")
    name = cell.get("name") if isinstance(cell.get("name"), str) else path.parent.name
    return name, float(w_in)


# ------------------------------------------------------------------------------
#  ngspice run
# ------------------------------------------------------------------------------
def measure(run_folder: Path, ngspice: str = "ngspice", library: Path | None = None) -> Drive:
    library = library or model_library()
    if not library.exists():
        raise DriveError(f"{library}: model library not found (set PDK_ROOT)")
    run_folder.mkdir(parents=True, exist_ok=True)
    for stale in (RESULTS, LOG):
        (run_folder / stale).unlink(missing_ok=True)
    (run_folder / DECK).write_text(deck(library))
    try:
        spice.run(run_folder, DECK, "drive", ngspice)
    except spice.SpiceError as error:
        raise DriveError(str(error)) from None
    return read_results(run_folder / RESULTS)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usdyn.drive", description=DESCRIPTION)
    parser.add_argument("cell_toml", type=Path, help="cells/CELL/cell.toml, for [cell] w_in_um")
    parser.add_argument("--run-dir", type=Path, help="run folder (default build/drive/CELL)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        name, w_in = read_w_in(args.cell_toml)
        run_folder = args.run_dir or ROOT / "build" / "drive" / name
        measured = measure(run_folder, args.ngspice)
    except DriveError as error:
        print(f"usdyn.drive: error: {error}", file=sys.stderr)
        return 1
    precharge_w = precharge_width(w_in, measured.nfet_ua_per_um, measured.pfet_ua_per_um)
    print(f"w_in_um = {w_in:g}")
    print(f"nfet_ua_per_um = {measured.nfet_ua_per_um:.1f}")
    print(f"pfet_ua_per_um = {measured.pfet_ua_per_um:.1f}")
    print(f"precharge_w_um = {precharge_w:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
