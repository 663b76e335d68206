# ==============================================================================
#  ntp.py  ·  NTP strength and nfet trim chosen by the benches
# ==============================================================================

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from usdyn import sources
from usdyn.benches import cin, common, drive, keeper
from usdyn.files import write_atomic
from usdyn.layout.magic import compile_cell
from usdyn.layout.stick import StickError
from usdyn.liberty.logic import cell_logic
from usdyn.sources import ROOT, Cell, Corner, Devices, SourceError

S_VALUES = tuple(round(0.06 + 0.02 * step, 2) for step in range(13))      # 0.06 to 0.30
S_STEP   = keeper.S_STEP
BENCHES  = (*keeper.BENCHES, "cin")
# Round the precharge to 0.1 um, as the keeper twins draw theirs, and the data
# nfets to 0.01 um, two fingers on the 0.005 um grid.
PRECHARGE_STEP_UM = 0.1
NFET_STEP_UM      = 0.01


class NtpError(Exception):
    """A sweep that cannot be set up, run or decided."""


# ------------------------------------------------------------------------------
#  Devices of the NTP cell
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Roles:
    data_nfets:  tuple[str, ...]     # pull-down devices gated by data inputs
    ntp_pfets:   tuple[str, ...]     # the dual network, gated by data inputs
    precharge:   str


def roles(cell: Cell) -> Roles:
    """Name the devices by kind and gate: data nfets and pfets, and the precharge."""
    logic = cell_logic(cell.table)
    if logic is None or logic.clock is None:
        raise NtpError(f"{cell.name}: not a domino cell")
    data = set(logic.data)
    def gated(kind: str, nets) -> list[str]:
        return [device.name for device in cell.devices
                if device.kind.startswith(kind) and device.pins[1] in nets]

    nfets, pfets = tuple(gated("nfet", data)), tuple(gated("pfet", data))
    precharge = gated("pfet", {logic.clock})
    if not nfets or not pfets or len(precharge) != 1:
        raise NtpError(f"{cell.source}: needs data nfets, data pfets and one precharge pfet, "
                       f"found {list(nfets)}, {list(pfets)} and {precharge}")
    return Roles(nfets, pfets, precharge[0])


def weakest_path_um(cell: Cell, widths: dict[str, float]) -> float:
    """The width of one nfet that conducts as the weakest series path from the
    dynamic node to ground: the reciprocal of the largest sum of 1/W."""
    node = str(cell.get("dynamic_node", "X"))
    ground = "VGND"
    edges = [(device.pins[0], device.pins[2], widths.get(device.name, device.w_um))
             for device in cell.devices if device.kind.startswith("nfet")]
    worst = 0.0

    def walk(net: str, seen: set[str], resistance: float) -> None:
        nonlocal worst
        if net == ground:
            worst = max(worst, resistance)
            return
        for drain, source, width in edges:
            for here, there in ((drain, source), (source, drain)):
                if here == net and there not in seen:
                    walk(there, seen | {there}, resistance + 1.0 / width)

    walk(node, {node}, 0.0)
    if worst == 0.0:
        raise NtpError(f"{cell.name}: no nfet path from {node} to {ground}")
    return 1.0 / worst


def rounded(value: float, step: float) -> float:
    return round(round(value / step) * step, 6)


def sizes(cell: Cell, s: float, nfet_um: float, devices: Devices,
          measured: drive.Drive) -> dict[str, tuple[float, float]]:
    """W and L of every device that s and the nfet width set."""
    found = roles(cell)
    w_in = keeper.w_in_um(cell)
    pfet = keeper.keeper_size(s, w_in, devices)
    result = {name: (nfet_um, devices.min_l_um) for name in found.data_nfets}
    result.update({name: pfet for name in found.ntp_pfets})
    path = weakest_path_um(cell, {name: nfet_um for name in found.data_nfets})
    width = drive.SHARE * path * measured.nfet_ua_per_um / measured.pfet_ua_per_um
    result[found.precharge] = (rounded(width, PRECHARGE_STEP_UM), devices.min_l_um)
    return result


