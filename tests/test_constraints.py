# ==============================================================================
#  test_constraints.py  ·  domino setups, holds and pulse widths re-simulated
# ==============================================================================
# The sign-off's arcs check leaves every domino constraint unsimulated, so these
# decks, written apart from the characteriser's bisection, place each data edge
# and each CLK phase a little inside and a little outside the tt Liberty's
# figure, in every side state that sensitises the pin, and each CLK phase at
# every CLK slew of the constraint index. The cell must work in every case on
# the inside and fail in at least one on the outside. Every case is a copy of
# the cell, and each cell's copies run in one transient of its own.

from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import pytest

from usdyn.liberty import reader as liberty_reader
from usdyn.indices import CONSTRAINT_INDEX
from usdyn.liberty.characterise import BRACKETS_NS, SEARCH_STEPS
from usdyn.sources import ROOT, load_corners

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import copies  # noqa: E402

LIBERTY   = ROOT / "lib" / "usdyn__tt_025C_1v80.lib"
TT        = next(corner for corner in load_corners() if corner.name == "tt_025C_1v80")
VDD       = TT.vdd
SLEW      = 0.12                   # ns, 20% to 80%, the middle of the constraint index
RAMP      = SLEW / 0.6             # ns, rail to rail
GLITCH    = 0.1 * VDD              # Y must stay below this
COMPLETE  = 0.9 * VDD              # or reach this
CLOCK_NS  = 1.5                    # the CLK edge each data edge is stepped against
PRECHARGE = 2.0                    # ns, where CLK falls before a falling setup
# Each deck ends once its kinds have settled: a deck of each family per cell
STOP_NS   = {"edges": 4.5, "pulse_high": 3.0, "pulse_low": 5.5}
# The characteriser's step ceiling. A trial run of this deck at 2 ps moved no
# peak by more than 4 mV.
STEP_PS   = 5.0

# ------------------------------------------------------------------------------
#  Margins
# ------------------------------------------------------------------------------
# The characteriser halves each bracket of BRACKETS_NS SEARCH_STEPS times and
# writes the working end of the last bracket, so the cell's limit lies within
# one step below the figure (3.9 ps for a falling setup, 4.7 ps for a rising
# one, 7.8 ps for the hold, 5.7 and 9.4 ps for the high and low widths). Each
# case sits one further step clear of that bracket, inside one step above the
# figure and outside two steps below it.
STEPS = {"inside": 1, "outside": -2}


def resolution(search: str) -> float:
    low, high = BRACKETS_NS[search]
    return (high - low) / 2 ** SEARCH_STEPS


# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Cell:
    name: str
    pin:  str                            # data pin whose edges are stepped


CELLS = (Cell("dnand2_kp_4", "A"), Cell("dnor2_kp_4", "A"), Cell("dao22_kp_4", "A1"),
         Cell("dnand2_ntp_4", "B"), Cell("dnor2_ntp_4", "A"))

# Liberty group, table and BRACKETS_NS key of each kind, and whether Y must
# reach 90% (True) or stay below 10% (False) on the working side
KINDS = {
    "setup_rising":           ("setup_rising",  "fall_constraint", "setup_fall", False),
    "setup_falling_least":    ("setup_falling", "rise_constraint", "setup_rise", True),
    "setup_falling_greatest": ("setup_falling", "rise_constraint", "setup_rise", True),
    "hold_falling":           ("hold_falling",  "rise_constraint", "hold_rise",  False),
    "pulse_high":             ("min_pulse_width_high", None,       "pulse_high", True),
    "pulse_low":              ("min_pulse_width_low",  None,       "pulse_low",  False),
}


# ------------------------------------------------------------------------------
#  Liberty figures
# ------------------------------------------------------------------------------
def timing_group(pin: liberty_reader.Group, kind: str) -> liberty_reader.Group:
    found = [group for group in pin.children("timing")
             if group.attributes.get("timing_type") == kind
             and group.attributes.get("related_pin") == "CLK"]
    assert len(found) == 1, f"{pin.where()}: {len(found)} {kind} groups against CLK, one expected"
    return found[0]


def lookup(library, pin, kind: str, table_kind: str) -> liberty_reader.Table:
    group = timing_group(pin, kind)
    tables = [child for child in group.groups if child.kind == table_kind]
    assert len(tables) == 1, f"{group.where()}: {kind} has no single {table_kind}"
    return liberty_reader.table(tables[0], library)


