# ==============================================================================
#  spice.py  ·  one ngspice process on a deck, failing loudly
# ==============================================================================

from __future__ import annotations

import os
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
