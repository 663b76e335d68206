# ==============================================================================
#  margin.py  ·  unity-gain points of a written DC sweep by numpy
# ==============================================================================

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

LEAST_POINTS = 3             # two slopes, so that a crossing lies between them
# Start the sweep a fifth of VDD below ground, so that a node already past unity
# gain at 0 V, as a cut feedback input leaves X at sf 125 C, reads as a negative
# margin instead of stopping the bench.
BELOW_GROUND = 0.2


class SweepError(Exception):
    """A sweep file that cannot be read, or a sweep with no unity-gain point."""


def check_sweep(swept: np.ndarray, values: np.ndarray) -> None:
    """Enough finite points, one value for each input, the input rising at every step."""
    if len(swept) != len(values):
        raise SweepError(f"{len(swept)} inputs against {len(values)} values")
    if len(swept) < LEAST_POINTS:
        raise SweepError(f"{len(swept)} points are too few for a slope, "
                         f"at least {LEAST_POINTS} needed")
    if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(values))):
        raise SweepError("the sweep holds a value that is not a finite number")
    if not np.all(np.diff(swept) > 0):
        raise SweepError("the swept input does not rise at every step")


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Input, dynamic node and output of a wrdata file of v(x) and v(y)."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no sweep file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 4 or values[0] != values[2] or not all(np.isfinite(values)):
            raise SweepError(f"{path}:{number}: expected input, v(x), input, v(y)")
        rows.append(values)
    table = np.array(rows).reshape(-1, 4)
    try:
        check_sweep(table[:, 0], table[:, 1])
    except SweepError as error:
        raise SweepError(f"{path}: {error}") from None
    return table[:, 0], table[:, 1], table[:, 3]


def leftmost_unity(swept: np.ndarray, values: np.ndarray, slope: float) -> float:
    """The first input where the finite-difference slope reaches the given slope."""
    swept, values = np.asarray(swept, dtype=float), np.asarray(values, dtype=float)
    check_sweep(swept, values)
    middles = (swept[1:] + swept[:-1]) / 2
    gains = np.diff(values) / np.diff(swept)
    past = (gains <= slope) if slope < 0 else (gains >= slope)
    if not past.any():
        raise SweepError(f"the sweep never reaches a gain of {slope:+g}")
    index = int(np.argmax(past))
    if index == 0:
        # The first slope already past the gain hides where the crossing lies.
        if gains[0] != slope:
            raise SweepError(f"the sweep starts past a gain of {slope:+g}, "
                             f"at {gains[0]:+.4g}")
        return float(middles[0])
    before, after = gains[index - 1], gains[index]
    share = (slope - before) / (after - before)
    return float(middles[index - 1] + share * (middles[index] - middles[index - 1]))


def check_mv(path: Path, x_unity: float, y_unity: float) -> float:
    """The larger distance in mV between the .meas points and numpy's."""
    for name, value in (("x", x_unity), ("y", y_unity)):
        if not math.isfinite(value):
            raise SweepError(f"the .meas unity point of {name} is {value}")
    swept, node, output = read_sweep(path)
    return 1000 * max(abs(leftmost_unity(swept, node, -1.0) - x_unity),
                      abs(leftmost_unity(swept, output, 1.0) - y_unity))


def sweep_start(vdd: float) -> float:
    """The swept input's first value in V."""
    return -BELOW_GROUND * vdd


def smaller_margin_pct(x_unity: float, y_unity: float, vdd: float) -> float:
    """The noise margin is the smaller unity-gain input, as a share of VDD."""
    if not vdd > 0:
        raise SweepError(f"VDD of {vdd} V is not above 0")
    start = sweep_start(vdd)
    for name, value in (("x", x_unity), ("y", y_unity)):
        if not start <= value <= vdd:
            raise SweepError(f"the unity point of {name} at {value} V lies outside "
                             f"the sweep from {start:g} to {vdd:g} V")
    return 100 * min(x_unity, y_unity) / vdd