def untrimmed_um(cell: Cell, s: float) -> float:
    return rounded((1.0 - s) * keeper.w_in_um(cell), NFET_STEP_UM)


def variant(cell: Cell, s: float, nfet_um: float, devices: Devices,
            measured: drive.Drive) -> dict:
    changed = keeper.plain(cell.table)
    changed["cell"]["ntp_s"] = s
    chosen = sizes(cell, s, nfet_um, devices, measured)
    for device in changed.get("device", []):
        if device["name"] in chosen:
            device["w_um"], device["l_um"] = chosen[device["name"]]
    return changed


# ------------------------------------------------------------------------------
#  Trim
# ------------------------------------------------------------------------------
def centre(figures: list[dict[str, float]]) -> float:
    """Middle of the signed mismatches over pins and corners, in per cent."""
    signed = [value for found in figures for name, value in found.items()
              if name.startswith("mismatch_") and name != "mismatch_pct"]
    if not signed:
        raise NtpError("the cin runs printed no pin mismatch")
    return (max(signed) + min(signed)) / 2


def next_width(first_um: float, first_pct: float, second_um: float, second_pct: float) -> float:
    """The secant step to a centred mismatch; the second point where both agree."""
    if second_um == first_um or second_pct == first_pct:
        return second_um
    slope = (second_pct - first_pct) / (second_um - first_um)
    return second_um - second_pct / slope


def first_guess(width_um: float, mismatch_pct: float) -> float:
    """Scale the nfets as if they held all of the pin's capacitance."""
    return width_um * (1.0 - mismatch_pct / 100.0)


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------
@dataclass
class Sweep:
    name:       str
    cell:       Cell
    twin:       Path
    rows:       list
    corners:    dict[str, Corner]
    devices:    Devices
    drive:      drive.Drive
    models:     Path
    base:       Path


def cin_run(sweep: Sweep, changed: Cell, netlist: Path, corner: Corner, folder: Path,
            twin: Path) -> dict[str, float]:
    path = keeper.header(folder, corner, None, sweep.models)
    setting = common.Setting(sweep.name, corner.name, corner.vdd, corner.temp, folder, path,
                             netlist, cell_logic(changed.table), changed)
    try:
        return cin.bench(setting, twin)
    except common.BenchError as error:
        raise NtpError(f"{sweep.name} {folder.parent.name}: {error}") from None


def point(sweep: Sweep, s: float, nfet_um: float, label: str) -> tuple[Cell, Path]:
    folder = sweep.base / label
    table = variant(sweep.cell, s, nfet_um, sweep.devices, sweep.drive)
    try:
        netlist = keeper.schematic(folder, sweep.name, table)
    except keeper.KeeperError as error:
        raise NtpError(str(error)) from None
    return sources.load_cell(sweep.name, folder), netlist


def cin_at(sweep: Sweep, s: float, nfet_um: float, label: str) -> tuple[float, list[dict]]:
    changed, netlist = point(sweep, s, nfet_um, label)
    figures = [cin_run(sweep, changed, netlist, corner, sweep.base / label / f"cin_{name}",
                       sweep.twin)
               for name, corner in sweep.corners.items()]
    return centre(figures), figures


def secant_trim(measure, start_um: float) -> dict:
    """Centre the cin mismatch by the nfet width: the start, a proportional guess,
    then one secant step. measure(width, step) gives the centre and every corner's
    figures."""
    start_pct, start_figures = measure(start_um, "start")
    guess = rounded(first_guess(start_um, start_pct), NFET_STEP_UM)
    guess_pct, _ = measure(guess, "guess")
    final = rounded(next_width(start_um, start_pct, guess, guess_pct), NFET_STEP_UM)
    final_pct, final_figures = measure(final, "trimmed")
    return {"start_um": start_um, "start_figures": start_figures, "trimmed_um": final,
            "trimmed_figures": final_figures, "centre_pct": final_pct}


