# ==============================================================================
#  indices.py  ·  table indices and thresholds of the Liberty
# ==============================================================================

from __future__ import annotations

# Slews are 20% to 80% of the swing; the straight ramp that gives one takes
# slew / 0.6 from rail to rail. Loads reach 0.12 pF, where the HI-skew output's
# 1 um pull-down still falls within about 2 ns at ss.
SLEWS_NS   = (0.01, 0.04, 0.12, 0.3, 0.7, 1.5)
LOADS_PF   = (0.0005, 0.004, 0.012, 0.03, 0.06, 0.12)
RAMP_SHARE = 0.6
LOW, HIGH  = 0.2, 0.8

# Setups and holds run on a 3 x 3 grid of CLK and data slews, and the setup of
# rising data to CLK falling also on three loads, since Y's rise to 90% slows
# with the load.
CONSTRAINT_SLEWS = (0, 2, 4)          # positions in SLEWS_NS
CONSTRAINT_LOADS = (0, 2, 5)          # positions in LOADS_PF
CONSTRAINT_INDEX      = tuple(SLEWS_NS[position] for position in CONSTRAINT_SLEWS)
CONSTRAINT_LOAD_INDEX = tuple(LOADS_PF[position] for position in CONSTRAINT_LOADS)


class TableIndexError(ValueError):
    """An index that a Liberty table cannot use."""


def check_index(values: tuple[float, ...], name: str) -> None:
    if len(values) < 5:
        raise TableIndexError(f"{name}: {len(values)} points, at least 5 needed")
    for first, second in zip(values, values[1:]):
        if not second > first > 0:
            raise TableIndexError(f"{name}: {first} then {second} is not strictly increasing "
                              "and positive")


def ramp_ns(slew_ns: float) -> float:
    return slew_ns / RAMP_SHARE
