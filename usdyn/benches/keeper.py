# ==============================================================================
#  keeper.py  ·  keeper flavour and strength chosen by the benches
# ==============================================================================

from __future__ import annotations

import argparse
import importlib
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Mapping

from usdyn import sources
from usdyn.benches import common
from usdyn.files import write_atomic
from usdyn.liberty.logic import cell_logic
from usdyn.sources import ROOT, Cell, Corner, Devices, SourceError

HDL21     = ROOT / "build" / "venv-hdl21" / "bin" / "python"
FLAVOURS  = ("pfet_01v8", "pfet_01v8_hvt")
S_VALUES  = tuple(round(0.06 + 0.02 * step, 2) for step in range(8))      # 0.06 to 0.20
S_STEP    = 0.02
BENCHES   = ("snm", "hold", "eval", "share")


class KeeperError(Exception):
    """A sweep that cannot be set up, run or decided."""


# ------------------------------------------------------------------------------
#  Keeper size
# ------------------------------------------------------------------------------
def keeper_size(s: float, w_in_um: float, devices: Devices) -> tuple[float, float]:
    """W and L of a keeper of strength s: below the least width, W stays and L grows."""
    width = s * w_in_um
    if width >= devices.min_w_um - 1e-9:
        return round(width, 3), devices.min_l_um
    length = devices.min_l_um * devices.min_w_um / width
    grid = devices.grid_um
    return devices.min_w_um, round(math.ceil(length / grid - 1e-6) * grid, 3)


def w_in_um(cell: Cell) -> float:
    found = cell.get("w_in_um")
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not found > 0:
        raise KeeperError(f"{cell.source}: [cell] w_in_um is not a positive number")
    return float(found)


def plain(data: Any) -> Any:
    """A read-only cell table as the dicts and lists of a TOML file."""
    if isinstance(data, Mapping):
        return {key: plain(item) for key, item in data.items()}
    if isinstance(data, tuple):
        return [plain(item) for item in data]
    return data


def variant(cell: Cell, flavour: str, s: float, devices: Devices) -> dict:
    changed = plain(cell.table)
    header = changed["cell"]
    header["keeper_flavour"], header["keeper_s"] = flavour, s
    keeper = [device for device in changed.get("device", []) if device["name"] == "keeper"]
    if len(keeper) != 1:
        raise KeeperError(f"{cell.name}: cell.toml has {len(keeper)} keeper devices")
    width, length = keeper_size(s, w_in_um(cell), devices)
    keeper[0].update({"kind": flavour, "w_um": width, "l_um": length, "fingers": 1})
    return changed


def toml_text(cell: dict) -> str:
    """cell.toml again, keys in their order; enough for cells of this project."""
    def value(item) -> str:
        if isinstance(item, str):
            return '"' + item.replace('"', '\\"') + '"'
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, list):
            return "[" + ", ".join(value(entry) for entry in item) + "]"
        return repr(item)
    lines = []
    for key, entry in cell.items():
        if isinstance(entry, dict):
            lines.append(f"[{key}]")
            lines += [f"{name} = {value(item)}" for name, item in entry.items()]
        elif isinstance(entry, list) and entry and isinstance(entry[0], dict):
            for table in entry:
                lines.append(f"[[{key}]]")
                lines += [f"{name} = {value(item)}" for name, item in table.items()]
        else:
            lines.append(f"{key} = {value(entry)}")
        lines.append("")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Specification rows
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    name: str
    bench: str               # snm, hold, eval or share
    figure: str              # the printed name, margin_pct ...
    minimum: float | None
    maximum: float | None
    corners: tuple[str, ...]
    temps: tuple[float | None, ...]


def rows(limits: Mapping, cell: str, all_corners: list[Corner],
         benches: tuple[str, ...] = BENCHES) -> list[Row]:
    found = []
    for entry in limits.get("spec", []):
        match = re.fullmatch(rf"({'|'.join(benches)})_{re.escape(cell)}\.(\w+)", entry["figure"])
        if not match or entry.get("stretch"):
            continue
        temps = tuple(entry.get("at", {}).get("temp", [None]))
        names = tuple(entry.get("corners", [corner.name for corner in all_corners]))
        found.append(Row(entry["name"], match.group(1), match.group(2), entry.get("min"),
                         entry.get("max"), names, temps))
    if not found:
        raise KeeperError(f"{cell}: the limits hold no bench row")
    return found


def label(row: Row) -> str:
    """A row's name with its bounds, as a report's column heading."""
    bounds = [f"{sign} {bound:g}" for sign, bound in ((">=", row.minimum), ("<=", row.maximum))
              if bound is not None]
    return f"{row.name} ({' and '.join(bounds)})"


