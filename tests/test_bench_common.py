# ==============================================================================
#  test_bench_common.py  ·  shared bench plumbing
# ==============================================================================

from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from usdyn import spice
from usdyn.benches import common

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_error_line_fails_though_ngspice_exits_0(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASES / "bench_ngspice_error", tools / "ngspice")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(common.BenchError, match="ngspice says 'Error: no such vector pa0'"):
        common.run(tmp_path, "probe", "* deck\n")


def test_flatten_prefixes_inner_nets_only():
    text = (".subckt cell A Y VGND\n"
            "X0 Y x VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "Cw0 x A 1e-16\n"
            ".ends\n")
    lines = common.flatten(text, "cell", {"A": "a", "Y": "out", "VGND": "0"}, "copy_")
    assert lines == ["Xcopy_0 out copy_x 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                     "Ccopy_w0 copy_x a 1e-16"]


def test_flatten_needs_every_port():
    text = ".subckt cell A Y\nCw0 A Y 1e-16\n.ends\n"
    with pytest.raises(common.BenchError, match="no net given for ports Y"):
        common.flatten(text, "cell", {"A": "a"}, "")


def test_missing_subcircuit_fails():
    with pytest.raises(common.BenchError, match="no subcircuit cell"):
        common.subcircuit(".subckt other A\n.ends\n", "cell")


# ------------------------------------------------------------------------------
#  Printed values
# ------------------------------------------------------------------------------
def test_printed_values_read_each_name_once():
    text = "Circuit: probe\nnfet_a = 1.5e-03\npfet_a = 6.2e-04\n"
    assert spice.printed_values(text, ("nfet_a", "pfet_a"), "probe") == {"nfet_a": 1.5e-3,
                                                                        "pfet_a": 6.2e-4}


@pytest.mark.parametrize("text, message", [
    ("a = 1\na = 2\n",   "a is given twice"),
    ("a = wide\n",       "a = 'wide' is not a number"),
    ("a = inf\n",        "a = inf is not finite"),
    ("b = 1\n",          "unknown measure b"),
    ("",                 "no value for a"),
])
def test_printed_values_that_fail(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.printed_values(text, ("a",), "probe")


def test_printed_values_may_pass_over_other_names():
    assert spice.printed_values("b = 1\na = 2\n", ("a",), "probe", others_allowed=True) == {"a": 2.0}
