# ==============================================================================
#  spice.py  ·  one ngspice process on a deck, failing loudly
# ==============================================================================

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

# The kit's hsa compatibility mode, and one thread for each process.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(Exception):
    """An ngspice run that did not finish cleanly."""


def error_lines(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]


def run(folder: Path, deck_name: str, label: str, ngspice: str = "ngspice") -> str:
    """Run ngspice on FOLDER/DECK_NAME; the log is written beside it as STEM.log."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise SpiceError(f"{label}: {ngspice} is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / (Path(deck_name).stem + ".log")
    result = subprocess.run([executable, "-b", deck_name], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{label}: ngspice exited {result.returncode}; see {log}")
    # Fail on an error line too: ngspice reports a failed alter or let in its
    # control block and still exits 0, which would leave the last waveform in place.
    errors = error_lines(result.stdout + result.stderr)
    if errors:
        raise SpiceError(f"{label}: ngspice says '{errors[0]}'; see {log}")
    return result.stdout


# ------------------------------------------------------------------------------
#  Printed values
# ------------------------------------------------------------------------------
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed_values(text: str, wanted: tuple[str, ...], source: str,
                   others_allowed: bool = False) -> dict[str, float]:
    """Each wanted name = number line of ngspice's print output, once and finite."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        key, raw = match.groups()
        if key not in wanted:
            if others_allowed:
                continue
            raise SpiceError(f"{source}: unknown measure {key}")
        if key in found:
            raise SpiceError(f"{source}: {key} is given twice")
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"{source}: {key} = {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source}: {key} = {raw} is not finite")
        found[key] = value
    missing = [key for key in wanted if key not in found]
    if missing:
        raise SpiceError(f"{source}: no value for {', '.join(missing)}")
    return found
