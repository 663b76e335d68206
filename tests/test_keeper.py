# ==============================================================================
#  test_keeper.py  ·  keeper sizes, slacks and the flavour choice
# ==============================================================================

from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from usdyn import sources
from usdyn.benches import keeper

ROOT    = Path(__file__).resolve().parent.parent
DEVICES = sources.load_template().devices


@pytest.mark.parametrize("s, size", [(0.06, (0.42, 0.3)), (0.08, (0.42, 0.225)),
                                     (0.10, (0.42, 0.18)), (0.12, (0.42, 0.15)),
                                     (0.14, (0.49, 0.15))])
def test_keeper_size_keeps_w_over_l(s, size):
    assert keeper.keeper_size(s, 3.5, DEVICES) == size


def test_keeper_size_follows_the_template():
    """Least W and L and the grid come from the template's devices."""
    devices = sources.Devices(DEVICES.kinds, min_w_um=0.5, min_l_um=0.2, grid_um=0.01)
    assert keeper.keeper_size(0.2, 3.5, devices) == (0.7, 0.2)
    assert keeper.keeper_size(0.1, 3.5, devices) == (0.5, 0.29)      # 0.2857 up to the grid


# ------------------------------------------------------------------------------
#  Slack
# ------------------------------------------------------------------------------
LOW  = keeper.Row("snm", "snm", "margin_pct", 25.0, None, (), ())
HIGH = keeper.Row("pen", "eval", "penalty_pct", None, 10.0, (), ())
BOTH = keeper.Row("band", "share", "level_pct", 10.0, 20.0, (), ())


def test_slack_of_both_kinds_of_limit():
    assert keeper.slack(LOW, 30.0) == pytest.approx(0.2)
    assert keeper.slack(LOW, 24.9) < 0 < keeper.slack(LOW, 25.1)
    assert keeper.slack(HIGH, 10.1) < 0 < keeper.slack(HIGH, 9.9)


def test_slack_of_a_row_with_both_bounds():
    assert keeper.slack(BOTH, 9.9) < 0 < keeper.slack(BOTH, 10.1)
    assert keeper.slack(BOTH, 20.1) < 0 < keeper.slack(BOTH, 19.9)
    assert keeper.slack(BOTH, 11.0) == pytest.approx(0.1)       # nearer the min
    assert keeper.slack(BOTH, 19.0) == pytest.approx(0.05)      # nearer the max


