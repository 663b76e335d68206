# ==============================================================================
#  test_compare.py  ·  kit comparison parsing, arithmetic and cross-check
# ==============================================================================

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"

from usdyn import compare  # noqa: E402


def run_compare(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run(
        [sys.executable, "-m", "usdyn.compare", *args],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def good_results() -> dict[str, float]:
    return compare.read_results(CASES / "compare_results_good.txt")


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------
def test_parse_good_results():
    results = good_results()
    assert set(results) == set(compare.KEYS)
    assert results["domino_delay"] == pytest.approx(1.112898e-10, rel=1e-9)
    assert results["static_supply_integral"] == pytest.approx(-1.03298e-13, rel=1e-9)


@pytest.mark.parametrize(
    "case, words",
    [
        ("compare_results_garbled.txt", "domino_delay = '1.11289#0000e-10' is not a number"),
        ("compare_results_missing.txt", "no value for static_a_charge"),
    ],
)
def test_garbled_or_missing_measure_fails(case, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.read_results(CASES / case)


@pytest.mark.parametrize(
    "extra, words",
    [
        ("domino_delay = 1e-10\n", "domino_delay is given twice"),
        ("domino_unknown = 1e-10\n", "unknown measure domino_unknown"),
    ],
)
def test_doubled_or_unknown_measure_fails(extra, words):
    text = (CASES / "compare_results_good.txt").read_text() + extra
    with pytest.raises(compare.CompareError, match=words):
        compare.parse_results(text)


@pytest.mark.parametrize("text", ["", "ngspice-45 done\n", "domino_delay = nan\n"])
def test_empty_or_not_finite_fails(text):
    with pytest.raises(compare.CompareError):
        compare.parse_results(text)


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="ngspice wrote no results"):
        compare.read_results(tmp_path / "results.txt")


def test_failed_measure_lines_found():
    log = "Initial Transient Solution\n meas tran domino_delay trig v(a) val=0.9 rise=1 failed!\n"
    assert compare.failed_measures(log) == ["meas tran domino_delay trig v(a) val=0.9 rise=1 failed!"]
    assert compare.failed_measures("gmin stepping completed\nngspice-45 done\n") == []


# ------------------------------------------------------------------------------
#  Arithmetic
# ------------------------------------------------------------------------------
def test_energy_and_capacitance_of_round_numbers():
    # ngspice integrates -100 fC through the source; 100 fC x 1.8 V = 180 fJ.
    assert compare.supply_energy(-1.0e-13, 1.8) == pytest.approx(1.8e-13, rel=1e-12)
    # 9 fC over a 1.8 V swing is 5 fF.
    assert compare.pin_capacitance(9e-15, 0.0, 1.8, 1.8) == pytest.approx(5e-15, rel=1e-12)
    # 1 nA delivered over 4.6 ns at 1.8 V is 8.28e-18 J.
    assert compare.leakage_energy(-1e-9, 4.6e-9, 1.8) == pytest.approx(8.28e-18, rel=1e-12)


def test_figures_of_the_good_case():
    results = good_results()
    domino = compare.figures(results, "domino", 37.536)
    static = compare.figures(results, "static", 11.2608)
    # 1.337566e-13 C x 1.8 V = 240.762 fJ; 1.03298e-13 C x 1.8 V = 185.936 fJ.
    assert domino.energy_fj == pytest.approx(240.762, abs=1e-3)
    assert static.energy_fj == pytest.approx(185.936, abs=1e-3)
    # 10.367 fC / (1.8 V + 0.58 uV) = 5.7594 fF; 4.8816 fC / 1.8 V = 2.7120 fF.
    assert domino.input_ff == pytest.approx(5.7594, abs=1e-4)
    assert static.input_ff == pytest.approx(2.7120, abs=1e-4)
    assert domino.delay_ps == pytest.approx(111.2898, abs=1e-4)
    assert static.delay_ps == pytest.approx(255.0312, abs=1e-4)
    # 13.189 fC / 1.8 V = 7.3272 fF
    assert compare.clock_capacitance_ff(results) == pytest.approx(7.3272, abs=1e-4)


def test_no_supply_charge_fails():
    with pytest.raises(compare.CompareError, match="delivered no charge"):
        compare.supply_energy(1e-15)


@pytest.mark.parametrize("end_v, passes", [(1.619, False), (1.621, True)])
def test_swing_limit(end_v, passes):
    # The limit is 90% of 1.8 V, 1.62 V.
    if passes:
        assert compare.pin_capacitance(1e-14, 0.0, end_v, 1.8) == pytest.approx(1e-14 / end_v)
    else:
        with pytest.raises(compare.CompareError, match="swung 1.619 V"):
            compare.pin_capacitance(1e-14, 0.0, end_v, 1.8)


def test_pin_without_charge_fails():
    with pytest.raises(compare.CompareError, match="drew no charge"):
        compare.pin_capacitance(0.0, 0.0, 1.8, 1.8)


@pytest.mark.parametrize(
    "state, level, passes",
    [
        ("idle", 0.179, True), ("idle", 0.181, False),
        ("evaluated", 1.621, True), ("evaluated", 1.619, False),
        ("restored", 0.179, True), ("restored", 0.181, False),
    ],
)
def test_output_state_limits(state, level, passes):
    # Low is under 10% of 1.8 V (0.18 V), high over 90% (1.62 V).
    results = dict(good_results(), **{f"domino_output_{state}": level})
    if passes:
        compare.check_states(results, "domino", 1.8)
    else:
        with pytest.raises(compare.CompareError, match=f"domino output is {level} V when {state}"):
            compare.check_states(results, "domino", 1.8)


def test_delay_not_positive_fails():
    results = dict(good_results(), static_delay=-1e-12)
    with pytest.raises(compare.CompareError, match="static_delay .* is not positive"):
        compare.figures(results, "static", 1.0)


# ------------------------------------------------------------------------------
#  Area and netlists
# ------------------------------------------------------------------------------
def test_lef_size_of_each_macro():
    text = (CASES / "compare_size.lef").read_text()
    assert compare.lef_size(text, "cell_good") == (4.14, 2.72)
    assert compare.lef_size(text, "cell_good_longer") == (6.9, 5.44)


@pytest.mark.parametrize(
    "macro, words",
    [
        ("cell_absent", "no MACRO cell_absent"),
        ("cell_nosize", "MACRO cell_nosize has no SIZE"),
        ("cell_garbled", "SIZE 4.1x0 BY 2.720 is not two numbers"),
        ("cell_zero", "is not positive"),
    ],
)
def test_lef_size_broken_fails(macro, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.read_lef_size(CASES / "compare_size.lef", macro)


def test_project_and_kit_areas():
    domino = compare.read_lef_size(ROOT / "lef" / "dnand2_kp_4.lef", "dnand2_kp_4")
    static = compare.read_lef_size(compare.kit_lef(), compare.STATIC)
    assert domino[0] * domino[1] == pytest.approx(37.536, abs=1e-3)
    assert static[0] * static[1] == pytest.approx(11.2608, abs=1e-4)


def test_missing_netlist_names_the_extraction(tmp_path):
    with pytest.raises(compare.CompareError, match="run `signoff extract signoff/usdyn.toml"):
        compare.netlist(tmp_path, compare.DOMINO)


def test_netlist_with_other_port_order_fails(tmp_path):
    (tmp_path / f"{compare.LOAD}.spice").write_text(
        f".subckt {compare.LOAD} A VGND VNB VPWR VPB Y\n.ends\n")
    with pytest.raises(compare.CompareError, match="ports are 'A VGND VNB VPWR VPB Y'"):
        compare.netlist(tmp_path, compare.LOAD)


# ------------------------------------------------------------------------------
#  Command line and ngspice failures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize(
    "fake, words",
    [
        ("compare_ngspice_failed", "domino_delay trig"),
        ("compare_ngspice_quit", "compare: measure static_delay failed"),
        ("compare_ngspice_silent", "ngspice wrote no results"),
    ],
)
def test_cli_fails_on_bad_ngspice_run(tmp_path, fake, words):
    executable = tmp_path / fake
    shutil.copy(CASES / fake, executable)
    shutil.copy(CASES / "compare_results_good.txt", tmp_path)
    executable.chmod(0o755)
    report = tmp_path / "kit-comparison.md"
    result = run_compare("--run-dir", str(tmp_path / "run"), "--out", str(report),
                         "--ngspice", str(executable))
    assert result.returncode != 0
    assert "usdyn.compare: error:" in result.stderr and words in result.stderr
    assert not report.exists()


def test_real_failed_measure_stops_the_run(tmp_path):
    """ngspice itself, about 7 s: the run stops at 1 ns, before A rises."""
    with pytest.raises(compare.CompareError,
                       match="(?s)ngspice exited with 1.*compare: measure domino_delay failed"):
        compare.simulate(tmp_path, EXTRACTED, stop_ns=1.0, names=("domino_delay",))


# ------------------------------------------------------------------------------
#  Delay cross-check
# ------------------------------------------------------------------------------
def rising_crossing(time: np.ndarray, value: np.ndarray, level: float, after: float = 0.0) -> float:
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level) & (time[1:] > after))[0]
    assert index.size, f"no rising crossing of {level} V after {after} s"
    first = index[0]
    step = (level - value[first]) / (value[first + 1] - value[first])
    return float(time[first] + step * (time[first + 1] - time[first]))


def test_delay_against_a_tenth_of_the_step(tmp_path):
    """Two ngspice runs, about 20 s: the comparison's measures against numpy
    crossings on waveforms written with a tenth of its maximum step."""
    delays = ("domino_delay", "static_delay")
    main = compare.simulate(tmp_path / "main", EXTRACTED)
    # Stop the fine run at 2.2 ns, after both outputs pass 50% near 1.9 ns.
    fine = compare.simulate(tmp_path / "fine", EXTRACTED, max_step_ps=compare.MAX_STEP_PS / 10,
                            waveforms="waves.txt", stop_ns=2.2, names=delays)
    columns = np.loadtxt(tmp_path / "fine" / "waves.txt")
    half = compare.SUPPLY_V / 2
    for bench, pin, output in (("domino", 1, 3), ("static", 5, 7)):
        time = columns[:, 0]
        start = rising_crossing(time, columns[:, pin], half)
        end = rising_crossing(time, columns[:, output], half, after=start)
        assert end - start == pytest.approx(main.results[f"{bench}_delay"], rel=0.03), bench
        assert fine.results[f"{bench}_delay"] == pytest.approx(main.results[f"{bench}_delay"], rel=0.03)
