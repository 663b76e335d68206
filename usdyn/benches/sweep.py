# ==============================================================================
#  sweep.py  ·  delay against noise margin over the strength s
# ==============================================================================

from __future__ import annotations

import argparse
import csv
import io
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from usdyn import provenance, sources
from usdyn.benches import cin, common, drive, keeper, ntp
from usdyn.files import write_atomic
from usdyn.indices import LOADS_PF, SLEWS_NS
from usdyn.liberty import characterise
from usdyn.sources import ROOT, Cell, SourceError

S_VALUES     = ntp.S_VALUES                       # 0.06 to 0.30 in steps of 0.02
FUNCTIONS    = {"dnand2": {"keeper": "dnand2_kp_4", "ntp": "dnand2_ntp_4"},
                "dnor2":  {"keeper": "dnor2_kp_4",  "ntp": "dnor2_ntp_4"}}
SNM_CORNER   = "ff_n40C_1v95"
SNM_TEMP     = 125.0
DELAY_CORNER = "tt_025C_1v80"
MARGIN_PCT   = 25.0                               # the snm row's limit, where the paper compares
COLUMNS      = ("function", "style", "cell", "s", "strength_w_um", "strength_l_um",
                "data_nfet_um", "precharge_um", "snm_pct", "delay_ps", "delay_pin", "cin_ff",
                "cin_pin")


class SweepError(Exception):
    """A sweep point that cannot be drawn, extracted, run or read."""


@dataclass(frozen=True)
class Point:
    function: str
    style:    str
    cell:     str
    s:        float

    def name(self) -> str:
        return f"{self.function} {self.style} s = {self.s:.2f} ({self.cell})"


# ------------------------------------------------------------------------------
#  Sizing and layout of one point
# ------------------------------------------------------------------------------
def points(functions=FUNCTIONS, strengths=S_VALUES) -> list[Point]:
    return [Point(function, style, cell, s) for function, styles in functions.items()
            for style, cell in styles.items() for s in strengths]


def keeper_netlist(point: Point, cell: Cell, base: Path, devices,
                   source: Path = ROOT) -> tuple[Path, dict]:
    flavour = cell.get("keeper_flavour")
    if not isinstance(flavour, str):
        raise SweepError(f"{point.name()}: cell.toml names no keeper_flavour")
    try:
        table = keeper.variant(cell, flavour, point.s, devices)
        ntp.draw_and_extract(base, cell.name, table, f"s{point.s:.2f}", source)
    except (keeper.KeeperError, ntp.NtpError) as error:
        raise SweepError(f"{point.name()}: {error}") from None
    return base, table


def ntp_netlist(point: Point, cell: Cell, base: Path, devices, measured) -> tuple[Path, dict]:
    """Trim the data nfets on the layout at this s, as make ntp does at the chosen s."""
    twin_name = cell.get("twin")
    if not isinstance(twin_name, str):
        raise SweepError(f"{point.name()}: cell.toml names no twin")
    corners = {corner.name: corner for corner in sources.load_corners()}
    state = ntp.Sweep(cell.name, cell, ROOT / "cells" / twin_name / f"{twin_name}.spice", [],
                      corners, devices, measured, sources.load_kit().models, base)
    try:
        twin = cin.netlist_of(twin_name)
        found = ntp.secant_trim(lambda width, step: ntp.extracted_cin(state, point.s, width, step,
                                                                       twin),
                                ntp.untrimmed_um(cell, point.s))
        table = ntp.variant(cell, point.s, found["trimmed_um"], devices, measured)
    except (ntp.NtpError, common.BenchError, keeper.KeeperError) as error:
        raise SweepError(f"{point.name()}: {error}") from None
    return base / "trimmed", table


