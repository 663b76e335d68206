# ==============================================================================
#  test_drive.py  ·  drive per um, precharge width, ngspice failures
# ==============================================================================

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "drive"
sys.path.insert(0, str(ROOT))

from usdyn import sources  # noqa: E402
from usdyn.benches import drive  # noqa: E402


def run_drive(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run(
        [sys.executable, "-m", "usdyn.benches.drive", *args],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


# ------------------------------------------------------------------------------
#  Results and sizing
# ------------------------------------------------------------------------------
def test_parse_good_results():
    measured = drive.parse_results((CASES / "good_results.txt").read_text())
    assert measured.nfet_ua_per_um == pytest.approx(476.884, abs=1e-3)
    assert measured.pfet_ua_per_um == pytest.approx(182.959, abs=1e-3)


@pytest.mark.parametrize(
    "case, words",
    [
        ("garbled_results.txt", "nfet_a = '4.76883995e-0#' is not a number"),
        ("nan_results.txt", "nfet_a = nan is not finite"),
        ("no_pfet_results.txt", "no value for pfet_a"),
    ],
)
def test_parse_garbled_results_fails(case, words):
    with pytest.raises(drive.DriveError, match=words.replace("(", r"\(")):
        drive.read_results(CASES / case)


@pytest.mark.parametrize("text", ["", "ngspice-45 done\n", "nfet_a = 1e-4\nnfet_a = 1e-4\npfet_a = 1e-4\n"])
def test_parse_empty_or_doubled_fails(text):
    with pytest.raises(drive.DriveError):
        drive.parse_results(text)


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(drive.DriveError, match="ngspice wrote no results"):
        drive.read_results(tmp_path / "results.txt")


def test_precharge_formula():
    # Stack of three: 3.5 um x 476.9 uA/um / 3 = 556.38 uA; half is 278.19 uA;
    # 278.19 / 183.0 uA/um = 1.520 um.
    assert drive.precharge_width(3.5, 476.9, 183.0) == pytest.approx(1.520, abs=5e-4)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("fake", ["fake_ngspice_garbled", "fake_ngspice_silent"])
def test_cli_fails_on_bad_ngspice_output(tmp_path, fake):
    executable = tmp_path / fake
    shutil.copy(CASES / fake, executable)
    executable.chmod(0o755)
    result = run_drive("cells/dnand2_kp_4/cell.toml", "--run-dir", str(tmp_path / "run"),
                       "--ngspice", str(executable))
    assert result.returncode != 0
    assert "usdyn.benches.drive: error:" in result.stderr
    assert "_ua_per_um" not in result.stdout


def test_cli_fails_on_an_error_line_though_ngspice_exits_0(tmp_path):
    executable = tmp_path / "fake_ngspice_error"
    shutil.copy(CASES / "fake_ngspice_error", executable)
    executable.chmod(0o755)
    result = run_drive("cells/dnand2_kp_4/cell.toml", "--run-dir", str(tmp_path / "run"),
                       "--ngspice", str(executable))
    assert result.returncode == 1
    assert "usdyn.benches.drive: error: drive: ngspice says 'Error: RHS \"-i(vdn)\" invalid'" in result.stderr
    assert "_ua_per_um" not in result.stdout
    assert (tmp_path / "run" / "results.txt").exists()


def test_cli_fails_without_w_in(tmp_path):
    result = run_drive("cells/tap_1/cell.toml", "--run-dir", str(tmp_path / "run"))
    assert result.returncode != 0 and "cells/tap_1/cell.toml: missing key [cell].w_in_um" in result.stderr


def test_cli_fails_on_a_missing_cell_toml(tmp_path):
    result = run_drive("cells/nosuch_1/cell.toml", "--run-dir", str(tmp_path / "run"))
    assert result.returncode == 1 and "cells/nosuch_1/cell.toml: no such cell description" in result.stderr


@pytest.mark.parametrize("w_in", [0, -3.5, "3.5", True])
def test_w_in_must_be_a_positive_number(w_in):
    table = {"cell": {"name": "probe", "function": "Y = A", "ports": ["A", "Y"], "w_in_um": w_in}}
    with pytest.raises(drive.DriveError, match=r"probe.toml: \[cell\].w_in_um must be a positive"):
        drive.w_in(sources.cell_of(table, "probe.toml"))


def test_measured_drive(tmp_path):
    """The real ngspice run, about 7 s: the figures cells/dnand2_kp_4/cell.toml quotes."""
    result = run_drive("cells/dnand2_kp_4/cell.toml", "--run-dir", str(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["nfet_ua_per_um"]) == pytest.approx(476.9, abs=0.2)
    assert float(printed["pfet_ua_per_um"]) == pytest.approx(183.0, abs=0.2)
    assert float(printed["precharge_w_um"]) == pytest.approx(1.52, abs=0.005)
    assert (tmp_path / "run" / "drive.sp").exists()