def figures(library: liberty_reader.Group, cell: Cell) -> dict[str, float]:
    """Each kind's Liberty figure in ns, and the loads of the two setup_falling cases."""
    group   = liberty_reader.cell(library, cell.name)
    pin     = liberty_reader.pin(group, cell.pin)
    clock   = liberty_reader.pin(group, "CLK")
    found   = {}
    for kind, (name, table_kind, _, _) in KINDS.items():
        if table_kind is None:
            value = clock.number(name)
            assert value is not None, f"{cell.name} CLK has no {name}"
            found[kind] = value
            continue
        table = lookup(library, pin, name, table_kind)
        i = list(table.index_1).index(SLEW)
        j = list(table.index_2).index(SLEW)
        if name == "setup_falling":
            assert table.index_3 is not None and table.values.shape == (3, 3, 3), \
                f"{table.where}: setup_falling is not a 3 x 3 x 3 table"
            k = 0 if kind.endswith("least") else -1
            found[kind] = float(table.values[i][j][k])
            found[f"{kind}_load"] = float(table.index_3[k])
        else:
            found[kind] = float(table.values[i][j])
    return found


# ------------------------------------------------------------------------------
#  Benches
# ------------------------------------------------------------------------------
@dataclass
class Bench:
    cell:     Cell
    kind:     str
    side:     str
    case:     str                        # side state, and CLK slew for a pulse width
    offset:   float                      # stepped time, ns
    figure:   float                      # the Liberty's, ns
    load:     float                      # pF
    start:    float                      # Y's peak is read from here on, ns
    sources:  dict[str, list[tuple[float, float]]] = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.cell.name}_{self.kind}_{self.side}_{self.case}"

    @property
    def must_reach(self) -> bool:
        return KINDS[self.kind][3]

    def works(self, peak: float) -> bool:
        return peak > COMPLETE if self.must_reach else peak < GLITCH


def rising(middle: float, ramp: float = RAMP) -> list[tuple[float, float]]:
    return copies.edge(middle, ramp, 0.0, VDD)


def falling(middle: float, ramp: float = RAMP) -> list[tuple[float, float]]:
    return copies.edge(middle, ramp, VDD, 0.0)


def phase(first: float, width: float, ramp: float, high: bool) -> list[tuple[float, float]]:
    return copies.phase(first, width, ramp, VDD, high)


def held(level: int) -> list[tuple[float, float]]:
    return [(0.0, VDD * level)]


def bench(cell: Cell, kind: str, side: str, case: str, levels: dict[str, int],
          limits: dict[str, float], clock_slew: float = SLEW) -> Bench:
    figure = limits[kind]
    step   = resolution(KINDS[kind][2])
    offset = figure + STEPS[side] * step
    least, greatest = limits["setup_falling_least_load"], limits["setup_falling_greatest_load"]
    sources = {name: held(level) for name, level in levels.items()}
    if kind == "setup_rising":
        # data falls offset before CLK rises, after an evaluation with it high and
        # a precharge of the least CLK low phase
        again = PRECHARGE + limits["pulse_low"]
        sources["CLK"]    = held(0) + rising(0.4) + phase(PRECHARGE, limits["pulse_low"],
                                                          RAMP, False)
        sources[cell.pin] = held(1) + falling(again - offset)
        start = again - min(RAMP, limits["pulse_low"]) / 2
        return Bench(cell, kind, side, case, offset, figure, least, start, sources)
    if kind.startswith("setup_falling"):
        # data rises offset before CLK falls, Y must complete its rise
        sources["CLK"]    = held(0) + rising(0.4) + falling(CLOCK_NS)
        sources[cell.pin] = held(0) + rising(CLOCK_NS - offset)
        return Bench(cell, kind, side, case, offset, figure, limits[f"{kind}_load"], 0.5,
                     sources)
    if kind == "hold_falling":
        # next cycle's data rises offset after CLK falls
        sources["CLK"]    = held(0) + rising(0.4) + falling(CLOCK_NS)
        sources[cell.pin] = held(0) + rising(CLOCK_NS + offset)
        return Bench(cell, kind, side, case, offset, figure, least, 0.5, sources)
    ramp = clock_slew / 0.6
    if kind == "pulse_high":
        # CLK high for offset with the data set, Y must complete its rise
        sources["CLK"] = held(0) + phase(1.0, offset, ramp, True)
        return Bench(cell, kind, side, case, offset, figure, greatest, 0.3, sources)
    # CLK low for offset after an evaluation, the set data falling with CLK: Y must
    # stay low from where CLK starts to rise again
    fall = 2.6
    sources["CLK"] = held(0) + rising(1.0, ramp) + phase(fall, offset, ramp, False)
    for name, level in levels.items():
        if level:
            sources[name] = held(1) + falling(fall, ramp)
    start = fall + offset - min(ramp, offset) / 2
    return Bench(cell, kind, side, case, offset, figure, greatest, start, sources)


