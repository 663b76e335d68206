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

from usdyn import provenance
from usdyn.layout.stick import parse
from usdyn.reports import compare
from usdyn.sources import ROOT, Kit, load_cell, load_kit

CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
GOOD      = CASES / "compare_results_inverter_good.txt"

NAND2, NAND2_NTP, NOR2, NOR2_NTP, AO22 = compare.PAIRS
TWO_PAIRS         = (NAND2, NOR2)
TWO_PAIR_OPTIONS  = ("--pair", "dnand2_kp_4", "--pair", "dnor2_kp_4")
TWINS             = (NAND2, NAND2_NTP)
TWIN_OPTIONS      = ("--pair", "dnand2_kp_4", "--pair", "dnand2_ntp_4")


def run_compare(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "usdyn.reports.compare", *args], cwd=ROOT,
                          capture_output=True, text=True)


def good_results() -> dict[str, float]:
    return compare.read_results(GOOD, compare.keys(TWO_PAIRS))


def twin_text(delay: str = "1.2000000000e-10") -> str:
    """Results of dnand2_kp_4 and dnand2_ntp_4: the good case's nand2 lines and a copy
    of them for nand2_ntp, with the NTP cell's delay replaced."""
    lines = [line for line in GOOD.read_text().splitlines() if line.startswith("nand2_")]
    copies = [line.replace("nand2_", "nand2_ntp_", 1) for line in lines]
    copies = [f"nand2_ntp_domino_delay = {delay}" if line.startswith("nand2_ntp_domino_delay =")
              else line for line in copies]
    return "\n".join(lines + copies) + "\n"