def widths(point: Point, table: dict) -> dict[str, float]:
    """The sizes that s sets, from the point's cell.toml."""
    devices = {device["name"]: device for device in table.get("device", [])}
    strength = "keeper" if point.style == "keeper" else "ntp_a"
    data = "in_a"
    for name in (strength, data, "precharge"):
        if name not in devices:
            raise SweepError(f"{point.name()}: cell.toml has no device {name!r}")
    return {"strength_w_um": devices[strength]["w_um"], "strength_l_um": devices[strength]["l_um"],
            "data_nfet_um": devices[data]["w_um"], "precharge_um": devices["precharge"]["w_um"]}


# ------------------------------------------------------------------------------
#  Figures of one point
# ------------------------------------------------------------------------------
def slowest_rise(data: dict, slew_ns: float, load_pf: float) -> tuple[str, float]:
    """The data pin whose rise to Y is slowest at one slew and load, and its delay in ns."""
    if slew_ns not in SLEWS_NS or load_pf not in LOADS_PF:
        raise SweepError(f"slew {slew_ns} ns or load {load_pf} pF is not a Liberty index point")
    i, j = SLEWS_NS.index(slew_ns), LOADS_PF.index(load_pf)
    delays = {}
    for arc in data.get("arcs", []):
        if arc.get("type") == "combinational_rise":
            try:
                delays[arc["pin"]] = float(arc["cell_rise"][i][j])
            except (KeyError, IndexError, TypeError, ValueError):
                raise SweepError(f"the {arc.get('pin')} arc has no cell_rise at "
                                 f"{slew_ns} ns and {load_pf} pF") from None
    if not delays:
        raise SweepError("the characteriser gave no data arc")
    pin = max(sorted(delays), key=lambda name: delays[name])
    return pin, delays[pin]


def largest_cin(data: dict, pins) -> tuple[str, float]:
    """The data pin with the largest evaluating-state capacitance, in pF."""
    found = {}
    for pin in pins:
        try:
            found[pin] = float(data["pins"][pin]["rise_capacitance"])
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"the characteriser gave no evaluating capacitance of {pin}") from None
    if not found:
        raise SweepError("no data pin to measure")
    pin = max(sorted(found), key=lambda name: found[name])
    return pin, found[pin]


def measure(point: Point, root: Path, table: dict) -> dict:
    corners = {corner.name: corner for corner in sources.load_corners()}
    cell = sources.load_cell(point.cell, root)
    netlist = root / "build" / "extracted" / f"{point.cell}.spice"
    try:
        data = characterise.simulate(point.cell, corners[DELAY_CORNER], root, root / "build")
        snm = keeper.run_bench("snm", point.cell, cell, netlist, corners[SNM_CORNER], SNM_TEMP,
                               root / "snm", sources.load_kit().models)
    except (characterise.CharacteriseError, keeper.KeeperError, SourceError) as error:
        raise SweepError(f"{point.name()}: {error}") from None
    try:
        pin, delay_ns = slowest_rise(data, common.STANDARD_SLEW_NS, common.STANDARD_LOAD_PF)
        data_pins = [arc["pin"] for arc in data["arcs"] if arc["type"] == "combinational_rise"]
        cin_pin, cin_pf = largest_cin(data, data_pins)
    except SweepError as error:
        raise SweepError(f"{point.name()}: {error}") from None
    margin = snm.get("margin_pct")
    if margin is None or not math.isfinite(margin):
        raise SweepError(f"{point.name()}: the snm bench printed no margin_pct")
    return {"function": point.function, "style": point.style, "cell": point.cell,
            "s": f"{point.s:.2f}", **widths(point, table), "snm_pct": round(margin, 2),
            "delay_ps": round(delay_ns * 1000, 1), "delay_pin": pin,
            "cin_ff": round(cin_pf * 1000, 3), "cin_pin": cin_pin}


def run_point(point: Point, base: Path, devices, measured) -> dict:
    cell = sources.load_cell(point.cell)
    folder = base / point.cell / f"s{point.s:.2f}"
    if point.style == "keeper":
        root, table = keeper_netlist(point, cell, folder, devices)
    else:
        root, table = ntp_netlist(point, cell, folder, devices, measured)
    return measure(point, root, table)


