# ==============================================================================
#  test_ntp.py  ·  NTP networks, sizing rules and the cin figures
# ==============================================================================

from __future__ import annotations

import itertools
import os
import subprocess
import sys
from pathlib import Path

import pytest

from usdyn.benches import cin, common, drive, ntp
from usdyn.liberty.logic import cell_logic
from usdyn.sources import cell_of, load_cell, load_template

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "ntp"
NTP_CELLS = ["dnand2_ntp_4", "dnor2_ntp_4"]
DEVICES   = load_template().devices
# Drive per um of usdyn/benches/drive.py at tt 25 C, as the keeper twins quote it.
DRIVE     = drive.Drive(nfet_ua_per_um=476.9, pfet_ua_per_um=183.0)


# ------------------------------------------------------------------------------
#  Networks from the schematic netlist
# ------------------------------------------------------------------------------
def transistors(text: str) -> list[tuple[str, str, str, str]]:
    """(kind, drain, gate, source) of each device line of a schematic netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None or len(words) < 6:
            raise ValueError(f"unreadable device line: {line}")
        kind = "n" if "nfet" in model else "p" if "pfet" in model else None
        if kind is None:
            raise ValueError(f"neither nfet nor pfet: {line}")
        found.append((kind, words[1], words[2], words[3]))
    if not found:
        raise ValueError("no device lines")
    return found


def conducts(devices, kind: str, levels: dict[str, int], start: str, end: str,
             skip: set[str]) -> bool:
    """A path of on devices of one kind from start to end, around the nets in skip."""
    on = 1 if kind == "n" else 0
    edges = [(drain, source) for k, drain, gate, source in devices
             if k == kind and levels.get(gate) == on]
    reached, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        for a, b in edges:
            for here, there in ((a, b), (b, a)):
                if here == net and there not in reached and there not in skip:
                    reached.add(there)
                    frontier.append(there)
    return end in reached


def complement_misses(text: str, logic, node: str = "X") -> list[str]:
    """Input vectors, CLK high, under which the pull-down and the NTP network
    both conduct or neither does."""
    devices = transistors(text)
    misses = []
    for values in itertools.product((0, 1), repeat=len(logic.data)):
        levels = dict(zip(logic.data, values), **{logic.clock: 1})
        down = conducts(devices, "n", levels, node, "VGND", {"Y"})
        up = conducts(devices, "p", levels, node, "VPWR", {"Y"})
        if down == up:
            misses.append(" ".join(f"{pin}={value}" for pin, value in levels.items()))
    return misses


@pytest.mark.parametrize("name", NTP_CELLS)
def test_ntp_network_is_the_dual_of_the_pull_down(name):
    cell = load_cell(name)
    text = (ROOT / "cells" / name / f"{name}.spice").read_text()
    assert complement_misses(text, cell_logic(cell.table)) == []


def test_parallel_pair_in_place_of_the_series_pair_is_caught():
    cell = load_cell("dnor2_ntp_4")
    text = (CASES / "dnor2_ntp_4_parallel.spice").read_text()
    assert complement_misses(text, cell_logic(cell.table)) == ["A=0 B=1 CLK=1",
                                                               "A=1 B=0 CLK=1"]


def test_keeper_twin_has_no_dual_network():
    cell = load_cell("dnand2_kp_4")
    text = (ROOT / "cells" / "dnand2_kp_4" / "dnand2_kp_4.spice").read_text()
    assert len(complement_misses(text, cell_logic(cell.table))) == 3


@pytest.mark.parametrize("text", ["", "xbad a b c\n", "x1 a b c d sky130_fd_pr__res w=1\n"])
def test_unreadable_netlist_fails(text):
    with pytest.raises(ValueError):
        transistors(text)


# ------------------------------------------------------------------------------
#  Sizing rules
# ------------------------------------------------------------------------------
def test_roles_of_both_cells():
    nand, nor = (ntp.roles(load_cell(name)) for name in NTP_CELLS)
    assert set(nand.data_nfets) == {"in_a", "in_b"} and set(nand.ntp_pfets) == {"ntp_a", "ntp_b"}
    assert nand.precharge == nor.precharge == "precharge"


def test_roles_of_a_keeper_cell_fail():
    with pytest.raises(ntp.NtpError, match="data pfets"):
        ntp.roles(load_cell("dnand2_kp_4"))


def test_weakest_path_by_hand():
    # Keeper twins: three 3.5 um nfets in series, and two for the OR.
    assert ntp.weakest_path_um(load_cell("dnand2_kp_4"), {}) == pytest.approx(3.5 / 3)
    assert ntp.weakest_path_um(load_cell("dnor2_kp_4"), {}) == pytest.approx(3.5 / 2)
    # NTP at 3.0 um data nfets over the 3.5 um footer.
    nand = ntp.weakest_path_um(load_cell("dnand2_ntp_4"), {"in_a": 3.0, "in_b": 3.0})
    assert nand == pytest.approx(1 / (1 / 3.5 + 2 / 3.0))
    nor = ntp.weakest_path_um(load_cell("dnor2_ntp_4"), {"in_a": 3.0, "in_b": 2.0})
    assert nor == pytest.approx(1 / (1 / 3.5 + 1 / 2.0))


def test_keeper_twin_precharge_follows_the_same_rule():
    """The rule gives the keeper twins' drawn 1.5 and 2.3 um."""
    for name, drawn in (("dnand2_kp_4", 1.5), ("dnor2_kp_4", 2.3)):
        path = ntp.weakest_path_um(load_cell(name), {})
        width = drive.SHARE * path * DRIVE.nfet_ua_per_um / DRIVE.pfet_ua_per_um
        assert ntp.rounded(width, ntp.PRECHARGE_STEP_UM) == drawn


