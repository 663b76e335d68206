"""Saturation drive per um of nfet_01v8 and pfet_01v8, and the precharge width it gives.

    python3 -m usdyn.drive cells/CELL/cell.toml [--run-dir DIR]

One ngspice run (one process, one thread) biases a W = 1 um, L = 0.15 um nfet_01v8 and
pfet_01v8 at |Vgs| = |Vds| = 1.8 V, tt, 25 C, models from the kit's combined
sky130.lib.spice, and reads each drain current. The precharge pfet is sized to half the
pull-down strength of the three-high evaluate stack (architecture section 3):

    precharge_w_um = 0.5 * (w_in_um * nfet_ua_per_um / 3) / pfet_ua_per_um

with w_in_um from the cell's [cell] w_in_um. The run folder (default build/drive/CELL/)
holds the deck, ngspice's log and its results file. A missing or garbled result exits
non-zero with a message; no number is ever made up.

Plain python3 (3.11, stdlib).
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.8  # V, |Vgs| = |Vds|
W_UM = 1.0
L_UM = 0.15
TEMP_C = 25
CORNER = "tt"
STACK = 3  # footer and two data nfets
SHARE = 0.5  # precharge strength as a share of the stack's

RESULTS = "results.txt"
KEYS = ("nfet_a", "pfet_a")


class DriveError(Exception):
    """The measurement could not be made or read."""


@dataclass(frozen=True)
class Drive:
    nfet_ua_per_um: float
    pfet_ua_per_um: float


def model_lib() -> Path:
    pdk = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def deck(lib: Path) -> str:
    """The ngspice deck: both devices in one circuit, one .op."""
    return f"""* usdyn/drive.py: saturation drive per um, {CORNER} {TEMP_C} C, |Vgs| = |Vds| = {VDD} V
.lib {lib} {CORNER}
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


# ngspice reads .spiceinit from its working folder: the kit's compatibility mode, and one thread.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

LINE_RE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_results(text: str, source: str = RESULTS) -> Drive:
    """Currents in A per um of width from ngspice's `print nfet_a pfet_a` output."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        m = LINE_RE.match(line)
        if not m or m.group(1) not in KEYS:
            continue
        key, raw = m.groups()
        if key in found:
            raise DriveError(f"{source}: {key} is given twice")
        try:
            value = float(raw)
        except ValueError:
            raise DriveError(f"{source}: {key} = {raw!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise DriveError(f"{source}: {key} = {raw} is not a positive current")
        found[key] = value
    missing = [k for k in KEYS if k not in found]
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
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise DriveError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise DriveError(f"{path}: not valid TOML: {e}") from None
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


def measure(run_dir: Path, ngspice: str = "ngspice", lib: Path | None = None) -> Drive:
    """Run ngspice once in run_dir and read both currents."""
    lib = lib or model_lib()
    if not lib.exists():
        raise DriveError(f"{lib}: model library not found (set PDK_ROOT)")
    exe = shutil.which(ngspice)
    if exe is None:
        raise DriveError(f"{ngspice}: ngspice not found")
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in (RESULTS, "ngspice.log"):
        (run_dir / stale).unlink(missing_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "drive.sp").write_text(deck(lib))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(run_dir / "ngspice.log", "w") as log:
        rc = subprocess.run(
            [exe, "-b", "drive.sp"],
            cwd=run_dir,
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
            env=env,
        ).returncode
    if rc != 0:
        tail = (run_dir / "ngspice.log").read_text(errors="replace").splitlines()[-15:]
        raise DriveError(
            f"ngspice exited with {rc}; see {run_dir / 'ngspice.log'}:\n  " + "\n  ".join(tail)
        )
    return read_results(run_dir / RESULTS)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m usdyn.drive", description=__doc__.split("\n")[0])
    ap.add_argument("cell_toml", type=Path, help="cells/CELL/cell.toml, for [cell] w_in_um")
    ap.add_argument("--run-dir", type=Path, help="run folder (default build/drive/CELL)")
    ap.add_argument("--ngspice", default="ngspice", help="ngspice executable (default: %(default)s)")
    args = ap.parse_args(argv)
    try:
        name, w_in = read_w_in(args.cell_toml)
        run_dir = args.run_dir or ROOT / "build" / "drive" / name
        d = measure(run_dir, args.ngspice)
    except DriveError as e:
        print(f"usdyn.drive: error: {e}", file=sys.stderr)
        return 1
    w_p = precharge_width(w_in, d.nfet_ua_per_um, d.pfet_ua_per_um)
    print(f"w_in_um = {w_in:g}")
    print(f"nfet_ua_per_um = {d.nfet_ua_per_um:.1f}")
    print(f"pfet_ua_per_um = {d.pfet_ua_per_um:.1f}")
    print(f"precharge_w_um = {w_p:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