def test_row_with_no_bound_fails():
    row = keeper.Row("none", "snm", "margin_pct", None, None, (), ())
    with pytest.raises(keeper.KeeperError, match="none: the row has neither min nor max"):
        keeper.slack(row, 1.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_unfinite_figure_fails(value):
    with pytest.raises(keeper.KeeperError, match="snm printed margin_pct"):
        keeper.slack(LOW, value)


def test_smallest_passing_in_any_order():
    ordered = {0.06: {"a": -0.1}, 0.08: {"a": 0.05}, 0.10: {"a": 0.2}}
    shuffled = {0.10: {"a": 0.2}, 0.06: {"a": -0.1}, 0.08: {"a": 0.05}}
    assert keeper.smallest_passing(ordered) == keeper.smallest_passing(shuffled) == 0.08
    with pytest.raises(keeper.KeeperError, match="no keeper strength"):
        keeper.smallest_passing({0.06: {"a": -0.1}})


# ------------------------------------------------------------------------------
#  Worst corner
# ------------------------------------------------------------------------------
CORNERS = ("ss_100C_1v60", "ff_n40C_1v95")


def worst_of(row: keeper.Row, values: tuple[float, float]) -> float:
    """The worst figure of one row whose two corners gave the values in order."""
    row = keeper.Row(row.name, row.bench, row.figure, row.minimum, row.maximum, CORNERS, (None,))
    results = {("pfet_01v8", 0.08, row.bench, corner, None): {row.figure: value}
               for corner, value in zip(CORNERS, values)}
    result = {"rows": [row], "flavours": ("pfet_01v8",), "strengths": (0.08,),
              "results": results}
    return keeper.worst_figures(result)[("pfet_01v8", 0.08)][row.name]


@pytest.mark.parametrize("values", [(26.0, 30.0), (30.0, 26.0)])
def test_worst_corner_of_a_min_row_in_both_orders(values):
    assert worst_of(LOW, values) == 26.0


@pytest.mark.parametrize("values", [(4.0, 8.0), (8.0, 4.0)])
def test_worst_corner_of_a_max_row_in_both_orders(values):
    assert worst_of(HIGH, values) == 8.0


@pytest.mark.parametrize("values", [(11.0, 19.0), (19.0, 11.0)])
def test_worst_corner_of_a_row_with_both_bounds_in_both_orders(values):
    assert worst_of(BOTH, values) == 19.0


def test_worst_over_temperatures_too():
    row = keeper.Row("snm", "snm", "margin_pct", 25.0, None, ("tt_025C_1v80",), (-40, 125))
    for values in ((27.0, 26.0), (26.0, 27.0)):
        results = {("pfet_01v8", 0.08, "snm", "tt_025C_1v80", temp): {"margin_pct": value}
                   for temp, value in zip(row.temps, values)}
        result = {"rows": [row], "flavours": ("pfet_01v8",), "strengths": (0.08,),
                  "results": results}
        assert keeper.worst_figures(result)[("pfet_01v8", 0.08)]["snm"] == 26.0


def test_missing_run_fails():
    row = keeper.Row("snm", "snm", "margin_pct", 25.0, None, CORNERS, (None,))
    result = {"rows": [row], "flavours": ("pfet_01v8",), "strengths": (0.08,),
              "results": {("pfet_01v8", 0.08, "snm", CORNERS[0], None): {"margin_pct": 30.0}}}
    with pytest.raises(keeper.KeeperError, match="snm: no snm run of pfet_01v8 at s = 0.08 "
                                                 "at ff_n40C_1v95"):
        keeper.worst_figures(result)


def test_row_with_no_corner_fails():
    row = keeper.Row("snm", "snm", "margin_pct", 25.0, None, (), (None,))
    result = {"rows": [row], "flavours": ("pfet_01v8",), "strengths": (0.08,), "results": {}}
    with pytest.raises(keeper.KeeperError, match="names no corner or temperature"):
        keeper.worst_figures(result)


# ------------------------------------------------------------------------------
#  Choice
# ------------------------------------------------------------------------------
def choice(first: float, second: float):
    strengths = (0.06, 0.08, 0.10)
    slacks = {}
    for flavour, worst in (("pfet_01v8", first), ("pfet_01v8_hvt", second)):
        for s in strengths:
            slacks[(flavour, s)] = {"snm": worst + s, "share": 1.0}
    return keeper.choose(slacks, ("snm",), strengths)


def test_flavour_with_larger_worst_slack_wins_in_both_orders():
    assert choice(0.10, 0.20)[:2] == ("pfet_01v8_hvt", 0.08)
    assert choice(0.20, 0.10)[:2] == ("pfet_01v8", 0.08)


def rows_choice(first: float, second: float):
    """Two binding rows of unequal slack, in the given order, and one loose row."""
    strengths = (0.06, 0.08)
    slacks = {}
    for flavour, extra in (("pfet_01v8", 0.0), ("pfet_01v8_hvt", 0.05)):
        for s in strengths:
            slacks[(flavour, s)] = {"snm": first + extra, "eval": second + extra, "share": 9.0}
    return keeper.choose(slacks, ("snm", "eval"), strengths)


@pytest.mark.parametrize("first, second", [(0.10, 0.30), (0.30, 0.10)])
def test_worst_binding_row_in_both_orders(first, second):
    flavour, s, summary = rows_choice(first, second)
    assert (flavour, s) == ("pfet_01v8_hvt", 0.08)
    assert summary["pfet_01v8"][1] == pytest.approx(0.10)
    assert summary["pfet_01v8_hvt"][1] == pytest.approx(0.15)


def test_row_outside_the_binding_ones_does_not_decide():
    strengths = (0.06, 0.08)
    slacks = {}
    for flavour, snm, share in (("pfet_01v8", 0.2, 0.01), ("pfet_01v8_hvt", 0.1, 5.0)):
        for s in strengths:
            slacks[(flavour, s)] = {"snm": snm, "share": share}
    assert keeper.choose(slacks, ("snm",), strengths)[:2] == ("pfet_01v8", 0.08)


def test_no_binding_row_fails():
    slacks = {("pfet_01v8", s): {"share": 0.1} for s in (0.06, 0.08)}
    with pytest.raises(keeper.KeeperError, match="pfet_01v8: no binding row among share"):
        keeper.choose(slacks, ("snm",), (0.06, 0.08))


def test_chosen_s_that_misses_a_row_fails():
    slacks = {("pfet_01v8", 0.06): {"snm": 0.1, "eval": 0.1},
              ("pfet_01v8", 0.08): {"snm": 0.1, "eval": -0.001}}
    with pytest.raises(keeper.KeeperError, match="pfet_01v8: s = 0.08 misses eval"):
        keeper.choose(slacks, ("snm", "eval"), (0.06, 0.08))


def test_chosen_s_on_the_limit_passes():
    slacks = {("pfet_01v8", 0.06): {"snm": 0.1}, ("pfet_01v8", 0.08): {"snm": 0.0}}
    assert keeper.choose(slacks, ("snm",), (0.06, 0.08))[:2] == ("pfet_01v8", 0.08)


def test_chosen_s_must_have_been_swept():
    slacks = {("pfet_01v8", 0.06): {"snm": -0.1}, ("pfet_01v8", 0.08): {"snm": 0.1}}
    with pytest.raises(keeper.KeeperError, match="s = 0.1 was not swept"):
        keeper.choose(slacks, ("snm",), (0.06, 0.08))


def test_missing_figure_fails():
    row = keeper.Row("snm_x", "snm", "margin_pct", 25.0, None, ("tt_025C_1v80",), (125,))
    result = {"rows": [row], "flavours": ("pfet_01v8",), "strengths": (0.08,),
              "results": {("pfet_01v8", 0.08, "snm", "tt_025C_1v80", 125): {"check_mv": 0.1}}}
    with pytest.raises(keeper.KeeperError, match="printed no margin_pct"):
        keeper.table(result)


def test_report_shows_both_bounds_of_a_row():
    row = keeper.Row("band", "share", "level_pct", 10.0, 20.0, ("tt_025C_1v80",), (None,))
    result = {"rows": [row], "flavours": ("pfet_01v8",), "strengths": (0.08,), "w_in_um": 3.5,
              "devices": DEVICES, "results": {("pfet_01v8", 0.08, "share", "tt_025C_1v80", None):
                          {"level_pct": 15.0}}}
    slacks = keeper.table(result)
    text = keeper.report("probe", result, slacks, ("pfet_01v8", 0.08, {}), "probe")
    assert "band (>= 10 and <= 20)" in text


# ------------------------------------------------------------------------------
#  Specification and cell.toml
# ------------------------------------------------------------------------------
def test_rows_of_the_specification():
    limits = sources.read_toml(sources.LIMITS, "specification")
    found = keeper.rows(limits, "dnand2_kp_4", sources.load_corners())
    assert {row.bench for row in found} == {"snm", "hold", "eval", "share"}
    hold = next(row for row in found if row.bench == "hold")
    assert hold.corners == ("ff_n40C_1v95", "sf_125C_1v95") and hold.temps == (125,)
    with pytest.raises(keeper.KeeperError, match="no bench row"):
        keeper.rows(limits, "nosuch_cell", sources.load_corners())


def test_cell_toml_round_trip():
    text = (ROOT / "cells" / "dnand2_kp_4" / "cell.toml").read_text()
    cell = sources.load_cell("dnand2_kp_4")
    assert tomllib.loads(keeper.toml_text(keeper.plain(cell.table))) == tomllib.loads(text)
    changed = keeper.variant(cell, "pfet_01v8_hvt", 0.06, DEVICES)
    device = next(device for device in changed["device"] if device["name"] == "keeper")
    assert (device["kind"], device["w_um"], device["l_um"]) == ("pfet_01v8_hvt", 0.42, 0.3)
    assert changed["cell"]["keeper_s"] == 0.06 and cell.get("keeper_s") == 0.08


@pytest.mark.parametrize("w_in", ["absent", 0, -3.5, "3.5", True])
def test_variant_needs_a_positive_input_width(w_in):
    table = keeper.plain(sources.load_cell("dnand2_kp_4").table)
    if w_in == "absent":
        del table["cell"]["w_in_um"]
    else:
        table["cell"]["w_in_um"] = w_in
    cell = sources.cell_of(table, "probe")
    with pytest.raises(keeper.KeeperError, match=r"probe: \[cell\] w_in_um is not a positive"):
        keeper.variant(cell, "pfet_01v8", 0.08, DEVICES)