def states(cell: Cell, kind: str) -> list[dict[str, int]]:
    """The side states of the stepped pin, or of CLK for a pulse width."""
    return copies.side_states(cell.name, None if kind.startswith("pulse") else cell.pin)


def cases(cell: Cell, kind: str) -> list[tuple[str, dict[str, int], float]]:
    """Each side state, at every CLK slew of the constraint index for a pulse width."""
    slews = CONSTRAINT_INDEX if kind.startswith("pulse") else (SLEW,)
    return [(f"{state}" + (f"_{slew:g}" if kind.startswith("pulse") else ""), levels, slew)
            for state, levels in enumerate(states(cell, kind)) for slew in slews]


def benches(cell: Cell) -> list[Bench]:
    limits = figures(liberty_reader.read(LIBERTY), cell)
    return [bench(cell, kind, side, case, levels, limits, slew) for kind in KINDS
            for side in STEPS for case, levels, slew in cases(cell, kind)]


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------
def family(kind: str) -> str:
    return kind if kind.startswith("pulse") else "edges"


def simulate(cell: Cell, name: str, folder) -> dict[str, tuple[Bench, float]]:
    found = [case for case in benches(cell) if family(case.kind) == name]
    stop = STOP_NS[name]
    text = copies.deck(TT, [copies.Copy(case.cell.name, case.sources, case.load)
                            for case in found], stop, STEP_PS,
                       [f"meas tran value{index} max v(xcopy{index}.y) from={case.start:.5f}n "
                        f"to={stop}n" for index, case in enumerate(found)])
    values = copies.values(folder, text, len(found), f"{name} deck of {cell.name}")
    return {case.name: (case, peak) for case, peak in zip(found, values)}


@pytest.fixture(scope="module")
def peaks(tmp_path_factory) -> dict[str, tuple[Bench, float]]:
    decks = [(cell, name) for cell in CELLS for name in STOP_NS]
    folders = [tmp_path_factory.mktemp(f"{cell.name}_{name}") for cell, name in decks]
    workers = min(len(decks), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(simulate, *zip(*decks), folders))
    return {name: result for part in found for name, result in part.items()}


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_setup_falling_has_a_load_axis(cell):
    library = liberty_reader.read(LIBERTY)
    pin = liberty_reader.pin(liberty_reader.cell(library, cell.name), cell.pin)
    group = timing_group(pin, "setup_falling")
    table = lookup(library, pin, "setup_falling", "rise_constraint")
    assert group.attributes.get("related_output_pin") == "Y", f"{group.where()}: no related Y"
    assert table.index_3 is not None and list(table.index_3) == [0.0005, 0.012, 0.12], \
        f"{table.where}: index_3 is {table.index_3}"


# ------------------------------------------------------------------------------
#  Stepped edges
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind", list(KINDS))
@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_inside_works_in_every_case(peaks, cell, kind):
    for case_name, levels, _ in cases(cell, kind):
        case, peak = peaks[f"{cell.name}_{kind}_inside_{case_name}"]
        wanted = "reach 90%" if case.must_reach else "stay below 10%"
        assert case.works(peak), (
            f"{case.name}: stepped to {case.offset:.4f} ns against the Liberty's "
            f"{case.figure:.4f} ns at {case.load} pF with {levels}, Y peaks at {peak:.3f} V "
            f"and should {wanted} of VDD")


@pytest.mark.parametrize("kind", list(KINDS))
@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_outside_fails_in_some_case(peaks, cell, kind):
    found = [peaks[f"{cell.name}_{kind}_outside_{case_name}"]
             for case_name, _, _ in cases(cell, kind)]
    shown = ", ".join(f"{peak:.3f} V" for _, peak in found)
    assert not all(case.works(peak) for case, peak in found), (
        f"{cell.name} {kind}: stepped to {found[0][0].offset:.4f} ns against the Liberty's "
        f"{found[0][0].figure:.4f} ns, every case works (Y peaks at {shown}), so the "
        "figure is looser than the cell needs")


def test_phase_keeps_its_width_below_the_ramp():
    for width in (0.3, 1.5):
        points = phase(1.0, width, 1.0, False)
        down = next(t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)
                    for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 > VDD / 2 >= v1)
        up = next(t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)
                  for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < VDD / 2 <= v1)
        assert (down, up - down) == (pytest.approx(1.0), pytest.approx(width))