def slack(row: Row, value: float) -> float:
    """Distance inside the limit, as a share of it; negative where the row fails."""
    if row.minimum is None and row.maximum is None:
        raise KeeperError(f"{row.name}: the row has neither min nor max")
    if not math.isfinite(value):
        raise KeeperError(f"{row.name}: {row.bench} printed {row.figure} = {value}")
    if row.minimum is not None and row.maximum is not None:
        return min(slack(Row(row.name, row.bench, row.figure, row.minimum, None, (), ()), value),
                   slack(Row(row.name, row.bench, row.figure, None, row.maximum, (), ()), value))
    if row.minimum is not None:
        scale = abs(row.minimum) or 1.0
        return (value - row.minimum) / scale
    scale = abs(row.maximum) or 1.0
    return (row.maximum - value) / scale


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------
def schematic(folder: Path, name: str, cell: dict) -> Path:
    """Write the variant's cell.toml under folder and netlist it with Hdl21."""
    shutil.copytree(ROOT / "tech", folder / "tech", dirs_exist_ok=True)
    target = folder / "cells" / name
    target.mkdir(parents=True, exist_ok=True)
    write_atomic(target / "cell.toml", toml_text(cell))
    if not HDL21.is_file():
        raise KeeperError(f"{HDL21} is missing; run make venv")
    result = subprocess.run([str(HDL21), "-m", "usdyn.netlists", "--root", str(folder), name],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise KeeperError(f"{name}: schematic of {folder.name} failed: {result.stderr.strip()}")
    return target / f"{name}.spice"


def header(folder: Path, corner: Corner, temp: float | None, models: Path) -> Path:
    """The model header a bench includes, as the sign-off writes its own."""
    temperature = corner.temp if temp is None else temp
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f"* {corner.name} at {temperature:g} C\n"
                    f".lib {models} {corner.process}\n"
                    f".temp {temperature:g}\n.param vdd={corner.vdd:g}\n")
    return path


def run_bench(bench: str, name: str, cell: Cell, netlist: Path, corner: Corner,
              temp: float | None, folder: Path, models: Path) -> dict[str, float]:
    temperature = corner.temp if temp is None else temp
    setting = common.Setting(name, corner.name, corner.vdd, temperature, folder,
                             header(folder, corner, temp, models), netlist,
                             cell_logic(cell.table), cell)
    module = importlib.import_module(f"usdyn.benches.{bench}")
    try:
        return module.bench(setting)
    except common.BenchError as error:
        raise KeeperError(f"{name} {folder.name}: {error}") from None


# Sweep on schematic netlists without wiring parasitics, as the layout holds
# one s only. The chosen s is then drawn and signed off on its extraction.
def sweep(name: str, jobs: int, flavours=FLAVOURS, strengths=S_VALUES) -> dict:
    cell = sources.load_cell(name)
    devices = sources.load_template().devices
    models = sources.load_kit().models
    limits = sources.read_toml(sources.LIMITS, "specification")
    every = sources.load_corners()
    by_name = {corner.name: corner for corner in every}
    chosen_rows = rows(limits, name, every)
    base = ROOT / "build" / "keeper" / name
    if base.exists():
        shutil.rmtree(base)
    work = []
    for flavour in flavours:
        for s in strengths:
            label = f"{flavour}_s{s:.2f}"
            netlist = schematic(base / label, name, variant(cell, flavour, s, devices))
            changed = sources.load_cell(name, base / label)
            runs = {(row.bench, corner, temp) for row in chosen_rows
                    for corner in row.corners for temp in row.temps}
            for bench, corner, temp in sorted(runs, key=str):
                folder = base / label / f"{bench}_{corner}_{temp}"
                work.append(((flavour, s, bench, corner, temp),
                             (bench, name, changed, netlist, by_name[corner], temp, folder,
                              models)))
    results: dict = {}
    errors = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(key, pool.submit(run_bench, *arguments)) for key, arguments in work]
        for key, future in futures:
            try:
                results[key] = future.result()
            except KeeperError as error:
                errors.append(str(error))
    if errors:
        raise KeeperError("\n".join(errors))
    return {"rows": chosen_rows, "results": results, "flavours": flavours,
            "strengths": strengths, "w_in_um": w_in_um(cell), "devices": devices}


# ------------------------------------------------------------------------------
#  Choice
# ------------------------------------------------------------------------------
def worst_figures(sweep_result: dict) -> dict[tuple[str, float], dict[str, float]]:
    """Each row's figure at its worst corner, for each flavour and s."""
    found = {}
    for flavour in sweep_result["flavours"]:
        for s in sweep_result["strengths"]:
            per_row = {}
            for row in sweep_result["rows"]:
                values = []
                for corner in row.corners:
                    for temp in row.temps:
                        key = (flavour, s, row.bench, corner, temp)
                        if key not in sweep_result["results"]:
                            raise KeeperError(f"{row.name}: no {row.bench} run of {flavour} "
                                              f"at s = {s} at {corner} and {temp}")
                        figures = sweep_result["results"][key]
                        if row.figure not in figures:
                            raise KeeperError(f"{row.bench} printed no {row.figure}")
                        values.append(figures[row.figure])
                if not values:
                    raise KeeperError(f"{row.name}: the row names no corner or temperature")
                per_row[row.name] = min(values, key=lambda value: slack(row, value))
            found[(flavour, s)] = per_row
    return found


