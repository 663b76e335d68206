# ==============================================================================
#  test_provenance.py  ·  naming the commit and simulator of a run
# ==============================================================================

from __future__ import annotations

import os
import stat
import subprocess
from pathlib import Path

import pytest

from usdyn import provenance
from usdyn.provenance import ProvenanceError


def fake(folder: Path, name: str, body: str) -> None:
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.fixture()
def repository(tmp_path: Path) -> Path:
    folder = tmp_path / "repository"
    folder.mkdir()
    run = lambda *words: subprocess.run(["git", *words], cwd=folder, check=True,   # noqa: E731
                                        capture_output=True)
    run("init", "-q")
    (folder / "lib").mkdir()
    (folder / "lib" / "a.lib").write_text("one\n")
    (folder / "source.py").write_text("one\n")
    run("add", ".")
    run("-c", "user.name=usdyn", "-c", "user.email=usdyn@localhost", "commit", "-q", "-m", "one")
    return folder


def test_clean_tree(repository):
    head, changed = provenance.commit(repository)
    assert len(head) == 40 and not changed


def test_changed_source_is_seen(repository):
    (repository / "source.py").write_text("two\n")
    assert provenance.commit(repository)[1]
    assert provenance.commit(repository, leaving_out=("lib/",))[1]


def test_changed_output_left_out(repository):
    (repository / "lib" / "a.lib").write_text("two\n")
    assert provenance.commit(repository)[1]
    assert not provenance.commit(repository, leaving_out=("lib/",))[1]


def test_untracked_file_is_not_a_change(repository):
    (repository / "new.py").write_text("new\n")
    assert not provenance.commit(repository)[1]


def test_folder_outside_a_repository_fails(tmp_path):
    with pytest.raises(ProvenanceError, match="git rev-parse HEAD failed"):
        provenance.commit(tmp_path)


def test_missing_git_fails(repository, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ProvenanceError, match="git is not installed"):
        provenance.commit(repository)


def test_garbled_head_fails(repository, monkeypatch, tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake(tools, "git", 'echo "not a hash"\n')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ProvenanceError, match="not a commit"):
        provenance.commit(repository)


def test_garbled_status_fails(repository, monkeypatch, tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake(tools, "git", 'if [ "$1" = rev-parse ]; then echo ' + "a" * 40
         + '; else echo "garbled"; fi\n')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ProvenanceError, match="not a status line"):
        provenance.commit(repository)


def test_ngspice_version_read():
    assert provenance.ngspice_version().startswith("ngspice-")


def test_ngspice_without_a_version_fails(monkeypatch, tmp_path):
    fake(tmp_path, "ngspice", 'echo "a simulator"\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ProvenanceError, match="names no ngspice version"):
        provenance.ngspice_version()
