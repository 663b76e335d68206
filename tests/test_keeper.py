# ==============================================================================
#  test_keeper.py  ·  keeper sizes, slacks and the flavour choice
# ==============================================================================

from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from usdyn import keeper
from usdyn.characterise import corners

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("s, size", [(0.06, (0.42, 0.3)), (0.08, (0.42, 0.225)),
                                     (0.10, (0.42, 0.18)), (0.12, (0.42, 0.15)),
                                     (0.14, (0.49, 0.15))])
def test_keeper_size_keeps_w_over_l(s, size):
    assert keeper.keeper_size(s, 3.5) == size


def test_slack_of_both_kinds_of_limit():
    low = keeper.Row("snm", "snm", "margin_pct", 25.0, None, (), ())
    high = keeper.Row("pen", "eval", "penalty_pct", None, 10.0, (), ())
    assert keeper.slack(low, 30.0) == pytest.approx(0.2)
    assert keeper.slack(low, 24.9) < 0 < keeper.slack(low, 25.1)
    assert keeper.slack(high, 10.1) < 0 < keeper.slack(high, 9.9)


def test_smallest_passing_in_any_order():
    ordered = {0.06: {"a": -0.1}, 0.08: {"a": 0.05}, 0.10: {"a": 0.2}}
    shuffled = {0.10: {"a": 0.2}, 0.06: {"a": -0.1}, 0.08: {"a": 0.05}}
    assert keeper.smallest_passing(ordered) == keeper.smallest_passing(shuffled) == 0.08
    with pytest.raises(keeper.KeeperError, match="no keeper strength"):
        keeper.smallest_passing({0.06: {"a": -0.1}})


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


def test_rows_of_the_specification():
    limits = tomllib.loads((ROOT / "signoff" / "usdyn.limits.toml").read_text())
    found = keeper.rows(limits, "dnand2_kp_4", corners())
    assert {row.bench for row in found} == {"snm", "hold", "eval", "share"}
    hold = next(row for row in found if row.bench == "hold")
    assert hold.corners == ("ff_n40C_1v95",) and hold.temps == (125,)
    with pytest.raises(keeper.KeeperError, match="no bench row"):
        keeper.rows(limits, "nosuch_cell", corners())


def test_cell_toml_round_trip():
    text = (ROOT / "cells" / "dnand2_kp_4" / "cell.toml").read_text()
    cell = tomllib.loads(text)
    assert tomllib.loads(keeper.toml_text(cell)) == cell
    changed = keeper.variant(cell, "pfet_01v8_hvt", 0.06)
    device = next(device for device in changed["device"] if device["name"] == "keeper")
    assert (device["kind"], device["w_um"], device["l_um"]) == ("pfet_01v8_hvt", 0.42, 0.3)
    assert changed["cell"]["keeper_s"] == 0.06 and cell["cell"]["keeper_s"] == 0.08