def trim(sweep: Sweep, s: float) -> dict:
    """The schematic's trim at one s, from (1 - s) x W_in."""
    found = secant_trim(lambda width, step: cin_at(sweep, s, width, f"s{s:.2f}_{step}"),
                        untrimmed_um(sweep.cell, s))
    return {"s": s, **found}


def benches_at(sweep: Sweep, s: float, nfet_um: float) -> dict:
    """Every bench row but cin at the trimmed width."""
    label = f"s{s:.2f}_trimmed"
    changed, netlist = point(sweep, s, nfet_um, label)
    results = {}
    runs = {(row.bench, corner, temp) for row in sweep.rows if row.bench != "cin"
            for corner in row.corners for temp in row.temps}
    for bench, corner, temp in sorted(runs, key=str):
        folder = sweep.base / label / f"{bench}_{corner}_{temp}"
        try:
            results[(bench, corner, temp)] = keeper.run_bench(
                bench, sweep.name, changed, netlist, sweep.corners[corner], temp, folder,
                sweep.models)
        except keeper.KeeperError as error:
            raise NtpError(str(error)) from None
    return results


# ------------------------------------------------------------------------------
#  Trim on the layout
# ------------------------------------------------------------------------------
# The layout adds wiring and coupling to each data pin, which raises the
# evaluating capacitance by several per cent. The chosen s is therefore trimmed
# again on the extracted layout, against the twin's extraction of make extract.
def draw_and_extract(root: Path, name: str, table: dict, label: str,
                     source: Path = ROOT) -> Path:
    """Netlist, draw and extract one sizing of a cell in a root of its own."""
    try:
        keeper.schematic(root, name, table)
    except keeper.KeeperError as error:
        raise NtpError(str(error)) from None
    shutil.copytree(source / "signoff", root / "signoff", dirs_exist_ok=True)
    stick = f"{name}.stick"
    shutil.copyfile(source / "cells" / name / stick, root / "cells" / name / stick)
    try:
        compile_cell(name, root=root)
    except (StickError, SourceError) as error:
        raise NtpError(f"{name} {label}: layout: {error}") from None
    result = subprocess.run(["signoff", "extract", "signoff/usdyn.toml", name], cwd=root,
                            capture_output=True, text=True)
    netlist = root / "build" / "extracted" / f"{name}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise NtpError(f"{name} {label}: signoff extract failed: "
                       f"{(result.stdout + result.stderr).strip()[-400:]}")
    return netlist


def extracted(sweep: Sweep, s: float, nfet_um: float, label: str) -> tuple[Cell, Path]:
    """Netlist, draw and extract one point in a root of its own under the sweep."""
    root = sweep.base / label
    table = variant(sweep.cell, s, nfet_um, sweep.devices, sweep.drive)
    netlist = draw_and_extract(root, sweep.name, table, label)
    return sources.load_cell(sweep.name, root), netlist


def extracted_cin(sweep: Sweep, s: float, nfet_um: float, label: str,
                  twin: Path) -> tuple[float, list[dict]]:
    changed, netlist = extracted(sweep, s, nfet_um, label)
    figures = [cin_run(sweep, changed, netlist, corner, sweep.base / label / f"cin_{name}", twin)
               for name, corner in sweep.corners.items()]
    return centre(figures), figures


def layout_trim(sweep: Sweep, s: float, start_um: float) -> dict:
    """The schematic's trimmed width, a proportional guess and one secant step,
    each drawn, extracted and measured at every corner against the twin's
    extraction."""
    twin = cin.netlist_of(str(sweep.cell.get("twin")))
    found = secant_trim(lambda width, step: extracted_cin(sweep, s, width,
                                                          f"layout_s{s:.2f}_{step}", twin),
                        start_um)
    return {"s": s, **found}


def sweep_point(sweep: Sweep, s: float) -> dict:
    trimmed = trim(sweep, s)
    results = benches_at(sweep, s, trimmed["trimmed_um"])
    for corner, figures in zip(sweep.corners, trimmed["trimmed_figures"]):
        results[("cin", corner, None)] = figures
    trimmed["results"] = results
    return trimmed


