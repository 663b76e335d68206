# ==============================================================================
#  provenance.py  ·  the commit, date and simulator of a run
# ==============================================================================

from __future__ import annotations

import datetime
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class ProvenanceError(Exception):
    """A run whose commit or simulator cannot be named."""


@dataclass(frozen=True)
class Provenance:
    commit:  str
    changed: bool
    date:    str
    ngspice: str

    def tree(self) -> str:
        return tree_text(self.changed)


def tree_text(changed: bool) -> str:
    """The state of the work tree, as a run's provenance states it."""
    return ("with uncommitted changes in tracked files" if changed
            else "with no uncommitted change in tracked files")


def command(arguments: list[str], folder: Path) -> str:
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ProvenanceError(f"{arguments[0]} is not installed") from None
    if result.returncode != 0:
        raise ProvenanceError(f"{' '.join(arguments)} failed in {folder}: "
                              f"{(result.stderr or result.stdout).strip()}")
    return result.stdout


def commit(root: Path, leaving_out: tuple[str, ...] = ()) -> tuple[str, bool]:
    """HEAD, and whether a tracked file other than those left out has changed."""
    head = command(["git", "rev-parse", "HEAD"], root).strip()
    if not re.fullmatch(r"[0-9a-f]{40}|[0-9a-f]{64}", head):
        raise ProvenanceError(f"git rev-parse HEAD printed {head!r}, not a commit")
    status = command(["git", "status", "--porcelain", "--untracked-files=no"], root)
    changed = False
    for line in status.splitlines():
        if len(line) < 4 or line[2] != " ":
            raise ProvenanceError(f"git status printed {line!r}, not a status line")
        path = line[3:].split(" -> ")[-1].strip('"')
        if not any(path.startswith(prefix) for prefix in leaving_out):
            changed = True
    return head, changed


def ngspice_version(executable: str = "ngspice") -> str:
    found = re.search(r"\b(ngspice-\d+)\b", command([executable, "-v"], Path.cwd()))
    if found is None:
        raise ProvenanceError(f"{executable} -v names no ngspice version")
    return found.group(1)


def now() -> str:
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def of_run(root: Path, leaving_out: tuple[str, ...] = ()) -> Provenance:
    head, changed = commit(root, leaving_out)
    return Provenance(head, changed, now(), ngspice_version())