def fake_netlists(folder: Path, pairs: tuple[compare.Pair, ...] = compare.PAIRS,
                  leave_out: tuple[str, ...] = ()) -> Path:
    """A .subckt line with the wired ports for each cell of pairs."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell, ports in compare.ports(pairs).items():
        if cell not in leave_out:
            (folder / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends\n")
    return folder


def fake_ngspice(folder: Path, fake: str, results: str | None = None) -> Path:
    executable = folder / fake
    shutil.copy(CASES / fake, executable)
    # The stand-ins copy compare_results_good.txt from beside themselves.
    (folder / "compare_results_good.txt").write_text(GOOD.read_text() if results is None
                                                     else results)
    executable.chmod(0o755)
    return executable


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------
def test_parse_good_results():
    results = good_results()
    assert set(results) == set(compare.keys(TWO_PAIRS))
    assert results["nand2_domino_delay"] == pytest.approx(1.097559e-10, rel=1e-9)
    assert results["nor2_domino_delay"] == pytest.approx(1.042552e-10, rel=1e-9)
    assert results["nand2_static_supply_integral"] == pytest.approx(-1.032989e-13, rel=1e-9)
    assert results["nor2_static_supply_integral"] == pytest.approx(-1.135199e-13, rel=1e-9)
    assert results["nor2_domino_greatest_clock_supply_integral"] == pytest.approx(-1.992317e-14,
                                                                                 rel=1e-9)


@pytest.mark.parametrize(
    "case, words",
    [
        ("compare_results_inverter_garbled.txt",
         "nor2_domino_delay = '1.04255#0000e-10' is not a number"),
        ("compare_results_inverter_missing.txt", "no value for nor2_static_input_charge"),
    ],
)
def test_garbled_or_missing_measure_fails(case, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.read_results(CASES / case, compare.keys(TWO_PAIRS))


@pytest.mark.parametrize(
    "extra, words",
    [
        ("nor2_domino_delay = 1e-10\n", "nor2_domino_delay is given twice"),
        ("nand2_domino_unknown = 1e-10\n", "unknown measure nand2_domino_unknown"),
        ("ao22_domino_delay = 1e-10\n", "unknown measure ao22_domino_delay"),
        ("nand2_ntp_domino_delay = 1e-10\n", "unknown measure nand2_ntp_domino_delay"),
    ],
)
def test_doubled_or_unknown_measure_fails(extra, words):
    text = GOOD.read_text() + extra
    with pytest.raises(compare.CompareError, match=words):
        compare.parse_results(text, compare.keys(TWO_PAIRS))


@pytest.mark.parametrize("name", ["nand2_domino_least_clock_supply_integral",
                                  "nor2_static_greatest_input_rise_integral",
                                  "nor2_domino_greatest_driver_delay"])
def test_missing_inverter_bench_measure_fails(name):
    lines = GOOD.read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith(f"{name} ="))
    with pytest.raises(compare.CompareError, match=f"no value for {name}$"):
        compare.parse_results(text, compare.keys(TWO_PAIRS))


def test_results_of_one_pair_miss_the_other():
    with pytest.raises(compare.CompareError, match="no value for nand2_ntp_domino_delay, "):
        compare.read_results(GOOD, compare.keys(compare.PAIRS))
    with pytest.raises(compare.CompareError, match="no value for ao22_domino_delay"):
        compare.read_results(GOOD, compare.keys((NAND2, NOR2, AO22)))


def test_twin_results_parse():
    results = compare.parse_results(twin_text(), compare.keys(TWINS))
    assert results["nand2_ntp_domino_delay"] == pytest.approx(1.2e-10, rel=1e-9)
    assert results["nand2_domino_delay"] == pytest.approx(1.097559e-10, rel=1e-9)


@pytest.mark.parametrize(
    "change, words",
    [
        (lambda text: text.replace("nand2_ntp_domino_clk_charge = 1.3198800000e-14",
                                   "nand2_ntp_domino_clk_charge = 1.31988#00e-14"),
         "nand2_ntp_domino_clk_charge = '1.31988#00e-14' is not a number"),
        (lambda text: "\n".join(line for line in text.splitlines()
                                if not line.startswith("nand2_ntp_static_greatest_delay =")),
         "no value for nand2_ntp_static_greatest_delay$"),
        (lambda text: text + "nand2_ntp_domino_delay = 1e-10\n",
         "nand2_ntp_domino_delay is given twice"),
    ],
    ids=["garbled", "missing", "doubled"],
)
def test_garbled_or_missing_twin_measure_fails(change, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.parse_results(change(twin_text()), compare.keys(TWINS))


@pytest.mark.parametrize("text", ["", "ngspice-45 done\n", "nand2_domino_delay = nan\n"])
def test_empty_or_not_finite_fails(text):
    with pytest.raises(compare.CompareError):
        compare.parse_results(text, compare.keys(TWO_PAIRS))


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="ngspice wrote no results"):
        compare.read_results(tmp_path / "results.txt", compare.keys(TWO_PAIRS))


def test_failed_measure_lines_found():
    log = "Initial Transient Solution\n meas tran nor2_domino_delay trig v(a) val=0.9 rise=1 failed!\n"
    assert compare.failed_measures(log) == ["meas tran nor2_domino_delay trig v(a) val=0.9 rise=1 failed!"]
    assert compare.failed_measures("gmin stepping completed\nngspice-45 done\n") == []


# ------------------------------------------------------------------------------
#  Pairs and deck
# ------------------------------------------------------------------------------
def test_five_pairs_each_keeper_cell_before_its_ntp_twin():
    assert [pair.key for pair in compare.PAIRS] == ["nand2", "nand2_ntp", "nor2", "nor2_ntp", "ao22"]
    assert compare.PAIR_NAMES == ("dnand2_kp_4", "dnand2_ntp_4", "dnor2_kp_4", "dnor2_ntp_4",
                                  "dao22_kp_4")
    assert [pair.style for pair in compare.PAIRS] == [compare.KEEPER, compare.NTP, compare.KEEPER,
                                                      compare.NTP, compare.KEEPER]


def test_pairs_default_to_all_in_table_order():
    assert compare.select(None) == compare.PAIRS
    assert compare.select([]) == compare.PAIRS
    assert compare.select(["dnor2_kp_4", "dnand2_kp_4"]) == TWO_PAIRS
    assert compare.select(["dao22_kp_4", "dnand2_kp_4"]) == (NAND2, AO22)
    assert compare.select(["dnor2_ntp_4", "dnand2_kp_4"]) == (NAND2, NOR2_NTP)
    assert compare.select(["dao22_kp_4", "dnand2_ntp_4", "dnor2_ntp_4"]) == (NAND2_NTP, NOR2_NTP,
                                                                            AO22)


@pytest.mark.parametrize("pair", compare.PAIRS, ids=lambda pair: pair.key)
def test_pair_follows_its_cell_description(pair):
    cell = load_cell(pair.domino.cell)
    assert cell.function == pair.domino.function
    assert " ".join(cell.ports) == pair.domino.ports
    assert cell.get("style") == f"footed domino, {pair.style}"
    assert cell.get("twin") == pair.twin


@pytest.mark.parametrize("ntp", [NAND2_NTP, NOR2_NTP], ids=lambda pair: pair.key)
def test_ntp_pair_has_the_bench_of_its_keeper_twin(ntp):
    keeper = compare.select([ntp.twin])[0]
    assert keeper.style == compare.KEEPER and keeper.twin is None
    assert ntp.key == f"{keeper.key}_ntp"
    assert ntp.kit == keeper.kit
    for field in ("function", "ports", "input", "high", "low"):
        assert getattr(ntp.domino, field) == getattr(keeper.domino, field), field


def test_unknown_pair_fails():
    with pytest.raises(compare.CompareError, match="no pair for nocell"):
        compare.select(["dnand2_kp_4", "nocell"])
    result = run_compare("--pair", "nocell")
    assert result.returncode == 2 and "invalid choice: 'nocell'" in result.stderr


def test_every_port_of_the_table_is_wired():
    for pair in compare.PAIRS:
        domino = pair.domino
        compare.connect(domino, {domino.input: "in", compare.CLOCK: "clk", domino.output: "out"}, "vdd")
        for gate in pair.kit:
            compare.connect(gate, {gate.input: "in", gate.output: "out"}, "vdd")


@pytest.mark.parametrize(
    "gate, words",
    [
        (compare.Gate("cell_open", "", "A B VGND VNB VPB VPWR X", "A"), "cell_open leaves B unconnected"),
        (compare.Gate("cell_twice", "", "A B VGND VNB VPB VPWR X", "A", high=("B",), low=("B",)),
         "cell_twice port B is connected twice"),
        (compare.Gate("cell_other", "", "A B VGND VNB VPB VPWR X", "A", high=("B", "C")),
         "cell_other has no port C"),
    ],
)
def test_badly_wired_gate_fails(gate, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.connect(gate, {gate.input: "in", gate.output: "out"}, "vdd")


def test_deck_chains_the_kit_cells_of_ao22():
    included = {cell: Path(f"/netlists/{cell}.spice") for cell in compare.cells(compare.PAIRS)}
    deck = compare.deck(Path("/models/sky130.lib.spice"), included, compare.PAIRS).splitlines()
    assert ("xao22_static1 ao22_static_in tie 0 0 0 0 ao22_static_vdd ao22_static_vdd "
            "ao22_static_stage1 sky130_fd_sc_hd__a22o_4") in deck
    assert ("xao22_static2 ao22_static_stage1 tie 0 0 ao22_static_vdd ao22_static_vdd "
            "ao22_static_out sky130_fd_sc_hd__and2_4") in deck
    assert ("xao22_domino ao22_domino_in tie 0 0 ao22_domino_clk 0 0 ao22_domino_vdd "
            "ao22_domino_vdd ao22_domino_out dao22_kp_4") in deck
    assert ("xnor2_static1 nor2_static_in 0 tie 0 0 nor2_static_vdd nor2_static_vdd "
            "nor2_static_out sky130_fd_sc_hd__o21a_4") in deck
    # Each NTP cell has its twin's side inputs and a kit bench of its own.
    assert ("xnand2_ntp_domino nand2_ntp_domino_in tie nand2_ntp_domino_clk 0 0 "
            "nand2_ntp_domino_vdd nand2_ntp_domino_vdd nand2_ntp_domino_out dnand2_ntp_4") in deck
    assert ("xnor2_ntp_domino nor2_ntp_domino_in 0 nor2_ntp_domino_clk 0 0 "
            "nor2_ntp_domino_vdd nor2_ntp_domino_vdd nor2_ntp_domino_out dnor2_ntp_4") in deck
    assert ("xnor2_ntp_static1 nor2_ntp_static_in 0 tie 0 0 nor2_ntp_static_vdd "
            "nor2_ntp_static_vdd nor2_ntp_static_out sky130_fd_sc_hd__o21a_4") in deck
    # Loads hang on the and2_4 output only, one include per cell.
    assert sum("ao22_static_out" in line and "inv_4" in line for line in deck) == compare.LOADS
    assert not any("ao22_static_stage1" in line and "inv_4" in line for line in deck)
    assert sum(line.startswith(".include") and "buf_2" in line for line in deck) == 1


def test_deck_drives_inverter_benches_through_inv_2():
    included = {cell: Path(f"/netlists/{cell}.spice") for cell in compare.cells(compare.PAIRS)}
    deck = compare.deck(Path("/models/sky130.lib.spice"), included, compare.PAIRS).splitlines()
    # Complements of the buf_2 ramps, so each pin rises at 0.5 ns (CLK) and 1.5 ns (data).
    assert "vclk_ramp  clk_ramp  0 pwl(0n 0 0.5n 0 0.6n 1.8 3n 1.8 3.1n 0)" in deck
    assert "vclock_fall clock_fall 0 pwl(0n 1.8 0.5n 1.8 0.6n 0 3n 0 3.1n 1.8)" in deck
    assert "vdata_fall  data_fall  0 pwl(0n 1.8 1.5n 1.8 1.6n 0 4n 0 4.1n 1.8)" in deck
    name = "nand2_domino_greatest"
    assert (f"x{name}_clk_driver clock_fall 0 0 {name}_clock_vdd {name}_clock_vdd {name}_clk "
            "sky130_fd_sc_hd__inv_2") in deck
    assert (f"x{name}_in_driver data_fall 0 0 {name}_input_vdd {name}_input_vdd {name}_in "
            "sky130_fd_sc_hd__inv_2") in deck
    assert f"vclock_{name} {name}_clock_vdd 0 1.8" in deck
    assert f"vinput_{name} {name}_input_vdd 0 1.8" in deck
    assert f"cload_{name} {name}_out 0 0.12p" in deck
    assert "cload_nor2_static_least nor2_static_least_out 0 0.0005p" in deck
    assert (f"meas tran {name}_delay trig v(data_fall) val=0.9 fall=1 "
            f"targ v({name}_out) val=0.9 rise=1") in deck
    assert (f"meas tran {name}_clock_supply_integral integ i(vclock_{name}) "
            "from=0.4n to=5.0n") in deck
    assert (f"meas tran {name}_input_rise_integral integ i(vinput_{name}) "
            "from=0.4n to=2.9n") in deck
    # The kit side has no clock inverter, and no inverter bench has inv_4 loads.
    assert not any("ao22_static_greatest_clk" in line or "vclock_ao22_static" in line for line in deck)
    assert not any("_least_load" in line or "_greatest_load" in line for line in deck)
    assert ("xao22_static_greatest2 ao22_static_greatest_stage1 tie 0 0 ao22_static_greatest_vdd "
            "ao22_static_greatest_vdd ao22_static_greatest_out sky130_fd_sc_hd__and2_4") in deck


def test_deck_holds_the_benches_of_wanted_measures_alone():
    included = {cell: Path(f"/netlists/{cell}.spice") for cell in compare.cells(compare.PAIRS)}
    deck = compare.deck(Path("/models/sky130.lib.spice"), included, compare.PAIRS,
                        names=("nor2_static_least_delay",)).splitlines()
    instances = [line.split()[0] for line in deck if line.startswith("x")]
    assert instances == ["xnor2_static_least_in_driver", "xnor2_static_least1"]
    assert [line for line in deck if line.startswith("meas ")] == [
        "meas tran nor2_static_least_delay trig v(data_fall) val=0.9 fall=1 "
        "targ v(nor2_static_least_out) val=0.9 rise=1"]


@pytest.mark.parametrize("stop_ns, passes", [(4.99, False), (5.0, True)])
def test_window_past_the_stop_fails(stop_ns, passes):
    # ngspice ends an integral at the stop without an error. The window ends at 5 ns.
    included = {cell: Path(f"/netlists/{cell}.spice") for cell in compare.cells((NAND2,))}
    names = ("nand2_domino_greatest_clock_supply_integral",)
    if passes:
        compare.deck(Path("/models/sky130.lib.spice"), included, (NAND2,), stop_ns=stop_ns,
                     names=names)
    else:
        with pytest.raises(compare.CompareError,
                           match=f"{names[0]} reads to 5 ns, past the run's stop at 4.99 ns"):
            compare.deck(Path("/models/sky130.lib.spice"), included, (NAND2,), stop_ns=stop_ns,
                         names=names)


def test_inverter_loads_are_the_ends_of_the_tables():
    assert compare.INVERTER_LOADS == (("least", 0.0005), ("greatest", 0.12))


# ------------------------------------------------------------------------------
#  Arithmetic
# ------------------------------------------------------------------------------
def test_energy_and_capacitance_of_round_numbers():
    # ngspice integrates -100 fC through the source, and 100 fC x 1.8 V is 180 fJ.
    assert compare.supply_energy(-1.0e-13, 1.8) == pytest.approx(1.8e-13, rel=1e-12)
    # 9 fC over a 1.8 V swing is 5 fF.
    assert compare.pin_capacitance(9e-15, 0.0, 1.8, 1.8) == pytest.approx(5e-15, rel=1e-12)
    # 1 nA delivered over 4.6 ns at 1.8 V is 8.28e-18 J.
    assert compare.leakage_energy(-1e-9, 4.6e-9, 1.8) == pytest.approx(8.28e-18, rel=1e-12)


@pytest.mark.parametrize(
    "name, delay_ps, energy_fj, input_ff",
    [
        # 132.6456 fC x 1.8 V; 10.41993 fC / (1.8 V + 2.64 uV)
        ("nand2_domino", 109.7559, 238.7621, 5.7888),
        # 103.2989 fC x 1.8 V; 4.881647 fC / 1.8 V
        ("nand2_static", 255.0312, 185.9380, 2.7120),
        # 131.5820 fC x 1.8 V; 10.50699 fC / (1.8 V + 5.93 uV)
        ("nor2_domino", 104.2552, 236.8476, 5.8372),
        # 113.5199 fC x 1.8 V; 9.126974 fC / 1.799984 V
        ("nor2_static", 179.2167, 204.3358, 5.0706),
    ],
)
def test_figures_of_the_good_case(name, delay_ps, energy_fj, input_ff):
    figure = compare.figures(good_results(), name, 1.0)
    assert figure.delay_ps == pytest.approx(delay_ps, abs=1e-4)
    assert figure.energy_fj == pytest.approx(energy_fj, abs=1e-4)
    assert figure.input_ff == pytest.approx(input_ff, abs=1e-4)


def test_clock_capacitance_of_each_pair():
    results = good_results()
    # 13.19880 fC / 1.799998 V and 14.64308 fC / 1.799994 V
    assert compare.clock_capacitance_ff(results, NAND2) == pytest.approx(7.3327, abs=1e-4)
    assert compare.clock_capacitance_ff(results, NOR2) == pytest.approx(8.1351, abs=1e-4)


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


@pytest.mark.parametrize("name", ["nand2_domino", "nor2_static", "nand2_domino_greatest"])
@pytest.mark.parametrize(
    "state, level, passes",
    [
        ("idle", 0.179, True), ("idle", 0.181, False),
        ("evaluated", 1.621, True), ("evaluated", 1.619, False),
        ("restored", 0.179, True), ("restored", 0.181, False),
    ],
)
def test_output_state_limits(name, state, level, passes):
    # Low is under 10% of 1.8 V (0.18 V), high over 90% (1.62 V).
    results = dict(good_results(), **{f"{name}_output_{state}": level})
    if passes:
        compare.check_states(results, name, 1.8)
    else:
        with pytest.raises(compare.CompareError, match=f"{name} output is {level} V when {state}"):
            compare.check_states(results, name, 1.8)


def test_delay_not_positive_fails():
    results = dict(good_results(), nor2_static_delay=-1e-12)
    compare.figures(results, "nand2_static", 1.0)
    with pytest.raises(compare.CompareError, match="nor2_static_delay .* is not positive"):
        compare.figures(results, "nor2_static", 1.0)


def round_bench(**changed: float) -> dict[str, float]:
    """An inverter bench named cell of round, unequal figures, output states good."""
    values = dict(delay=300e-12, driver_delay=50e-12, supply_integral=-100e-15,
                  clock_supply_integral=-20e-15, input_supply_integral=-10e-15,
                  input_rise_integral=-15e-15, output_idle=0.0, output_evaluated=1.8,
                  output_restored=0.0)
    values.update(changed)
    return {f"cell_{key}": value for key, value in values.items()}


def test_inverter_figures_of_round_numbers():
    domino = compare.inverter_figures(round_bench(), "cell", True)
    assert domino.delay_ps == pytest.approx(300.0, abs=1e-9)
    assert domino.driver_delay_ps == pytest.approx(50.0, abs=1e-9)
    # 100 fC x 1.8 V, 20 fC x 1.8 V, 10 fC x 1.8 V and 15 fC x 1.8 V
    assert domino.energy_fj == pytest.approx(180.0, abs=1e-9)
    assert domino.clock_fj == pytest.approx(36.0, abs=1e-9)
    assert domino.input_fj == pytest.approx(18.0, abs=1e-9)
    assert domino.input_rise_fj == pytest.approx(27.0, abs=1e-9)
    # The clock inverter's 36 fJ once: 216 fJ, not 252 fJ.
    assert domino.with_clock_fj == pytest.approx(216.0, abs=1e-9)
    static = compare.inverter_figures(round_bench(), "cell", False)
    assert static.clock_fj is None
    assert static.with_clock_fj == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize(
    "name, clocked, delay_ps, driver_ps, energy_fj, with_clock_fj",
    [
        # 280.7844 fC x 1.8 V; plus the clock inverter's 18.39005 fC x 1.8 V
        ("nand2_domino_greatest", True, 279.4102, 54.2212, 505.4119, 538.5140),
        # 61.4094 fC x 1.8 V; plus 19.92311 fC x 1.8 V
        ("nor2_domino_least", True, 105.2828, 54.5855, 110.5369, 146.3985),
        # 43.27645 fC x 1.8 V, no clock
        ("nor2_static_least", False, 159.9338, 57.6774, 77.8976, 77.8976),
    ],
)
def test_inverter_figures_of_the_good_case(name, clocked, delay_ps, driver_ps, energy_fj,
                                           with_clock_fj):
    figure = compare.inverter_figures(good_results(), name, clocked)
    assert figure.delay_ps == pytest.approx(delay_ps, abs=1e-4)
    assert figure.driver_delay_ps == pytest.approx(driver_ps, abs=1e-4)
    assert figure.energy_fj == pytest.approx(energy_fj, abs=1e-4)
    assert figure.with_clock_fj == pytest.approx(with_clock_fj, abs=1e-4)


def test_each_pair_has_both_loads_in_order():
    for pair in TWO_PAIRS:
        driven = compare.inverter_pairs(good_results(), pair)
        assert [each.load_pf for each in driven] == [0.0005, 0.12]
        assert all(each.static.clock_fj is None and each.domino.clock_fj > 0 for each in driven)
    least, greatest = compare.inverter_pairs(good_results(), NAND2)
    # 62.77521 fC and 280.7844 fC x 1.8 V: the 0.12 pF bench is not the 0.0005 pF one.
    assert least.domino.energy_fj == pytest.approx(112.9954, abs=1e-4)
    assert greatest.domino.energy_fj == pytest.approx(505.4119, abs=1e-4)


@pytest.mark.parametrize(
    "delay_ps, driver_ps, words",
    [
        (300, 50, None),
        (50, 300, r"cell_driver_delay = 3e-10 s is not between 0 and cell_delay = 5e-11 s"),
        (300, 300, r"cell_driver_delay = 3e-10 s is not between 0"),
        # Timed from the inverter input's rise at 4 ns, the output's rise comes first.
        (-2400, 50, r"cell_delay = -2.4e-09 s is not positive"),
        (300, -10, r"cell_driver_delay = -1e-11 s is not between 0"),
    ],
)
def test_swapped_delay_edges_fail(delay_ps, driver_ps, words):
    results = round_bench(delay=delay_ps * 1e-12, driver_delay=driver_ps * 1e-12)
    if words is None:
        compare.inverter_figures(results, "cell", True)
    else:
        with pytest.raises(compare.CompareError, match=words):
            compare.inverter_figures(results, "cell", True)


@pytest.mark.parametrize("key", ["supply_integral", "clock_supply_integral",
                                 "input_supply_integral", "input_rise_integral"])
def test_inverter_bench_supply_without_charge_fails(key):
    # A source integrating to a positive charge took charge back over the window.
    with pytest.raises(compare.CompareError, match="delivered no charge"):
        compare.inverter_figures(round_bench(**{key: 20e-15}), "cell", True)


def test_precharged_output_at_evaluation_fails():
    # CLK fed by the uncomplemented ramp stays low while the data input rises.
    with pytest.raises(compare.CompareError, match="cell output is 0 V when evaluated"):
        compare.inverter_figures(round_bench(output_evaluated=0.0), "cell", True)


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


def test_area_sums_unequal_cells_in_either_order():
    sizes = {"cell_good": (4.14, 2.72), "cell_good_longer": (6.9, 5.44)}
    small = compare.Gate("cell_good", "", "A X", "A")
    large = compare.Gate("cell_good_longer", "", "A X", "A")
    # 11.2608 + 37.536 um2
    assert compare.total_area(sizes, (small, large)) == pytest.approx(48.7968, abs=1e-9)
    assert compare.total_area(sizes, (large, small)) == pytest.approx(48.7968, abs=1e-9)
    assert compare.total_area(sizes, (small,)) == pytest.approx(11.2608, abs=1e-9)


def test_project_and_kit_areas():
    kit = load_kit()
    size = lambda cell: compare.read_lef_size(compare.lef_path(cell, kit), cell)
    sizes = {cell: size(cell) for pair in compare.PAIRS for cell in (gate.cell for gate in pair.kit)}
    # A domino cell's LEF is its stick diagram's sites of 0.46 by 5.44 um.
    for cell in ("dnand2_kp_4", "dnor2_kp_4"):
        sites = parse(ROOT / "cells" / cell / f"{cell}.stick").sites
        assert np.prod(size(cell)) == pytest.approx(sites * 0.46 * 5.44, abs=1e-3)
    # usdyn design, section 1: 11.26, 15.01 and 26.28 um2.
    assert compare.total_area(sizes, NAND2.kit) == pytest.approx(11.2608, abs=1e-4)
    assert compare.total_area(sizes, NOR2.kit) == pytest.approx(15.0144, abs=1e-4)
    assert compare.total_area(sizes, AO22.kit) == pytest.approx(26.2752, abs=1e-4)


def test_missing_netlist_names_the_extraction(tmp_path):
    with pytest.raises(compare.CompareError,
                       match="run `signoff extract signoff/usdyn.toml dnand2_kp_4` first"):
        compare.netlist(tmp_path, "dnand2_kp_4", NAND2.domino.ports)


def test_missing_netlists_named_together(tmp_path):
    folder = fake_netlists(tmp_path, leave_out=("dao22_kp_4", "sky130_fd_sc_hd__and2_4"))
    with pytest.raises(compare.CompareError,
                       match=r"dao22_kp_4.spice, .*sky130_fd_sc_hd__and2_4.spice: no such file; "
                             r"run `signoff extract signoff/usdyn.toml dao22_kp_4 "
                             r"sky130_fd_sc_hd__and2_4` from the project root first"):
        compare.netlists(folder, compare.PAIRS)
    assert set(compare.netlists(folder, TWO_PAIRS)) == set(compare.cells(TWO_PAIRS))
    folder = fake_netlists(tmp_path / "ntp", leave_out=("dnor2_ntp_4",))
    with pytest.raises(compare.CompareError,
                       match=r"run `signoff extract signoff/usdyn.toml dnor2_ntp_4` from"):
        compare.netlists(folder, compare.PAIRS)


def test_netlist_with_other_port_order_fails(tmp_path):
    (tmp_path / f"{compare.LOAD}.spice").write_text(
        f".subckt {compare.LOAD} A VGND VNB VPWR VPB Y\n.ends\n")
    with pytest.raises(compare.CompareError, match="ports are 'A VGND VNB VPWR VPB Y'"):
        compare.netlist(tmp_path, compare.LOAD, "A VGND VNB VPB VPWR Y")


# ------------------------------------------------------------------------------
#  Command line and ngspice failures
# ------------------------------------------------------------------------------
def test_cli_default_needs_every_pair(tmp_path):
    folder = fake_netlists(tmp_path / "extracted", leave_out=("dao22_kp_4",))
    report = tmp_path / "kit-comparison.md"
    ngspice = fake_ngspice(tmp_path, "compare_ngspice_good")
    result = run_compare("--extracted", str(folder), "--run-dir", str(tmp_path / "run"),
                         "--out", str(report), "--ngspice", str(ngspice))
    assert result.returncode == 1
    assert "run `signoff extract signoff/usdyn.toml dao22_kp_4` from the project root" in result.stderr
    assert not report.exists() and not (tmp_path / "run").exists()


def test_cli_writes_the_report_of_two_pairs(tmp_path):
    folder = fake_netlists(tmp_path / "extracted", TWO_PAIRS)
    report = tmp_path / "kit-comparison.md"
    ngspice = fake_ngspice(tmp_path, "compare_ngspice_good")
    result = run_compare(*TWO_PAIR_OPTIONS, "--extracted", str(folder), "--run-dir", str(tmp_path / "run"),
                         "--out", str(report), "--ngspice", str(ngspice))
    assert result.returncode == 0, result.stderr
    text = report.read_text()
    assert text.splitlines()[0] == "<!-- Generated by usdyn/reports/compare.py with `make compare`; do not edit. -->"
    assert "`python -m usdyn.reports.compare --pair dnand2_kp_4 --pair dnor2_kp_4`, the last step" in text
    assert ("leaves out dnand2_ntp_4 against and3_4, dnor2_ntp_4 against o21a_4 and dao22_kp_4 "
            "against a22o_4 + and2_4.") in text
    assert "Section 7 compares" not in text and "NTP cell has the side inputs" not in text
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    assert f"This report was written at commit {commit}, with " in text
    assert "section tt of the\nmodel library PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice and" in text
    assert "| delay, input 50% to output 50% | 104.3 ps   | 179.2 ps  | 0.58  |" in text
    assert "nor2_static_delay_ps = 179.22" in result.stdout
    lines = text.splitlines()
    titles = [line for line in lines if line.startswith("## ")]
    assert titles == ["## 1 Scope", "## 2 Run", "## 3 Bench", "## 4 Results", "## 5 Method",
                      "## 6 Inverter drivers and the clock driver", "## 7 Row cells"]
    assert "### 6.2 dnor2_kp_4 against o21a_4" in lines
    assert ("| energy per evaluation with the clock driver | 0.12 pF   | 539.1 fJ   | 471.9 fJ "
            "| 1.14  |") in lines
    assert ("| clock inv_2 energy                          | 0.0005 pF | 35.9 fJ    | none     "
            "| none  |") in lines
    assert "nor2_domino_greatest_with_clock_fj = 539.15" in result.stdout
    assert "nor2_static_least_with_clock_fj = 77.90" in result.stdout


@pytest.mark.parametrize(
    "fake, words",
    [
        ("compare_ngspice_failed", "nor2_domino_delay trig"),
        ("compare_ngspice_failed_inverter", "nor2_domino_greatest_clock_supply_integral integ"),
        ("compare_ngspice_quit", "compare: measure nor2_static_delay failed"),
        ("compare_ngspice_silent", "ngspice wrote no results"),
        ("compare_ngspice_error", "ngspice says 'Error: no such device or model name xnor2_domino'"),
    ],
)
def test_cli_fails_on_bad_ngspice_run(tmp_path, fake, words):
    folder = fake_netlists(tmp_path / "extracted", TWO_PAIRS)
    report = tmp_path / "kit-comparison.md"
    result = run_compare(*TWO_PAIR_OPTIONS, "--extracted", str(folder), "--run-dir", str(tmp_path / "run"),
                         "--out", str(report), "--ngspice", str(fake_ngspice(tmp_path, fake)))
    assert result.returncode != 0
    assert "usdyn.reports.compare: error:" in result.stderr and words in result.stderr
    assert not report.exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(compare.CompareError, match="no sky130A models under .*nokit"):
        compare.simulate(tmp_path / "run", EXTRACTED, (NAND2,))
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("name", ["nand2_domino_delay", "nand2_domino_greatest_delay"])
def test_real_failed_measure_stops_the_run(tmp_path, name):
    """ngspice itself, about 6 s. The run of one bench stops at 1 ns, before A rises."""
    with pytest.raises(compare.CompareError,
                       match=f"(?s)ngspice exited 1.*compare: measure {name} failed"):
        compare.simulate(tmp_path, EXTRACTED, (NAND2,), stop_ns=1.0, names=(name,))


# ------------------------------------------------------------------------------
#  Commit and model library
# ------------------------------------------------------------------------------
def git(folder: Path, *arguments: str) -> str:
    return subprocess.run(["git", "-c", "user.name=usdyn", "-c", "user.email=usdyn@example.invalid",
                           *arguments], cwd=folder, capture_output=True, text=True,
                          check=True).stdout.strip()


@pytest.fixture
def repository(tmp_path) -> Path:
    """A repository of one commit holding a source file and the report."""
    folder = tmp_path / "repository"
    (folder / "doc").mkdir(parents=True)
    (folder / "source.txt").write_text("first\n")
    (folder / "doc" / "kit-comparison.md").write_text("report\n")
    git(folder, "init", "-q")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "first")
    return folder


def test_clean_tree_names_its_commit(repository):
    (repository / "untracked.txt").write_text("not tracked\n")
    tree = compare.tree_state(repository, repository / "doc" / "kit-comparison.md")
    assert tree == compare.Tree(git(repository, "rev-parse", "HEAD"), False)


def test_changed_report_alone_leaves_the_tree_clean(repository):
    report = repository / "doc" / "kit-comparison.md"
    report.write_text("rewritten\n")
    assert not compare.tree_state(repository, report).changed
    assert compare.tree_state(repository, repository / "doc" / "other.md").changed


@pytest.mark.parametrize("change", ["edit", "stage", "rename"])
def test_changed_tracked_file_is_named(repository, change):
    if change == "rename":
        git(repository, "mv", "source.txt", "moved.txt")
    else:
        (repository / "source.txt").write_text("second\n")
        if change == "stage":
            git(repository, "add", "source.txt")
    assert compare.tree_state(repository, repository / "doc" / "kit-comparison.md").changed


def test_rename_origin_is_not_a_path(repository):
    # The report here is moved.txt, the target of the rename.
    git(repository, "mv", "source.txt", "moved.txt")
    assert not compare.tree_state(repository, repository / "moved.txt").changed


def test_garbled_status_fails(repository, monkeypatch):
    head = "0123456789abcdef0123456789abcdef01234567\n"
    monkeypatch.setattr(provenance, "command",
                        lambda arguments, folder: head if "rev-parse" in arguments else "M\n")
    with pytest.raises(compare.CompareError, match="git status printed 'M', not a status line"):
        compare.tree_state(repository, repository / "doc" / "kit-comparison.md")


def test_folder_outside_a_repository_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="git rev-parse HEAD failed in"):
        compare.tree_state(tmp_path, tmp_path / "kit-comparison.md")


def test_missing_git_fails(repository, monkeypatch):
    monkeypatch.setenv("PATH", str(repository / "doc"))
    with pytest.raises(compare.CompareError, match="git is not installed"):
        compare.tree_state(repository, repository / "doc" / "kit-comparison.md")


def test_garbled_commit_fails(repository, monkeypatch):
    monkeypatch.setattr(provenance, "command", lambda arguments, folder: "HEAD\n")
    with pytest.raises(compare.CompareError, match="git rev-parse HEAD printed 'HEAD', not a commit"):
        compare.tree_state(repository, repository / "doc" / "kit-comparison.md")


@pytest.mark.parametrize("changed, words", [
    (False, "with no uncommitted change in tracked files but this report."),
    (True, "with uncommitted changes in tracked files."),
])
def test_report_names_commit_and_model_library(tmp_path, changed, words):
    sizes = {"dnand2_kp_4": (6.9, 5.44), "sky130_fd_sc_hd__and3_4": (4.14, 2.72)}
    run = compare.Run(tmp_path / "run", "ngspice-45", Kit(tmp_path / "kit"), good_results())
    text = compare.report(run, compare.outcomes(run, (NAND2,), sizes), sizes,
                          compare.Tree("0123456789abcdef0123456789abcdef01234567", changed))
    lines = text.splitlines()
    assert f"This report was written at commit 0123456789abcdef0123456789abcdef01234567, {words}" in lines
    assert "model library PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice and the netlists that" in lines
    assert "## 6 Inverter drivers and the clock driver" in lines
    assert "### 6.1 dnand2_kp_4 against and3_4" in lines


def test_cli_without_git_writes_no_report(tmp_path):
    report = tmp_path / "kit-comparison.md"
    result = subprocess.run([sys.executable, "-m", "usdyn.reports.compare", "--out", str(report),
                             "--run-dir", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": str(tmp_path), "PDK_ROOT": "/opt/pdk"})
    assert result.returncode == 1
    assert "git is not installed" in result.stderr and not report.exists()
    assert not (tmp_path / "run").exists()


# ------------------------------------------------------------------------------
#  Delay cross-check
# ------------------------------------------------------------------------------
def rising_crossing(time: np.ndarray, value: np.ndarray, level: float, after: float = 0.0) -> float:
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level) & (time[1:] > after))[0]
    assert index.size, f"no rising crossing of {level} V after {after} s"
    first = index[0]
    step = (level - value[first]) / (value[first + 1] - value[first])
    return float(time[first] + step * (time[first + 1] - time[first]))


@pytest.mark.parametrize("pair", compare.PAIRS, ids=lambda pair: pair.key)
def test_delay_against_a_tenth_of_the_step(tmp_path, pair):
    """Two ngspice runs of one pair, about 30 s. The comparison's measures against numpy
    crossings on waveforms written with a tenth of its maximum step."""
    delays = tuple(f"{compare.bench(pair, side)}_delay" for side in compare.SIDES)
    main = compare.simulate(tmp_path / "main", EXTRACTED, (pair,), names=delays)
    # Stop the fine run at 2.2 ns, after both outputs pass 50%.
    fine = compare.simulate(tmp_path / "fine", EXTRACTED, (pair,),
                            max_step_ps=compare.MAX_STEP_PS / 10, waveforms="waves.txt",
                            stop_ns=2.2, names=delays)
    columns = np.loadtxt(tmp_path / "fine" / "waves.txt")
    half = compare.SUPPLY_V / 2
    # wrdata writes a time and a value column for each input and output in turn.
    for index, name in enumerate(delays):
        time = columns[:, 0]
        start = rising_crossing(time, columns[:, 4 * index + 1], half)
        end = rising_crossing(time, columns[:, 4 * index + 3], half, after=start)
        assert end - start == pytest.approx(main.results[name], rel=0.03), name
        assert fine.results[name] == pytest.approx(main.results[name], rel=0.03), name


# ------------------------------------------------------------------------------
#  NTP cells against their keeper twins
# ------------------------------------------------------------------------------
def outcome(pair: compare.Pair, delay_ps: float, energy_fj: float, input_ff: float,
            clock_ff: float, area_um2: float) -> compare.Outcome:
    """An outcome whose domino figures are the given ones; the kit side is a copy."""
    figure = compare.Figures(delay_ps, 40.0, energy_fj, 0.01, input_ff, area_um2)
    return compare.Outcome(pair, figure, figure, clock_ff, ())


FASTER = (100.0, 220.0, 6.0, 6.5, 35.0)      # delay, energy, input, CLK, area
SLOWER = (125.0, 240.0, 5.0, 8.0, 37.5)


@pytest.mark.parametrize(
    "ntp_values, keeper_values, ratios",
    [
        # 100/125, 220/240, 6/5, 6.5/8 and 35/37.5
        (FASTER, SLOWER, ["0.80", "0.92", "1.20", "0.81", "0.93"]),
        # 125/100, 240/220, 5/6, 8/6.5 and 37.5/35
        (SLOWER, FASTER, ["1.25", "1.09", "0.83", "1.23", "1.07"]),
    ],
    ids=["ntp-less", "ntp-greater"],
)
def test_twin_rows_give_the_ntp_cell_over_its_twin(ntp_values, keeper_values, ratios):
    rows = compare.twin_rows(outcome(NAND2_NTP, *ntp_values), outcome(NAND2, *keeper_values))
    assert [row[0] for row in rows] == ["delay, input 50% to output 50%", "energy per evaluation",
                                       "input capacitance", "CLK capacitance", "area"]
    assert [row[3] for row in rows] == ratios
    assert rows[0][1:3] == (f"{ntp_values[0]:.1f} ps", f"{keeper_values[0]:.1f} ps")
    assert rows[3][1:3] == (f"{ntp_values[3]:.2f} fF", f"{keeper_values[3]:.2f} fF")


@pytest.mark.parametrize(
    "ntp, keeper, words",
    [
        (NAND2_NTP, NOR2, "dnor2_kp_4 is not the keeper twin of dnand2_ntp_4"),
        (NOR2, NAND2, "dnand2_kp_4 is not the keeper twin of dnor2_kp_4"),
        (NAND2, NAND2_NTP, "dnand2_ntp_4 is not the keeper twin of dnand2_kp_4"),
    ],
)
def test_twin_rows_of_other_cells_fail(ntp, keeper, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.twin_rows(outcome(ntp, *FASTER), outcome(keeper, *SLOWER))


def test_twins_found_in_either_order():
    nand2, nand2_ntp = outcome(NAND2, *SLOWER), outcome(NAND2_NTP, *FASTER)
    nor2, nor2_ntp = outcome(NOR2, *FASTER), outcome(NOR2_NTP, *SLOWER)
    assert compare.twins([nand2, nand2_ntp, nor2, nor2_ntp]) == [(nand2_ntp, nand2), (nor2_ntp, nor2)]
    assert compare.twins([nor2_ntp, nand2_ntp, nor2, nand2]) == [(nor2_ntp, nor2), (nand2_ntp, nand2)]
    assert compare.twins([nand2, nor2_ntp]) == [(nor2_ntp, None)]
    assert compare.twins([nand2, nor2, outcome(AO22, *FASTER)]) == []


def test_twin_section_names_a_missing_twin():
    results = [outcome(NAND2, *SLOWER), outcome(NAND2_NTP, *FASTER), outcome(NOR2_NTP, *SLOWER)]
    lines = compare.twin_section(results, 7)
    assert lines[0] == "## 7 NTP cells against their keeper twins"
    assert "### 7.1 dnand2_ntp_4 against dnand2_kp_4" in lines
    assert not any(line.startswith("### 7.2") for line in lines)
    assert ("This run leaves out dnor2_kp_4, the keeper twin of dnor2_ntp_4, so dnor2_ntp_4 "
            "has no table here.") in lines
    assert compare.twin_section([outcome(NAND2, *SLOWER)], 7) == []


def test_cli_writes_the_twin_section(tmp_path):
    folder = fake_netlists(tmp_path / "extracted", TWINS)
    report = tmp_path / "kit-comparison.md"
    ngspice = fake_ngspice(tmp_path, "compare_ngspice_good", twin_text())
    result = run_compare(*TWIN_OPTIONS, "--extracted", str(folder), "--run-dir", str(tmp_path / "run"),
                         "--out", str(report), "--ngspice", str(ngspice))
    assert result.returncode == 0, result.stderr
    lines = report.read_text().splitlines()
    titles = [line for line in lines if line.startswith("## ")]
    assert titles == ["## 1 Scope", "## 2 Run", "## 3 Bench", "## 4 Results", "## 5 Method",
                      "## 6 Inverter drivers and the clock driver",
                      "## 7 NTP cells against their keeper twins", "## 8 Row cells"]
    assert "Section 7 compares each NTP cell with its keeper twin." in lines
    assert any(line.startswith("| dnand2_ntp_4 ") and "| NTP " in line for line in lines)
    assert any(line.startswith("| dnand2_kp_4 ") and "| feedback keeper " in line for line in lines)
    assert "### 4.2 dnand2_ntp_4 against and3_4" in lines
    assert "### 6.2 dnand2_ntp_4 against and3_4" in lines
    start = lines.index("### 7.1 dnand2_ntp_4 against dnand2_kp_4")
    delay = next(line for line in lines[start:] if line.startswith("| delay"))
    # 120.0 ps over the twin's 109.7559 ps
    assert [cell.strip() for cell in delay.strip("|").split("|")] == [
        "delay, input 50% to output 50%", "120.0 ps", "109.8 ps", "1.09"]
    assert "nand2_ntp_domino_delay_ps = 120.00" in result.stdout


# ------------------------------------------------------------------------------
#  Row cells by area
# ------------------------------------------------------------------------------
def test_row_cell_section_follows_the_last_section():
    text = compare.row_cell_section("# title\n\n## 1 Scope\n\ntext\n\n## 5 Method\n\nmore\n",
                                    load_kit())
    assert "## 6 Row cells" in text
    row = next(line for line in text.splitlines() if line.startswith("| inv_4 "))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert float(cells[4]) == pytest.approx(float(cells[1]) / float(cells[3]), abs=0.01)


def test_row_cell_section_needs_numbered_sections():
    with pytest.raises(compare.CompareError, match="no numbered section"):
        compare.row_cell_section("# title\n\ntext\n", load_kit())