def run(name: str, jobs: int, strengths=S_VALUES) -> dict:
    cell = sources.load_cell(name)
    twin_name = cell.get("twin")
    if not isinstance(twin_name, str):
        raise NtpError(f"{cell.source}: [cell] names no twin")
    limits = sources.read_toml(sources.LIMITS, "specification")
    every = sources.load_corners()
    base = ROOT / "build" / "ntp" / name
    if base.exists():
        shutil.rmtree(base)
    try:
        measured = drive.measure(base / "drive")
        rows = keeper.rows(limits, name, every, BENCHES)
    except (drive.DriveError, keeper.KeeperError) as error:
        raise NtpError(str(error)) from None
    try:
        cin.netlist_of(twin_name)
    except common.BenchError as error:
        raise NtpError(str(error)) from None
    sweep = Sweep(name, cell, ROOT / "cells" / twin_name / f"{twin_name}.spice", rows,
                  {corner.name: corner for corner in every}, sources.load_template().devices,
                  measured, sources.load_kit().models, base)
    points, errors = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {s: pool.submit(sweep_point, sweep, s) for s in strengths}
        for s, future in futures.items():
            try:
                points[s] = future.result()
            except (NtpError, SourceError) as error:
                errors.append(str(error))
    if errors:
        raise NtpError("\n".join(errors))
    return {"sweep": sweep, "points": points, "strengths": strengths}


# ------------------------------------------------------------------------------
#  Choice and report
# ------------------------------------------------------------------------------
FLAVOUR = "pfet_01v8"


def as_keeper_result(result: dict) -> dict:
    """The sweep in keeper.py's shape, one flavour, for its worst and slack tables."""
    sweep = result["sweep"]
    found = {}
    for s, data in result["points"].items():
        for (bench, corner, temp), figures in data["results"].items():
            found[(FLAVOUR, s, bench, corner, temp)] = figures
    return {"rows": sweep.rows, "results": found, "flavours": (FLAVOUR,),
            "strengths": result["strengths"]}


def choose(result: dict) -> float:
    """The least s that meets every row, plus one step."""
    slacks = keeper.table(as_keeper_result(result))
    per_s = {s: rows_ for (_, s), rows_ in slacks.items()}
    try:
        s = round(keeper.smallest_passing(per_s) + S_STEP, 2)
    except keeper.KeeperError as error:
        raise NtpError(str(error)) from None
    if s not in per_s:
        raise NtpError(f"s = {s} was not swept")
    missed = sorted(row for row, value in per_s[s].items() if value < 0)
    if missed:
        raise NtpError(f"s = {s} misses {', '.join(missed)}")
    return s


def mismatch_range(figures: list[dict[str, float]]) -> str:
    signed = [value for found in figures for name, value in found.items()
              if name.startswith("mismatch_") and name != "mismatch_pct"]
    return f"{min(signed):+.1f} to {max(signed):+.1f}"