def run(chosen: list[Point], base: Path, jobs: int) -> list[dict]:
    devices = sources.load_template().devices
    try:
        measured = drive.measure(base / "drive")
    except drive.DriveError as error:
        raise SweepError(str(error)) from None
    rows, errors = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(point, pool.submit(run_point, point, base, devices, measured))
                   for point in chosen]
        for point, future in futures:
            try:
                rows.append(future.result())
            except (SweepError, SourceError) as error:
                errors.append(str(error))
    if errors:
        raise SweepError("\n".join(errors))
    return rows


# ------------------------------------------------------------------------------
#  Study
# ------------------------------------------------------------------------------
def delay_at_margin(rows: list[dict], margin_pct: float) -> float | None:
    """Delay where a style's delay against margin curve passes a margin, by linear
    interpolation between the neighbouring points; None outside the swept range."""
    pairs = sorted((float(row["snm_pct"]), float(row["delay_ps"])) for row in rows)
    for (m1, d1), (m2, d2) in zip(pairs, pairs[1:]):
        if m1 <= margin_pct <= m2:
            if m2 == m1:
                return min(d1, d2)
            return d1 + (d2 - d1) * (margin_pct - m1) / (m2 - m1)
    return None


def crossovers(first: list[dict], second: list[dict]) -> list[float]:
    """Margins where two styles' delay curves cross, over the margins both span."""
    low = max(min(float(row["snm_pct"]) for row in rows) for rows in (first, second))
    high = min(max(float(row["snm_pct"]) for row in rows) for rows in (first, second))
    margins = sorted({float(row["snm_pct"]) for row in first + second
                      if low <= float(row["snm_pct"]) <= high})
    found, before = [], None
    for margin in margins:
        one, two = delay_at_margin(first, margin), delay_at_margin(second, margin)
        if one is None or two is None:
            continue
        difference = one - two
        if before is not None and before[1] * difference < 0:
            m0, d0 = before
            found.append(round(m0 + (margin - m0) * d0 / (d0 - difference), 2))
        before = (margin, difference)
    return found


def least_passing(rows: list[dict], margin_pct: float = MARGIN_PCT) -> float | None:
    passing = [float(row["s"]) for row in rows if float(row["snm_pct"]) >= margin_pct]
    return min(passing) if passing else None


def common_margins(first: list[dict], second: list[dict]) -> list[float]:
    """Whole per cents of margin that both styles' curves span."""
    low = max(min(float(row["snm_pct"]) for row in rows) for rows in (first, second))
    high = min(max(float(row["snm_pct"]) for row in rows) for rows in (first, second))
    return [float(margin) for margin in range(math.ceil(low), math.floor(high) + 1)]


def summary(rows: list[dict]) -> list[str]:
    lines = []
    for function in FUNCTIONS:
        styles = {style: [row for row in rows
                          if row["function"] == function and row["style"] == style]
                  for style in ("keeper", "ntp")}
        for margin in [MARGIN_PCT] + common_margins(styles["keeper"], styles["ntp"]):
            keeper_ps = delay_at_margin(styles["keeper"], margin)
            ntp_ps = delay_at_margin(styles["ntp"], margin)
            if keeper_ps is None or ntp_ps is None:
                lines.append(f"{function}: a {margin:g}% margin lies outside a style's sweep")
                continue
            lines.append(f"{function}: at a {margin:g}% margin the keeper takes {keeper_ps:.1f} ps "
                         f"and NTP {ntp_ps:.1f} ps; NTP is {100 * (ntp_ps / keeper_ps - 1):+.1f}% "
                         "against the keeper")
        crossings = crossovers(styles["keeper"], styles["ntp"])
        lines.append(f"{function}: crossovers at margins {crossings}")
        for style, found in styles.items():
            least = least_passing(found)
            lines.append(f"{function} {style}: least s with snm >= {MARGIN_PCT:g}%: "
                         f"{'none' if least is None else f'{least:.2f}'}")
    return lines