def test_sizes_at_s_0_14_by_hand():
    found = ntp.sizes(load_cell("dnand2_ntp_4"), 0.14, 3.01, DEVICES, DRIVE)
    assert found["ntp_a"] == found["ntp_b"] == (0.49, 0.15)
    assert found["in_a"] == found["in_b"] == (3.01, 0.15)
    # 1 / (1/3.5 + 2/3.01) = 1.0524 um, x 476.9 / 183.0 / 2 = 1.371 um
    assert found["precharge"] == (1.4, 0.15)


def test_narrow_ntp_pfet_keeps_w_over_l():
    found = ntp.sizes(load_cell("dnor2_ntp_4"), 0.06, 3.29, DEVICES, DRIVE)
    assert found["ntp_a"] == (0.42, 0.3)


def test_untrimmed_width():
    assert ntp.untrimmed_um(load_cell("dnand2_ntp_4"), 0.14) == 3.01
    assert ntp.untrimmed_um(load_cell("dnand2_ntp_4"), 0.30) == 2.45


# ------------------------------------------------------------------------------
#  Trim
# ------------------------------------------------------------------------------
def test_centre_of_unequal_mismatches_in_both_orders():
    first = {"mismatch_pct": 9.0, "mismatch_a_pct": 4.0, "mismatch_b_pct": -1.0}
    second = {"mismatch_pct": 9.0, "mismatch_a_pct": -1.0, "mismatch_b_pct": 4.0}
    assert ntp.centre([first]) == ntp.centre([second]) == pytest.approx(1.5)
    assert ntp.centre([first, {"mismatch_a_pct": 6.0}]) == pytest.approx(2.5)


def test_centre_without_pin_figures_fails():
    with pytest.raises(ntp.NtpError, match="no pin mismatch"):
        ntp.centre([{"mismatch_pct": 3.0}])


def test_secant_step_by_hand():
    # +4% at 3.0 um and +1% at 2.9 um: 1 point per 0.0333 um, zero at 2.8667 um.
    assert ntp.next_width(3.0, 4.0, 2.9, 1.0) == pytest.approx(2.8 + 0.2 / 3)
    # a negative mismatch widens
    assert ntp.next_width(3.0, -4.0, 3.1, -1.0) == pytest.approx(3.1 + 0.1 / 3)


def test_secant_without_slope_keeps_the_second_point():
    assert ntp.next_width(3.0, 2.0, 3.0, 2.0) == 3.0
    assert ntp.next_width(3.0, 2.0, 2.9, 2.0) == 2.9


def test_secant_trim_takes_start_guess_and_step():
    # +4% at 3.0 um guesses 2.88 um, which reads +1%: zero at 2.88 - 1 / 25 = 2.84 um.
    readings = {"start": 4.0, "guess": 1.0, "trimmed": 0.0}
    asked = []

    def measure(width, step):
        asked.append((width, step))
        return readings[step], [{"mismatch_a_pct": readings[step]}]

    found = ntp.secant_trim(measure, 3.0)
    assert asked == [(3.0, "start"), (2.88, "guess"), (2.84, "trimmed")]
    assert found["trimmed_um"] == 2.84 and found["start_um"] == 3.0


def test_first_guess_narrows_and_widens():
    assert ntp.first_guess(3.0, 5.0) == pytest.approx(2.85)
    assert ntp.first_guess(3.0, -5.0) == pytest.approx(3.15)


# ------------------------------------------------------------------------------
#  Choice of s
# ------------------------------------------------------------------------------
def chosen_from(margins: dict[float, float], mismatches: dict[float, float]) -> float:
    """choose() on a made-up sweep with one snm row and one cin row."""
    rows = [ntp.keeper.Row("snm_x", "snm", "margin_pct", 25.0, None, ("tt",), (125,)),
            ntp.keeper.Row("cin_x", "cin", "mismatch_pct", None, 5.0, ("tt",), (None,))]
    sweep = ntp.Sweep("x", None, Path("."), rows, {}, DEVICES, DRIVE, Path("."), Path("."))
    points = {s: {"results": {("snm", "tt", 125): {"margin_pct": margins[s]},
                              ("cin", "tt", None): {"mismatch_pct": mismatches[s]}}}
              for s in margins}
    return ntp.choose({"sweep": sweep, "points": points, "strengths": tuple(sorted(margins))})


