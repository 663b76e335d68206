# ==============================================================================
#  test_hold.py  ·  droop arithmetic, failures and its DC cross-check
# ==============================================================================

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from usdyn import sources
from usdyn.benches import common, hold

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "dnand2_kp_4.spice"
MODELS  = sources.load_kit().models
CELL    = "dnand2_kp_4"
VDD     = 1.95
TEMP    = 125
# A current drawn out of the dynamic node that puts the droop near the limit.
LEAK_UA = 20.0

# Without a leak the lowest level is numerical. The CLK edge's feedthrough lifts
# the node 0.13 V over VDD, and the trapezoidal steps undershoot as it falls
# back, by 0.001 points under a 0.1 ns step ceiling and, on the bench's own
# steps, by 0.040 points for dnand2_kp_4 and 0.055 for dnor2_kp_4 in the runs
# of this file. The settled droop bounds the lowest level from below, as the
# node ends the phase there, and it lies above zero, as the off stack leaks the
# node towards ground. So a bench that printed no droop fails. Above it, 0.1
# points allows twice the undershoot seen.
UNDERSHOOT_PCT    = 0.1
# At 10 us the trapezoidal steps still ring by 21 uV, 0.0011 points.
END_TOLERANCE_PCT = 0.01


def environment(folder: Path, netlist: Path = NETLIST) -> dict[str, str]:
    header = folder / "header.sp"
    header.write_text(f"* ff\n.lib {MODELS} ff\n.temp {TEMP}\n.param vdd={VDD}\n")
    return {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": str(VDD),
            "SIGNOFF_TEMP": str(TEMP), "SIGNOFF_CORNER": "ff_n40C_1v95"}


