# ==============================================================================
#  snm.py  ·  unity-gain points of a written DC sweep by numpy
# ==============================================================================

from __future__ import annotations

from pathlib import Path

import numpy as np


class SweepError(Exception):
    """A sweep file that cannot be read, or a sweep with no unity-gain point."""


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
    if len(rows) < 3:
        raise SweepError(f"{path}: {len(rows)} points are too few for a slope")
    table = np.array(rows)
    swept = table[:, 0]
    if not np.all(np.diff(swept) > 0):
        raise SweepError(f"{path}: the swept input does not rise at every step")
    return swept, table[:, 1], table[:, 3]


def leftmost_unity(swept: np.ndarray, values: np.ndarray, slope: float) -> float:
    """The first input where the finite-difference slope reaches the given slope."""
    middles = (swept[1:] + swept[:-1]) / 2
    gains = np.diff(values) / np.diff(swept)
    past = (gains <= slope) if slope < 0 else (gains >= slope)
    if not past.any():
        raise SweepError(f"the sweep never reaches a gain of {slope:+g}")
    index = int(np.argmax(past))
    if index == 0:
        return float(middles[0])
    before, after = gains[index - 1], gains[index]
    share = (slope - before) / (after - before)
    return float(middles[index - 1] + share * (middles[index] - middles[index - 1]))


def check_mv(path: Path, x_unity: float, y_unity: float) -> float:
    """The larger distance in mV between the .meas points and numpy's."""
    swept, node, output = read_sweep(path)
    return 1000 * max(abs(leftmost_unity(swept, node, -1.0) - x_unity),
                      abs(leftmost_unity(swept, output, 1.0) - y_unity))


def smaller_margin_pct(x_unity: float, y_unity: float, vdd: float) -> float:
    """The noise margin is the smaller unity-gain input, as a share of VDD."""
    if vdd <= 0:
        raise SweepError(f"VDD of {vdd} V")
    return 100 * min(x_unity, y_unity) / vdd
