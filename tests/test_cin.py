# ==============================================================================
#  test_cin.py  ·  NTP cin figures against a driver timed by OpenSTA
# ==============================================================================
# The cin bench reads an NTP pin's capacitance with the characteriser's own
# routine, so the Liberty agrees with it by construction. A kit inv_2 into the
# pin in ngspice, timed by OpenSTA on the Liberty's figure, is the second
# computation. A copy of the bench patched to read the held state must then
# fail the same comparison.

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import test_capacitance as capacitance

ROOT      = Path(__file__).resolve().parent.parent
PATCH     = ROOT / "tests" / "cases" / "ntp" / "cin_held_state.patch"
EXTRACTED = ROOT / "build" / "extracted"
MODELS    = capacitance.MODELS
VDD       = capacitance.VDD
# B's level that lets A evaluate: high for the AND, low for the OR.
SIDES     = {"dnand2_ntp_4": VDD, "dnor2_ntp_4": 0.0}
# The bench's figure and the Liberty's come from one routine on one netlist.
SAME      = 0.005


# ------------------------------------------------------------------------------
#  cin bench runs, as drawn and patched
# ------------------------------------------------------------------------------
def bench_root(folder: Path, patched: bool) -> Path:
    """A copy of the sources, with the test bug applied where asked."""
    root = folder / ("patched" if patched else "plain")
    for part in ("usdyn", "cells", "tech", "signoff"):
        shutil.copytree(ROOT / part, root / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    (root / "build").mkdir()
    (root / "build" / "extracted").symlink_to(EXTRACTED)
    if patched:
        assert shutil.which("patch"), "patch is not on PATH"
        result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=root,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{PATCH.name} does not apply: {result.stdout}"
    return root


def run_cin(folder: Path, cell: str, patched: bool) -> dict[str, float]:
    """The bench at tt 25 C in a copy of the sources; its printed figures."""
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract"
    root = bench_root(folder, patched)
    header = folder / f"header_{patched}.sp"
    header.write_text(f"* tt\n.lib {MODELS} tt\n.temp 25\n.param vdd={VDD}\n")
    variables = {**os.environ, "SIGNOFF_DIR": str(folder / f"run_{patched}"),
                 "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                 "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "25",
                 "SIGNOFF_CORNER": "tt_025C_1v80", "PYTHONPATH": str(root)}
    result = subprocess.run([sys.executable, "-m", "usdyn.benches.cin", cell], cwd=root,
                            env=variables, capture_output=True, text=True)
    assert result.returncode == 0, f"cin bench of {cell}: {result.stderr}"
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert "a_ff" in found, f"cin bench of {cell} printed no a_ff:\n{result.stdout}"
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module", params=sorted(SIDES))
def measured(request, tmp_path_factory) -> dict:
    cell = request.param
    folder = tmp_path_factory.mktemp(cell)
    plain, patched = run_cin(folder, cell, False), run_cin(folder, cell, True)
    held = folder / "held.lib"
    held.write_text(capacitance.swapped(capacitance.LIBERTY.read_text(),
                                        patched["a_ff"] * 1e-3, cell))
    sta = {"evaluating": capacitance.timed(folder, capacitance.LIBERTY, cell),
           "held": capacitance.timed(folder, held, cell)}
    return {"cell": cell, "plain": plain, "patched": patched, "sta": sta,
            "simulated": capacitance.simulate(folder, cell, SIDES[cell])}


def tolerance(sta: dict, measure: str) -> float:
    return capacitance.SHARE * abs(sta["evaluating"][measure] - sta["held"][measure])


# ------------------------------------------------------------------------------
#  Tests
# ------------------------------------------------------------------------------
def test_bench_figure_is_the_liberty_figure(measured):
    liberty_ff = capacitance.liberty_rise_capacitance(measured["cell"]) * 1e3
    assert measured["plain"]["a_ff"] == pytest.approx(liberty_ff, rel=SAME)


def test_patched_bench_reads_the_held_state(measured):
    plain, patched = measured["plain"], measured["patched"]
    assert patched["a_ff"] == pytest.approx(plain["a_held_ff"], rel=1e-6)
    assert patched["a_ff"] < 0.75 * plain["a_ff"]


@pytest.mark.parametrize("measure", capacitance.MEASURES)
def test_driver_into_pin_agrees_with_sta(measured, measure):
    simulated_ps = measured["simulated"][f"a_{measure}"]
    sta_ps = measured["sta"]["evaluating"][measure]
    limit = tolerance(measured["sta"], measure)
    assert abs(simulated_ps - sta_ps) <= limit, (
        f"{measure} of {capacitance.DRIVER} into {measured['cell']} A: ngspice "
        f"{simulated_ps:.2f} ps, OpenSTA {sta_ps:.2f} ps on the Liberty's figure, "
        f"{limit:.2f} ps allowed")


@pytest.mark.parametrize("measure", capacitance.MEASURES)
def test_held_state_bench_fails_the_comparison(measured, measure):
    simulated_ps = measured["simulated"][f"a_{measure}"]
    sta_ps = measured["sta"]["held"][measure]
    limit = tolerance(measured["sta"], measure)
    assert abs(simulated_ps - sta_ps) > limit, (
        f"{measure} of {capacitance.DRIVER}: OpenSTA on the patched bench's held figure "
        f"gives {sta_ps:.2f} ps, within {limit:.2f} ps of ngspice's {simulated_ps:.2f} ps")


# A listed miss for the delay, as for dnand2_kp_4 in tests/test_capacitance.py. In
# the tt run of this file the driver took 82.7 ps into dnand2_ntp_4's A and 90.4 ps
# into a plain capacitor of the Liberty's 5.90 fF, 4.0 ps allowed, since X draws
# its Miller charge mostly after the driver's 50% point.
@pytest.mark.parametrize("measure", [
    pytest.param("delay", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the delay into an evaluating NTP pin is that of a smaller load than "
        "the Liberty's, see Listed misses, section 2 (Failing test cases)"))),
    "transition"])
def test_pin_acts_as_its_liberty_capacitance(measured, measure):
    """ngspice alone: the driver into the pin against the driver into a plain capacitor."""
    pin_ps = measured["simulated"][f"a_{measure}"]
    plain_ps = measured["simulated"][f"plain_{measure}"]
    limit = tolerance(measured["sta"], measure)
    assert abs(pin_ps - plain_ps) <= limit, (
        f"{measure} of {capacitance.DRIVER}: {pin_ps:.2f} ps into {measured['cell']} A, "
        f"{plain_ps:.2f} ps into its Liberty capacitance, {limit:.2f} ps allowed")
