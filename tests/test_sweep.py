# ==============================================================================
#  test_sweep.py  ·  the keeper study's picks, crossings and outputs
# ==============================================================================

from __future__ import annotations

import shutil
import subprocess
import tomllib

import pytest

from usdyn.benches import common, keeper, sweep
from usdyn.indices import LOADS_PF, SLEWS_NS
from usdyn.liberty import reader as liberty_reader
from usdyn.sources import ROOT, load_cell, load_corners, load_kit, load_template

CSV     = ROOT / "reports" / "sweep.csv"
LIBERTY = ROOT / "lib" / "usdyn__tt_025C_1v80.lib"
CASES   = ROOT / "tests" / "cases" / "sweep"


def arcs(a_ns: float, b_ns: float) -> dict:
    """Characteriser tables whose data arcs hold one delay each at every point."""
    table = lambda value: [[value] * len(LOADS_PF) for _ in SLEWS_NS]
    return {"arcs": [{"pin": "CLK", "type": "combinational", "cell_rise": table(9.0)},
                     {"pin": "A", "type": "combinational_rise", "cell_rise": table(a_ns)},
                     {"pin": "B", "type": "combinational_rise", "cell_rise": table(b_ns)}]}


def rows(pairs) -> list[dict]:
    return [{"snm_pct": margin, "delay_ps": delay, "s": f"{0.06 + 0.02 * index:.2f}"}
            for index, (margin, delay) in enumerate(pairs)]


# ------------------------------------------------------------------------------
#  Picks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("a_ns, b_ns, pin", [(0.2, 0.1, "A"), (0.1, 0.2, "B")])
def test_slowest_rise_takes_the_greatest_data_delay(a_ns, b_ns, pin):
    found = sweep.slowest_rise(arcs(a_ns, b_ns), common.STANDARD_SLEW_NS, common.STANDARD_LOAD_PF)
    assert found == (pin, max(a_ns, b_ns))


def test_slowest_rise_refuses_garbled_tables():
    broken = arcs(0.1, 0.2)
    broken["arcs"][1]["cell_rise"] = [[0.1]]
    with pytest.raises(sweep.SweepError, match="A arc has no cell_rise"):
        sweep.slowest_rise(broken, common.STANDARD_SLEW_NS, common.STANDARD_LOAD_PF)
    with pytest.raises(sweep.SweepError, match="no data arc"):
        sweep.slowest_rise({"arcs": []}, common.STANDARD_SLEW_NS, common.STANDARD_LOAD_PF)
    with pytest.raises(sweep.SweepError, match="not a Liberty index point"):
        sweep.slowest_rise(arcs(0.1, 0.2), 0.13, common.STANDARD_LOAD_PF)


@pytest.mark.parametrize("a_pf, b_pf, pin", [(0.006, 0.005, "A"), (0.005, 0.006, "B")])
def test_largest_cin_takes_the_greatest_pin(a_pf, b_pf, pin):
    data = {"pins": {"A": {"rise_capacitance": a_pf}, "B": {"rise_capacitance": b_pf}}}
    assert sweep.largest_cin(data, ["A", "B"]) == (pin, max(a_pf, b_pf))
    with pytest.raises(sweep.SweepError, match="no evaluating capacitance of C"):
        sweep.largest_cin(data, ["A", "C"])


# ------------------------------------------------------------------------------
#  Study
# ------------------------------------------------------------------------------
def test_delay_at_margin_interpolates_between_points():
    # 100 ps at 20% and 140 ps at 30%: 25% lies halfway, at 120 ps.
    found = rows([(30.0, 140.0), (20.0, 100.0)])
    assert sweep.delay_at_margin(found, 25.0) == pytest.approx(120.0)
    assert sweep.delay_at_margin(found, 19.9) is None
    assert sweep.delay_at_margin(found, 30.1) is None


def test_crossover_of_two_lines_in_either_order():
    # keeper 100 + 4 (m - 20) ps, NTP 110 + 2 (m - 20) ps: equal at m = 25.
    keeper = rows([(20.0, 100.0), (30.0, 140.0)])
    ntp = rows([(20.0, 110.0), (30.0, 130.0)])
    assert sweep.crossovers(keeper, ntp) == [pytest.approx(25.0)]
    assert sweep.crossovers(ntp, keeper) == [pytest.approx(25.0)]
    assert sweep.crossovers(keeper, rows([(20.0, 90.0), (30.0, 120.0)])) == []


def test_common_margins_span_both_curves():
    keeper = rows([(27.8, 96.0), (35.1, 108.0)])
    ntp = rows([(27.2, 96.0), (33.8, 100.0)])
    assert sweep.common_margins(keeper, ntp) == [28.0, 29.0, 30.0, 31.0, 32.0, 33.0]
    assert sweep.common_margins(ntp, keeper) == [28.0, 29.0, 30.0, 31.0, 32.0, 33.0]