def table(sweep_result: dict) -> dict[tuple[str, float], dict[str, float]]:
    """Worst slack of each row for each flavour and s."""
    rows_ = {row.name: row for row in sweep_result["rows"]}
    return {key: {name: slack(rows_[name], value) for name, value in per_row.items()}
            for key, per_row in worst_figures(sweep_result).items()}


def smallest_passing(per_s: dict[float, dict[str, float]]) -> float:
    passing = [s for s, slacks in sorted(per_s.items()) if min(slacks.values()) >= 0]
    if not passing:
        raise KeeperError("no keeper strength meets every row")
    return passing[0]


def choose(slacks: dict[tuple[str, float], dict[str, float]], binding: tuple[str, ...],
           strengths: tuple[float, ...]) -> tuple[str, float, dict[str, tuple[float, float]]]:
    """Each flavour's s is its smallest passing s plus one step; the flavour with the
    larger worst slack over the binding rows at its s wins."""
    summary = {}
    for flavour in sorted({flavour for flavour, _ in slacks}):
        per_s = {s: rows_ for (name, s), rows_ in slacks.items() if name == flavour}
        s = round(smallest_passing(per_s) + S_STEP, 2)
        if s not in per_s:
            raise KeeperError(f"{flavour}: s = {s} was not swept")
        missed = sorted(row for row, value in per_s[s].items() if value < 0)
        if missed:
            raise KeeperError(f"{flavour}: s = {s} misses {', '.join(missed)}")
        chosen = [value for row, value in per_s[s].items() if row in binding]
        if not chosen:
            raise KeeperError(f"{flavour}: no binding row among {', '.join(sorted(per_s[s]))}")
        worst = min(chosen)
        summary[flavour] = (s, worst)
    flavour = max(summary, key=lambda name: (summary[name][1], name == FLAVOURS[0]))
    return flavour, summary[flavour][0], summary


def report(name: str, sweep_result: dict, slacks: dict, choice: tuple, command: str) -> str:
    chosen_flavour, chosen_s, summary = choice
    rows_ = sweep_result["rows"]
    figures = worst_figures(sweep_result)
    w_in = sweep_result["w_in_um"]
    lines = [f"<!-- Generated by usdyn/benches/keeper.py with `{command}`; do not edit. -->",
             f"# Keeper choice of {name}", "",
             "## 1 Runs", "",
             f"usdyn/benches/keeper.py ran every keeper bench of {name} for each pfet flavour and "
             "keeper strength s below, on schematic netlists that usdyn/netlists.py wrote for "
             "each one, with no wiring parasitics. Each bench ran at the corners and "
             "temperatures of its specification rows, and each figure below is the worst over "
             "them. A figure marked with an asterisk misses its limit.", ""]
    limits = [label(row) for row in rows_]
    for index, flavour in enumerate(sweep_result["flavours"]):
        lines += [f"## {2 + index} {flavour}", "",
                  f"The table below gives each row's worst figure with a {flavour} keeper.", ""]
        header = ["s", "W/L (um)"] + limits
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "|".join("---" for _ in header) + "|")
        for s in sweep_result["strengths"]:
            width, length = keeper_size(s, w_in, sweep_result["devices"])
            cells = [f"{s:.2f}", f"{width:g}/{length:g}"]
            for row in rows_:
                value = figures[(flavour, s)][row.name]
                mark = "*" if slacks[(flavour, s)][row.name] < 0 else ""
                cells.append(f"{value:.4g}{mark}")
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    section = 2 + len(sweep_result["flavours"])
    lines += [f"## {section} Choice", "",
              "Each flavour's s is its smallest s that meets every row plus one step of "
              f"{S_STEP}. The flavour with the larger worst slack over the noise-margin and "
              "evaluation rows at its s is chosen. A slack is the distance inside a limit as "
              "a share of it.", ""]
    lines.append("| Flavour | s | Worst slack of the snm and eval rows (%) |")
    lines.append("|---|---|---|")
    for flavour, (s, worst) in sorted(summary.items()):
        lines.append(f"| {flavour} | {s:.2f} | {100 * worst:.1f} |")
    lines += ["", f"The choice is {chosen_flavour} at s = {chosen_s:.2f}.", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m usdyn.benches.keeper")
    parser.add_argument("cell")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    command = f"python -m usdyn.benches.keeper {arguments.cell}"
    try:
        result = sweep(arguments.cell, arguments.jobs)
        slacks = table(result)
        binding = tuple(row.name for row in result["rows"] if row.bench in ("snm", "eval"))
        choice = choose(slacks, binding, result["strengths"])
        path = ROOT / "reports" / f"keeper-{arguments.cell}.md"
        write_atomic(path, report(arguments.cell, result, slacks, choice, command))
    except (KeeperError, SourceError) as error:
        print(f"usdyn.benches.keeper: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path.relative_to(ROOT)}: {choice[0]} at s = {choice[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
