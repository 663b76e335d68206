# ==============================================================================
#  test_snm.py  ·  noise-margin arithmetic and its transient cross-check
# ==============================================================================

from __future__ import annotations

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from usdyn import snm
from usdyn.benches import common
from usdyn.benches import snm as snm_bench

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "dnand2_kp_4.spice"
MODELS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def write_sweep(path: Path, swept, node, output) -> Path:
    path.write_text("".join(f"{s:.8e} {x:.8e} {s:.8e} {y:.8e}\n"
                            for s, x, y in zip(swept, node, output)))
    return path


# ------------------------------------------------------------------------------
#  Arithmetic
# ------------------------------------------------------------------------------
def test_unity_point_of_a_known_curve():
    swept = np.arange(0, 1.8, 0.001)
    node = 1.8 - 0.5 * swept ** 2                   # slope -swept: -1 at 1.0 V
    assert snm.leftmost_unity(swept, node, -1.0) == pytest.approx(1.0, abs=1e-4)
    output = 0.5 * (swept - 0.2) ** 2               # slope +1 at 1.2 V
    assert snm.leftmost_unity(swept, output, 1.0) == pytest.approx(1.2, abs=1e-4)


def test_leftmost_of_two_crossings():
    swept = np.arange(0, 2.0, 0.001)
    node = np.cos(3 * swept)                        # slope -3 sin(3 s): -1 first near 0.11 V
    assert snm.leftmost_unity(swept, node, -1.0) == pytest.approx(np.arcsin(1 / 3) / 3, abs=1e-3)


def test_smaller_margin_in_both_orders():
    assert snm.smaller_margin_pct(0.45, 0.60, 1.8) == pytest.approx(25.0)
    assert snm.smaller_margin_pct(0.60, 0.45, 1.8) == pytest.approx(25.0)


def test_no_unity_point_fails(tmp_path):
    swept = np.arange(0, 1.8, 0.001)
    path = write_sweep(tmp_path / "sweep.txt", swept, 1.8 - 0.1 * swept, 0.1 * swept)
    with pytest.raises(snm.SweepError, match="never reaches a gain of -1"):
        snm.check_mv(path, 1.0, 1.0)


def test_garbled_and_missing_sweeps_fail(tmp_path):
    with pytest.raises(snm.SweepError, match="no sweep file"):
        snm.read_sweep(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("0 1.8 0 0\n0.001 1.8 0.001 zero\n")
    with pytest.raises(snm.SweepError, match=":2: not a row of numbers"):
        snm.read_sweep(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("0 1.8 0 0\n0.001 1.8 0.002 0\n0.002 1.8 0.002 0\n")
    with pytest.raises(snm.SweepError, match="expected input, v\\(x\\), input, v\\(y\\)"):
        snm.read_sweep(tmp_path / "short.txt")


def test_check_reads_the_difference(tmp_path):
    swept = np.arange(0, 1.8, 0.001)
    path = write_sweep(tmp_path / "sweep.txt", swept, 1.8 - 0.5 * swept ** 2,
                       0.5 * (swept - 0.2) ** 2)
    assert snm.check_mv(path, 1.0, 1.2) < 0.1
    assert snm.check_mv(path, 1.004, 1.2) == pytest.approx(4.0, abs=0.1)


def test_bench_needs_the_sign_off_setting(tmp_path):
    with pytest.raises(common.BenchError, match="SIGNOFF_DIR"):
        common.setting("dnand2_kp_4", {})


# ------------------------------------------------------------------------------
#  Cross-check: the DC margin against a slow transient ramp
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def ff_hot(tmp_path_factory) -> tuple[dict, Path]:
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract"
    folder = tmp_path_factory.mktemp("snm")
    header = folder / "header.spice"
    header.write_text(f"* ff 125\n.lib {MODELS} ff\n.temp 125\n.param vdd=1.95\n")
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_VDD": "1.95",
                   "SIGNOFF_TEMP": "125", "SIGNOFF_CORNER": "ff_n40C_1v95"}
    return snm_bench.bench(common.setting("dnand2_kp_4", environment)), folder


def test_margin_against_slow_ramp(ff_hot):
    figures, folder = ff_hot
    text = NETLIST.read_text()
    ports, _ = common.subcircuit(text, "dnand2_kp_4")
    nets = common.supply_nets(ports, {"A": "a", "B": "b", "CLK": "clk", "Y": "y"})
    lines = ["* slow ramp", f".include {folder / 'header.spice'}", "vdd vdd 0 1.95"]
    lines += common.flatten(text, "dnand2_kp_4", nets, "")
    lines += ["va a 0 1.95", "vclk clk 0 1.95", "vb b 0 pwl(0 0 10u 0 210u 1.95)",
              ".ic v(x)=1.95 v(kg)=0 v(y)=0",
              ".control", "tran 10n 210u 0 50n uic", "wrdata ramp.txt v(b) v(x) v(y)",
              "quit 0", ".endc", ".end"]
    (folder / "ramp.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-1500:]
    data = np.loadtxt(folder / "ramp.txt")
    data = data[data[:, 0] > 10.5e-6]
    swept = data[:, 1]
    keep = np.concatenate([[True], np.diff(swept) > 1e-4])
    x_unity = snm.leftmost_unity(swept[keep], data[keep, 3], -1.0)
    y_unity = snm.leftmost_unity(swept[keep], data[keep, 5], 1.0)
    assert x_unity == pytest.approx(figures["x_unity_v"], abs=0.01)
    assert y_unity == pytest.approx(figures["y_unity_v"], abs=0.01)
    assert snm.smaller_margin_pct(x_unity, y_unity, 1.95) == pytest.approx(
        figures["margin_pct"], abs=0.6)


# ------------------------------------------------------------------------------
#  Tie-offs by input position
# ------------------------------------------------------------------------------
def logic_of(function: str, ports: list[str]):
    from usdyn.logic import cell_logic
    return cell_logic({"cell": {"name": "probe", "function": function, "ports": ports,
                                "precharge": "!CLK"}})


def test_series_input_tied_high():
    logic = logic_of("Y = CLK&A&B", ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert snm_bench.tie_offs(logic, "Y", "B", 1.8) == {"A": 1.8, "B": 0.0, "CLK": 1.8}


def test_parallel_input_tied_low():
    logic = logic_of("Y = CLK&(A|B)", ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert snm_bench.tie_offs(logic, "Y", "A", 1.8) == {"A": 0.0, "B": 0.0, "CLK": 1.8}


def test_and_or_ties_its_partner_high_and_the_other_branch_low():
    logic = logic_of("Y = CLK&(A1&A2|B1&B2)",
                     ["A1", "A2", "B1", "B2", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert snm_bench.tie_offs(logic, "Y", "A2", 1.8) == {"A1": 1.8, "A2": 0.0, "B1": 0.0,
                                                       "B2": 0.0, "CLK": 1.8}