def test_summary_reads_the_committed_table(capsys):
    assert sweep.main(["--summary"]) == 0
    printed = capsys.readouterr().out
    assert "dnand2: crossovers at margins" in printed and "dnor2 ntp: least s" in printed


def test_least_passing_s():
    found = rows([(24.9, 100.0), (25.0, 105.0), (26.0, 110.0)])
    assert sweep.least_passing(found) == pytest.approx(0.08)
    assert sweep.least_passing(rows([(24.0, 100.0)])) is None


# ------------------------------------------------------------------------------
#  The table
# ------------------------------------------------------------------------------
def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no sweep table; run make sweep"):
        sweep.read_csv(tmp_path / "sweep.csv")
    text = CSV.read_text()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(text.replace(",28.6,", ",28.6x,", 1) if ",28.6," in text
                       else text.replace(",", ",x", 1))
    with pytest.raises(sweep.SweepError, match="is not a number|columns"):
        sweep.read_csv(garbled)
    short = tmp_path / "short.csv"
    short.write_text(text.replace(",cin_pin", ""))
    with pytest.raises(sweep.SweepError, match="columns"):
        sweep.read_csv(short)


def test_table_holds_every_point():
    found = sweep.read_csv(CSV)
    stamp = "# Generated by usdyn/benches/sweep.py (make sweep) at commit"
    assert CSV.read_text().startswith(stamp)
    assert {(row["function"], row["style"], row["s"]) for row in found} == \
        {(point.function, point.style, f"{point.s:.2f}") for point in sweep.points()}


def chosen_s(cell: str) -> float:
    table = tomllib.loads((ROOT / "cells" / cell / "cell.toml").read_text())["cell"]
    return float(table.get("keeper_s", table.get("ntp_s")))


def chosen_row(cell: str) -> dict:
    s = chosen_s(cell)
    return next(row for row in sweep.read_csv(CSV) if row["cell"] == cell
                and abs(float(row["s"]) - s) < 1e-9)


CELLS = [cell for styles in sweep.FUNCTIONS.values() for cell in styles.values()]


@pytest.mark.parametrize("cell", CELLS)
def test_delay_at_the_chosen_s_agrees_with_the_liberty(cell):
    row = chosen_row(cell)
    library = liberty_reader.read(LIBERTY)
    output = liberty_reader.pin(liberty_reader.cell(library, cell), "Y")
    [arc] = [arc for arc in liberty_reader.arcs(output, library)
             if arc.related_pin == row["delay_pin"]]
    table = arc.tables["cell_rise"]
    i = list(table.index_1).index(common.STANDARD_SLEW_NS)
    j = list(table.index_2).index(common.STANDARD_LOAD_PF)
    assert float(row["delay_ps"]) == pytest.approx(table.values[i][j] * 1000, rel=0.05)


@pytest.mark.parametrize("cell", CELLS)
def test_snm_at_the_chosen_s_agrees_with_the_drawn_cell(cell, tmp_path):
    # Within one sweep step: the margin moves by as much between s and s + 0.02.
    # The sign-off's figure is the worst over its corners, so the drawn cell is
    # run again at the sweep's own corner and temperature.
    s = chosen_s(cell)
    found = {round(float(row["s"]), 2): float(row["snm_pct"]) for row in sweep.read_csv(CSV)
             if row["cell"] == cell}
    step = abs(found[round(s + 0.02, 2)] - found[round(s, 2)])
    corner = next(item for item in load_corners() if item.name == sweep.SNM_CORNER)
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract"
    drawn = keeper.run_bench("snm", cell, load_cell(cell), netlist, corner, sweep.SNM_TEMP,
                             tmp_path, load_kit().models)["margin_pct"]
    assert found[round(s, 2)] == pytest.approx(drawn, abs=step)


# ------------------------------------------------------------------------------
#  A point that fails extraction
# ------------------------------------------------------------------------------
def test_point_that_fails_extraction_is_named(tmp_path):
    source = tmp_path / "source"
    shutil.copytree(ROOT / "cells", source / "cells")
    shutil.copytree(ROOT / "signoff", source / "signoff")
    applied = subprocess.run(["git", "apply", str(CASES / "x_cut.patch")], cwd=source,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    point = sweep.Point("dnand2", "keeper", "dnand2_kp_4", 0.10)
    with pytest.raises(sweep.SweepError, match=r"dnand2 keeper s = 0.10 \(dnand2_kp_4\): "
                                               r"dnand2_kp_4 s0.10: signoff extract failed"):
        sweep.keeper_netlist(point, load_cell("dnand2_kp_4"), tmp_path / "point",
                             load_template().devices, source)