def run_bench(folder: Path, output: str, status: int = 0) -> subprocess.CompletedProcess:
    """The bench as the sign-off starts it, with a fake ngspice first on PATH."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    shutil.copy(CASES / "hold_fake_ngspice", bin_folder / "ngspice")
    (bin_folder / "ngspice").chmod(0o755)
    variables = {**os.environ, **environment(folder),
                 "PATH": f"{bin_folder}{os.pathsep}{os.environ['PATH']}",
                 "HOLD_FAKE_OUTPUT": str(CASES / output), "HOLD_FAKE_STATUS": str(status)}
    return subprocess.run([sys.executable, "-m", "usdyn.benches.hold", CELL], cwd=ROOT,
                          env=variables, capture_output=True, text=True)


# ------------------------------------------------------------------------------
#  Arithmetic
# ------------------------------------------------------------------------------
def test_droop_hand_calculation():
    assert hold.droop_pct(1.95, 1.755) == pytest.approx(10.0)
    assert hold.droop_pct(1.6, 1.6) == 0.0


def test_figures_of_measures():
    found = {"precharged_v": 1.95, "lowest_v": 1.8, "end_v": 1.81}
    result = hold.figures(found, VDD)
    assert result["droop_pct"] == pytest.approx(0.15 / 1.95 * 100)
    assert result["end_droop_pct"] == pytest.approx(0.14 / 1.95 * 100)
    assert result["lowest_x_v"] == 1.8


def test_unprecharged_node_fails():
    with pytest.raises(common.BenchError, match="never precharged"):
        hold.figures({"precharged_v": 1.2, "lowest_v": 1.1, "end_v": 1.1}, VDD)


@pytest.mark.parametrize("precharged_v", [0.95 * VDD, 0.95 * VDD + 0.001])
def test_precharge_up_to_the_bar_passes(precharged_v):
    result = hold.figures({"precharged_v": precharged_v, "lowest_v": 1.8, "end_v": 1.81}, VDD)
    assert result["lowest_x_v"] == 1.8


def test_precharge_just_under_the_bar_fails():
    found = {"precharged_v": 0.95 * VDD - 0.001, "lowest_v": 1.8, "end_v": 1.81}
    with pytest.raises(common.BenchError, match=r"stands at 1\.85\d* V when CLK rises"):
        hold.figures(found, VDD)


def test_netlist_without_dynamic_node_fails(tmp_path):
    run = common.setting(CELL, environment(tmp_path, CASES / "hold_no_dynamic_node.spice"))
    with pytest.raises(common.BenchError, match="no dynamic node 'x'"):
        hold.deck(run)


# ------------------------------------------------------------------------------
#  ngspice output, through a fake ngspice
# ------------------------------------------------------------------------------
def test_good_output_prints_the_figures(tmp_path):
    result = run_bench(tmp_path, "hold_output_good.txt")
    assert result.returncode == 0, result.stderr
    printed = common.measures(result.stdout, ["droop_pct", "end_droop_pct", "lowest_x_v"])
    assert printed["droop_pct"] == pytest.approx(7.69231, rel=1e-5)
    assert printed["end_droop_pct"] == pytest.approx(7.17949, rel=1e-5)


@pytest.mark.parametrize(
    "output, status, words",
    [
        ("hold_output_garbled.txt",      0, "measures missing or garbled: lowest_v"),
        ("hold_output_failed.txt",       0, "measures missing or garbled: lowest_v"),
        ("hold_output_silent.txt",       0, "precharged_v, lowest_v, end_v"),
        ("hold_output_unprecharged.txt", 0, "never precharged"),
        ("hold_output_good.txt",         1, "ngspice exited 1"),
    ],
)
def test_bad_ngspice_run_exits_non_zero(tmp_path, output, status, words):
    result = run_bench(tmp_path, output, status)
    assert result.returncode == 1
    assert words in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
#  Cross-check: DC balance of the dynamic node
# ------------------------------------------------------------------------------
def settled_droops(folder: Path) -> dict[str, float]:
    """Operating point with CLK high and inputs low, from x high: plain and with the leak."""
    folder.mkdir(parents=True, exist_ok=True)
    text = NETLIST.read_text()
    ports, _ = common.subcircuit(text, CELL)
    lines = ["* settled dynamic node", f".lib {MODELS} ff", f".temp {TEMP}",
             f"vdd vdd 0 {VDD}", f"vclk clk 0 {VDD}"]
    for prefix in ("plain_", "leak_"):
        nets = common.supply_nets(ports, {"A": "0", "B": "0", "CLK": "clk", "Y": prefix + "y"})
        lines += common.flatten(text, CELL, nets, prefix)
    lines += [f"ileak leak_x 0 {LEAK_UA}u",
              f".nodeset v(plain_x)={VDD} v(leak_x)={VDD} v(plain_kg)=0 v(leak_kg)=0",
              ".control", "op", "let plain_v = v(plain_x)", "let leak_v = v(leak_x)",
              "print plain_v", "print leak_v", "quit 0", ".endc", ".end"]
    found = common.measures(common.run(folder, "settled", "\n".join(lines) + "\n"),
                            ["plain_v", "leak_v"])
    return {name: hold.droop_pct(VDD, value) for name, value in found.items()}


@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    return settled_droops(tmp_path_factory.mktemp("settled"))


def test_droop_against_dc_balance(tmp_path, settled):
    """About 15 s: the bench and the operating point, ngspice each."""
    figures = hold.bench(common.setting(CELL, environment(tmp_path)))
    print(f"droop {figures['droop_pct']:.4g} %, at 10 us {figures['end_droop_pct']:.4g} %, "
          f"settled {settled['plain_v']:.4g} %")
    assert settled["plain_v"] > 0
    assert abs(figures["end_droop_pct"] - settled["plain_v"]) <= END_TOLERANCE_PCT
    assert settled["plain_v"] <= figures["droop_pct"] <= settled["plain_v"] + UNDERSHOOT_PCT


def test_leaky_droop_against_dc_balance(tmp_path, settled):
    """About 8 s: a 20 uA leak gives a droop near the limit, within 2% of the DC figure."""
    figures = hold.bench(common.setting(CELL, environment(tmp_path)), LEAK_UA)
    print(f"droop {figures['droop_pct']:.4g} %, at 10 us {figures['end_droop_pct']:.4g} %, "
          f"settled {settled['leak_v']:.4g} %")
    assert settled["leak_v"] > 3
    assert figures["end_droop_pct"] == pytest.approx(settled["leak_v"], rel=0.02)
    assert figures["droop_pct"] == pytest.approx(settled["leak_v"], rel=0.02)


def test_nor_droop_against_dc_balance(tmp_path):
    """dnor2_kp_4, where two single nfets leak from the node, against its own DC balance."""
    cell = "dnor2_kp_4"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract"
    (tmp_path / "bench").mkdir()
    figures = hold.bench(common.setting(cell, environment(tmp_path / "bench", netlist)))
    text = netlist.read_text()
    ports, _ = common.subcircuit(text, cell)
    lines = ["* settled dynamic node", f".lib {MODELS} ff", f".temp {TEMP}",
             f"vdd vdd 0 {VDD}", f"vclk clk 0 {VDD}"]
    nets = common.supply_nets(ports, {"A": "0", "B": "0", "CLK": "clk", "Y": "y"})
    lines += common.flatten(text, cell, nets, "")
    lines += [f".nodeset v(x)={VDD} v(kg)=0", ".control", "op", "let settled = v(x)",
              "print settled", "quit 0", ".endc", ".end"]
    (tmp_path / "op").mkdir()
    found = common.measures(common.run(tmp_path / "op", "settled", "\n".join(lines) + "\n"),
                            ["settled"])
    settled = hold.droop_pct(VDD, found["settled"])
    print(f"droop {figures['droop_pct']:.4g} %, at 10 us {figures['end_droop_pct']:.4g} %, "
          f"settled {settled:.4g} %")
    assert settled > 0
    assert abs(figures["end_droop_pct"] - settled) <= END_TOLERANCE_PCT
    assert settled <= figures["droop_pct"] <= settled + UNDERSHOOT_PCT