def report(name: str, result: dict, chosen: float, command: str) -> str:
    sweep = result["sweep"]
    keeperish = as_keeper_result(result)
    worst = keeper.worst_figures(keeperish)
    slacks = keeper.table(keeperish)
    lines = [f"<!-- Generated by usdyn/benches/ntp.py with `{command}`; do not edit. -->",
             f"# NTP strength of {name}", "",
             "## 1 Runs", "",
             f"usdyn/benches/ntp.py swept the NTP strength s of {name} on schematic netlists "
             "that usdyn/netlists.py wrote for each point, with no wiring parasitics. At each s "
             "the NTP pfets take s x W_in with the keeper's W/L rule, the data nfets start at "
             "(1 - s) x W_in, and the precharge is half the weakest stack path's strength. The "
             f"cin bench compared each data pin with {sweep.cell.get('twin')}'s schematic at "
             "every corner. The nfets were then trimmed in two steps to centre the mismatch "
             "over pins and corners, and every bench row ran at the trimmed width, at the "
             "corners and temperatures of its specification row. The drive per um came from "
             f"usdyn/benches/drive.py in the same run: nfet {sweep.drive.nfet_ua_per_um:.1f} uA "
             f"and pfet {sweep.drive.pfet_ua_per_um:.1f} uA at tt 25 C.", "",
             "## 2 Trim", "",
             "The table below gives the nfet width and the signed cin mismatch range over "
             "pins and corners, before and after the trim.", "",
             "| s | NTP pfet W/L (um) | Precharge (um) | Untrimmed nfet (um) | Mismatch (%) "
             "| Trimmed nfet (um) | Mismatch (%) |",
             "|---|---|---|---|---|---|---|"]
    for s in result["strengths"]:
        data = result["points"][s]
        chosen_sizes = sizes(sweep.cell, s, data["trimmed_um"], sweep.devices, sweep.drive)
        roles_ = roles(sweep.cell)
        width, length = chosen_sizes[roles_.ntp_pfets[0]]
        lines.append(f"| {s:.2f} | {width:g}/{length:g} | {chosen_sizes[roles_.precharge][0]:g} "
                     f"| {data['start_um']:g} | {mismatch_range(data['start_figures'])} "
                     f"| {data['trimmed_um']:g} | {mismatch_range(data['trimmed_figures'])} |")
    limits = [keeper.label(row) for row in sweep.rows]
    lines += ["", "## 3 Rows", "",
              "The table below gives each row's worst figure at the trimmed width. A figure "
              "marked with an asterisk misses its limit.", "",
              "| " + " | ".join(["s"] + limits) + " |",
              "|" + "|".join("---" for _ in range(len(limits) + 1)) + "|"]
    for s in result["strengths"]:
        cells = [f"{s:.2f}"]
        for row in sweep.rows:
            mark = "*" if slacks[(FLAVOUR, s)][row.name] < 0 else ""
            cells.append(f"{worst[(FLAVOUR, s)][row.name]:.4g}{mark}")
        lines.append("| " + " | ".join(cells) + " |")
    data = result["points"][chosen]
    lines += ["", "## 4 Choice", "",
              f"The least s that meets every row, plus one step of {S_STEP}, is {chosen:.2f}. "
              f"Its data nfets are {data['trimmed_um']:g} um against {data['start_um']:g} "
              "um untrimmed.", ""]
    layout = result.get("layout")
    if layout:
        lines += ["## 5 Trim on the layout", "",
                  f"The stick diagram was drawn at s = {chosen:.2f} with each width below, "
                  "extracted with signoff extract, and measured by the cin bench at every "
                  f"corner against the twin's extraction in build/extracted. The nfets of "
                  f"{layout['trimmed_um']:g} um are the cell's.", "",
                  "| Data nfets (um) | Mismatch (%) |", "|---|---|",
                  f"| {layout['start_um']:g} | {mismatch_range(layout['start_figures'])} |",
                  f"| {layout['trimmed_um']:g} | {mismatch_range(layout['trimmed_figures'])} |",
                  ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m usdyn.benches.ntp")
    parser.add_argument("cell")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    command = f"python -m usdyn.benches.ntp {arguments.cell}"
    try:
        result = run(arguments.cell, arguments.jobs)
        chosen = choose(result)
        sweep = result["sweep"]
        result["layout"] = layout_trim(sweep, chosen, result["points"][chosen]["trimmed_um"])
        path = ROOT / "reports" / f"ntp-{arguments.cell}.md"
        write_atomic(path, report(arguments.cell, result, chosen, command))
    except (NtpError, SourceError, common.BenchError) as error:
        print(f"usdyn.benches.ntp: {error}", file=sys.stderr)
        return 1
    final = sizes(sweep.cell, chosen, result["layout"]["trimmed_um"], sweep.devices, sweep.drive)
    shown = ", ".join(f"{name} {width:g}/{length:g}" for name, (width, length) in final.items())
    print(f"wrote {path.relative_to(ROOT)}: s = {chosen:.2f}; {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