# ------------------------------------------------------------------------------
#  Outputs
# ------------------------------------------------------------------------------
def csv_text(rows: list[dict], stamp: str) -> str:
    buffer = io.StringIO()
    buffer.write(f"# Generated by usdyn/benches/sweep.py (make sweep) {stamp}\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    order = {name: index for index, name in enumerate(FUNCTIONS)}
    for row in sorted(rows, key=lambda row: (order[row["function"]], row["style"], row["s"])):
        writer.writerow(row)
    return buffer.getvalue()


def read_csv(path: Path) -> list[dict]:
    """The rows of reports/sweep.csv; a missing file, column or number fails."""
    if not path.is_file():
        raise SweepError(f"{path}: no sweep table; run make sweep")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise SweepError(f"{path}: columns {reader.fieldnames} are not {list(COLUMNS)}")
    rows = list(reader)
    for number, row in enumerate(rows, start=2):
        for key in ("s", "strength_w_um", "strength_l_um", "data_nfet_um", "precharge_um",
                    "snm_pct", "delay_ps", "cin_ff"):
            try:
                value = float(row[key])
            except (TypeError, ValueError):
                raise SweepError(f"{path}: row {number}: {key} {row[key]!r} is not a "
                                 "number") from None
            if not math.isfinite(value):
                raise SweepError(f"{path}: row {number}: {key} is {value}")
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


def plot(rows: list[dict], path: Path) -> None:
    """Delay against noise margin, one panel a function, as the paper draws it."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(FUNCTIONS), figsize=(10, 4.2), dpi=120)
    for axis, function in zip(axes, FUNCTIONS):
        for style, marker, label in (("keeper", "o", "feedback keeper"), ("ntp", "s", "NTP")):
            found = sorted((float(row["snm_pct"]), float(row["delay_ps"]), row["s"])
                           for row in rows if row["function"] == function and row["style"] == style)
            axis.plot([margin for margin, _, _ in found], [delay for _, delay, _ in found],
                      marker=marker, label=label)
        axis.axvline(MARGIN_PCT, color="grey", linestyle=":", linewidth=1)
        axis.set_title(function)
        axis.set_xlabel("noise margin at ff 125 C (% of VDD)")
        axis.set_ylabel("delay at tt, last input to Y (ps)")
        axis.grid(True, linewidth=0.3)
        axis.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "usdyn/benches/sweep.py"})
    pyplot.close(figure)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m usdyn.benches.sweep")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--base", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--summary", action="store_true",
                        help="print the study's figures from reports/sweep.csv and run nothing")
    arguments = parser.parse_args(argv)
    if arguments.summary:
        return summarise()
    try:
        head, changed = provenance.commit(ROOT, leaving_out=("reports/sweep.",))
        stamp = f"at commit {head}, {provenance.tree_text(changed)}"
        rows = run(points(), arguments.base, arguments.jobs)
        write_atomic(ROOT / "reports" / "sweep.csv", csv_text(rows, stamp))
        plot(rows, ROOT / "reports" / "sweep.png")
    except (SweepError, SourceError, provenance.ProvenanceError) as error:
        print(f"usdyn.benches.sweep: {error}", file=sys.stderr)
        return 1
    print("wrote reports/sweep.csv and reports/sweep.png")
    for line in summary(rows):
        print(line)
    return 0


def summarise() -> int:
    """The study's figures from the committed table, without running a point."""
    try:
        rows = read_csv(ROOT / "reports" / "sweep.csv")
    except SweepError as error:
        print(f"usdyn.benches.sweep: {error}", file=sys.stderr)
        return 1
    for line in summary(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