def test_least_passing_s_plus_one_step():
    margins = {0.06: 24.9, 0.08: 25.1, 0.10: 26.0, 0.12: 27.0}
    assert chosen_from(margins, dict.fromkeys(margins, 1.0)) == 0.10


def test_cin_just_past_its_limit_moves_the_choice():
    margins = dict.fromkeys((0.06, 0.08, 0.10, 0.12), 30.0)
    assert chosen_from(margins, {0.06: 5.01, 0.08: 4.99, 0.10: 1.0, 0.12: 1.0}) == 0.10


def test_choice_that_misses_a_row_one_step_on_fails():
    margins = {0.06: 30.0, 0.08: 24.0, 0.10: 30.0}
    with pytest.raises(ntp.NtpError, match="misses snm_x"):
        chosen_from(margins, dict.fromkeys(margins, 1.0))


def test_nothing_passing_fails():
    margins = dict.fromkeys((0.06, 0.08), 20.0)
    with pytest.raises(ntp.NtpError, match="no keeper strength"):
        chosen_from(margins, dict.fromkeys(margins, 1.0))


# ------------------------------------------------------------------------------
#  cin figures
# ------------------------------------------------------------------------------
def test_mismatch_by_hand():
    assert cin.mismatch_pct(6.3, 6.0) == pytest.approx(5.0)
    assert cin.mismatch_pct(5.7, 6.0) == pytest.approx(-5.0)


def test_mismatch_against_no_twin_capacitance_fails():
    with pytest.raises(common.BenchError, match="twin's capacitance"):
        cin.mismatch_pct(6.0, 0.0)


def test_worst_mismatch_in_both_orders():
    twin = {"A": cin.Capacitance(6.0, 3.0), "B": cin.Capacitance(6.0, 3.0)}
    low_a = {"A": cin.Capacitance(5.4, 3.0), "B": cin.Capacitance(6.3, 3.6)}
    low_b = {"A": cin.Capacitance(6.3, 3.6), "B": cin.Capacitance(5.4, 3.0)}
    for own in (low_a, low_b):
        found = cin.figures(own, twin)
        assert found["mismatch_pct"] == pytest.approx(10.0)
    found = cin.figures(low_a, twin)
    assert found["mismatch_a_pct"] == pytest.approx(-10.0)
    assert found["held_mismatch_b_pct"] == pytest.approx(20.0)


def test_just_past_the_limit_is_reported_as_measured():
    twin = {"A": cin.Capacitance(6.0, 3.0)}
    assert cin.figures({"A": cin.Capacitance(6.3006, 3.0)}, twin)["mismatch_pct"] > 5.0


def test_pins_that_differ_from_the_twin_fail():
    with pytest.raises(common.BenchError, match="data pins"):
        cin.figures({"A": cin.Capacitance(6.0, 3.0)}, {"B": cin.Capacitance(6.0, 3.0)})


def environment(folder: Path, netlist: Path) -> dict[str, str]:
    header = folder / "header.sp"
    header.write_text("* tt\n.temp 25\n")
    return {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
            "SIGNOFF_CORNER": "tt_025C_1v80"}


def run_bench(folder: Path, netlist: Path) -> subprocess.CompletedProcess:
    variables = {**os.environ, **environment(folder, netlist)}
    return subprocess.run([sys.executable, "-m", "usdyn.benches.cin", "dnand2_ntp_4"],
                          cwd=ROOT, env=variables, capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0 and "no file" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "garbled.spice").read_text())
    result = run_bench(tmp_path, garbled)
    assert result.returncode != 0 and "no subcircuit dnand2_ntp_4" in result.stderr
    assert "mismatch_pct" not in result.stdout


def test_missing_twin_netlist_fails(tmp_path):
    with pytest.raises(common.BenchError, match="signoff extract signoff/usdyn.toml dnand2_kp_4"):
        cin.netlist_of("dnand2_kp_4", tmp_path)


def test_twin_netlist_without_its_subcircuit_fails(tmp_path):
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "dnand2_kp_4.spice").write_text((CASES / "garbled.spice").read_text())
    with pytest.raises(common.BenchError, match="no subcircuit dnand2_kp_4"):
        cin.netlist_of("dnand2_kp_4", tmp_path)


def test_twin_of_another_function_fails(tmp_path):
    cell = load_cell("dnand2_ntp_4")
    table = ntp.keeper.plain(cell.table)
    table["cell"]["twin"] = "dnor2_kp_4"
    changed = cell_of(table, "changed")
    run = common.Setting("dnand2_ntp_4", "tt", 1.8, 25, tmp_path, tmp_path, tmp_path,
                         cell_logic(changed.table), changed)
    with pytest.raises(common.BenchError, match="computes"):
        cin.twin_of(run)
