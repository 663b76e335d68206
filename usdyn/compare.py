# ==============================================================================
#  compare.py  ·  dnand2_kp_4 against the kit's and3_4
# ==============================================================================

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from usdyn.drive import SPICEINIT, model_library
from usdyn.lef import write_atomic

ROOT = Path(__file__).resolve().parent.parent

DOMINO = "dnand2_kp_4"
STATIC = "sky130_fd_sc_hd__and3_4"
DRIVER = "sky130_fd_sc_hd__buf_2"
LOAD   = "sky130_fd_sc_hd__inv_4"
CELLS  = (DOMINO, STATIC, DRIVER, LOAD)

PORTS = {
    DOMINO: "A B CLK VGND VNB VPB VPWR Y",
    STATIC: "A B C VGND VNB VPB VPWR X",
    DRIVER: "A VGND VNB VPB VPWR X",
    LOAD:   "A VGND VNB VPB VPWR Y",
}

SUPPLY_V    = 1.8
TEMP_C      = 25
CORNER      = "tt"
LOADS       = 4       # kit inv_4 inputs on each output
RAMP_PS     = 100     # driver input ramp, 0 to 100%
MAX_STEP_PS = 2.0
STEP_PS     = 1.0

# Stimulus, ns
CLK_RISE_NS    = 0.5
DATA_RISE_NS   = 1.5
CLK_FALL_NS    = 3.0
DATA_FALL_NS   = 4.0
CYCLE_START_NS = 0.4
CYCLE_END_NS   = 5.0
STOP_NS        = 5.2
QUIET_NS       = 0.2            # supply current read as leakage, before any edge
CLK_SWING_NS   = (0.4, 1.4)     # CLK pin charge window
DATA_SWING_NS  = (1.4, 2.9)     # A pin charge window, before CLK falls

# State limits, as shares of the supply
LOW_LIMIT   = 0.1
HIGH_LIMIT  = 0.9
SWING_LIMIT = 0.9

DECK     = "compare.sp"
RESULTS  = "results.txt"
LOG      = "ngspice.log"
REPORT   = ROOT / "doc" / "kit-comparison.md"
EXTRACT  = "signoff extract signoff/usdyn.toml " + " ".join(CELLS)
COMMAND  = "make compare"

DESCRIPTION = "Delay, energy, input capacitance and area of dnand2_kp_4 against the kit's and3_4."


class CompareError(Exception):
    """A figure of the comparison could not be made or read."""


# ------------------------------------------------------------------------------
#  Measures
# ------------------------------------------------------------------------------
# Name and ngspice measure; every name must come back as a number.
def measures() -> dict[str, str]:
    half, low, high = SUPPLY_V / 2, 0.2 * SUPPLY_V, 0.8 * SUPPLY_V
    table: dict[str, str] = {}
    for bench, output, supply in (("domino", "domino_y", "vcell_domino"),
                                  ("static", "static_x", "vcell_static")):
        pin = f"{bench}_a"
        table[f"{bench}_delay"] = (f"trig v({pin}) val={half:g} rise=1 "
                                   f"targ v({output}) val={half:g} rise=1")
        table[f"{bench}_input_slew"] = (f"trig v({pin}) val={low:g} rise=1 "
                                        f"targ v({pin}) val={high:g} rise=1")
        table[f"{bench}_supply_integral"] = (f"integ i({supply}) "
                                             f"from={CYCLE_START_NS}n to={CYCLE_END_NS}n")
        table[f"{bench}_quiet_current"] = f"find i({supply}) at={QUIET_NS}n"
        table[f"{bench}_a_charge"] = (f"integ i(vsense_{pin}) "
                                      f"from={DATA_SWING_NS[0]}n to={DATA_SWING_NS[1]}n")
        table[f"{bench}_a_start"] = f"find v({pin}) at={DATA_SWING_NS[0]}n"
        table[f"{bench}_a_end"]   = f"find v({pin}) at={DATA_SWING_NS[1]}n"
        table[f"{bench}_output_idle"]      = f"find v({output}) at={DATA_SWING_NS[0]}n"
        table[f"{bench}_output_evaluated"] = f"find v({output}) at={DATA_SWING_NS[1]}n"
        table[f"{bench}_output_restored"]  = f"find v({output}) at={CYCLE_END_NS}n"
    table["domino_clk_charge"] = (f"integ i(vsense_domino_clk) "
                                  f"from={CLK_SWING_NS[0]}n to={CLK_SWING_NS[1]}n")
    table["domino_clk_start"] = f"find v(domino_clk) at={CLK_SWING_NS[0]}n"
    table["domino_clk_end"]   = f"find v(domino_clk) at={CLK_SWING_NS[1]}n"
    return table


KEYS = tuple(measures())


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------
def netlist(extracted: Path, cell: str) -> Path:
    """The extracted netlist of cell, with the port order the bench wires."""
    path = extracted / f"{cell}.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file; run `{EXTRACT}` first") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise CompareError(f"{path}: no .subckt {cell}")
    ports = " ".join(match.group(1).split())
    if ports != PORTS[cell]:
        raise CompareError(f"{path}: ports are '{ports}', the bench wires '{PORTS[cell]}'")
    return path.resolve()


# ------------------------------------------------------------------------------
#  ngspice deck
# ------------------------------------------------------------------------------
def ramp(rise_ns: float, fall_ns: float) -> str:
    edge = RAMP_PS / 1000
    points = [(0, 0), (rise_ns, 0), (rise_ns + edge, SUPPLY_V),
              (fall_ns, SUPPLY_V), (fall_ns + edge, 0)]
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def loads(bench: str, output: str) -> list[str]:
    return [f"x{bench}_load{index} {output} 0 0 load_vdd load_vdd {bench}_load{index}_y {LOAD}"
            for index in range(1, LOADS + 1)]


def deck(library: Path, netlists: dict[str, Path], max_step_ps: float = MAX_STEP_PS,
         waveforms: str | None = None, stop_ns: float = STOP_NS,
         names: tuple[str, ...] = KEYS) -> str:
    table = {name: text for name, text in measures().items() if name in names}
    lines = [
        f"* usdyn/compare.py: {DOMINO} against {STATIC}, {CORNER} {TEMP_C} C {SUPPLY_V} V",
        f".lib {library} {CORNER}",
        f".temp {TEMP_C}",
        *[f".include {netlists[cell]}" for cell in CELLS],
        "",
        "* Each cell's VPWR and VPB on a supply apart from the drivers and loads",
        f"vcell_domino domino_vdd 0 {SUPPLY_V}",
        f"vcell_static static_vdd 0 {SUPPLY_V}",
        f"vdrive       drive_vdd  0 {SUPPLY_V}",
        f"vload        load_vdd   0 {SUPPLY_V}",
        f"vtie         tie        0 {SUPPLY_V}",
        "",
        "* Straight ramps into the buf_2 drivers",
        f"vclk_ramp  clk_ramp  0 {ramp(CLK_RISE_NS, CLK_FALL_NS)}",
        f"vdata_ramp data_ramp 0 {ramp(DATA_RISE_NS, DATA_FALL_NS)}",
        "",
        "* Domino bench: B tied high, CLK and A through buf_2, ammeters at the pins",
        f"xdomino_clk_driver clk_ramp  0 0 drive_vdd drive_vdd domino_clk_out {DRIVER}",
        "vsense_domino_clk domino_clk_out domino_clk 0",
        f"xdomino_a_driver   data_ramp 0 0 drive_vdd drive_vdd domino_a_out {DRIVER}",
        "vsense_domino_a domino_a_out domino_a 0",
        f"xdomino domino_a tie domino_clk 0 0 domino_vdd domino_vdd domino_y {DOMINO}",
        *loads("domino", "domino_y"),
        "",
        "* Static bench: B and C tied high, A through buf_2",
        f"xstatic_a_driver   data_ramp 0 0 drive_vdd drive_vdd static_a_out {DRIVER}",
        "vsense_static_a static_a_out static_a 0",
        f"xstatic static_a tie tie 0 0 static_vdd static_vdd static_x {STATIC}",
        *loads("static", "static_x"),
        "",
        ".control",
        f"tran {STEP_PS:g}p {stop_ns:g}n 0 {max_step_ps:g}p",
    ]
    if waveforms:
        lines.append(f"wrdata {waveforms} v(domino_a) v(domino_y) v(static_a) v(static_x)")
    lines += [f"meas tran {name} {text}" for name, text in table.items()]
    # Count a measure only where length() = 1: ngspice takes any test of a
    # missing vector as false, so length() = 0 would never fire.
    lines += ["", "* Stop with status 1 on any measure ngspice could not take", "let taken = 0"]
    for name in table:
        lines += [f"if length({name}) = 1",
                  "  let taken = taken + 1",
                  "else",
                  f"  echo compare: measure {name} failed",
                  "end"]
    lines += [
        f"if taken < {len(table)}",
        f"  echo compare: FAILED with $&taken of {len(table)} measures taken",
        "  quit 1",
        "end",
        "set numdgt=10",
        f"print {' '.join(table)} > {RESULTS}",
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------
RESULT_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_results(text: str, source: str = RESULTS,
                  keys: tuple[str, ...] = KEYS) -> dict[str, float]:
    """Every measure of keys from ngspice's print output, as a finite number."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if not match:
            continue
        key, raw = match.groups()
        if key not in keys:
            raise CompareError(f"{source}: unknown measure {key}")
        if key in found:
            raise CompareError(f"{source}: {key} is given twice")
        try:
            value = float(raw)
        except ValueError:
            raise CompareError(f"{source}: {key} = {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{source}: {key} = {raw} is not finite")
        found[key] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise CompareError(f"{source}: no value for {', '.join(missing)}")
    return found


def read_results(path: Path, keys: tuple[str, ...] = KEYS) -> dict[str, float]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: ngspice wrote no results") from None
    return parse_results(text, str(path), keys)


def failed_measures(log: str) -> list[str]:
    """Lines where ngspice reports a measure as failed."""
    return [line.strip() for line in log.splitlines()
            if re.search(r"\bmeas\w*\b.*\bfailed\b", line, re.IGNORECASE)]


# ------------------------------------------------------------------------------
#  Arithmetic
# ------------------------------------------------------------------------------
def supply_energy(source_integral: float, supply_v: float = SUPPLY_V) -> float:
    """Energy in J a source delivers, from the integral of its ngspice current.

    ngspice's i(vsource) flows into the positive terminal, so a delivering
    source integrates to a negative charge.
    """
    charge = -source_integral
    if charge <= 0:
        raise CompareError(f"the supply delivered no charge ({charge:.4g} C)")
    return supply_v * charge


def pin_capacitance(charge: float, start_v: float, end_v: float,
                    supply_v: float = SUPPLY_V) -> float:
    """Capacitance in F, charge into the pin over its swing."""
    swing = end_v - start_v
    if swing < SWING_LIMIT * supply_v:
        raise CompareError(f"the pin swung {swing:.4g} V, under {SWING_LIMIT:.0%} of {supply_v} V")
    if charge <= 0:
        raise CompareError(f"the pin drew no charge ({charge:.4g} C)")
    return charge / swing


def leakage_energy(quiet_current: float, window_s: float, supply_v: float = SUPPLY_V) -> float:
    """Energy in J of the quiet supply current over the window, same sign as supply_energy."""
    return -quiet_current * supply_v * window_s


def check_states(results: dict[str, float], bench: str, supply_v: float = SUPPLY_V) -> None:
    """Output low before, high after the evaluation and low again after the cycle."""
    low, high = LOW_LIMIT * supply_v, HIGH_LIMIT * supply_v
    for state, wanted in (("idle", "low"), ("evaluated", "high"), ("restored", "low")):
        level = results[f"{bench}_output_{state}"]
        if (wanted == "low" and level > low) or (wanted == "high" and level < high):
            bound = low if wanted == "low" else high
            raise CompareError(f"{bench} output is {level:.4g} V when {state}, "
                               f"not {wanted} (limit {bound:.4g} V)")


@dataclass(frozen=True)
class Figures:
    delay_ps:       float
    input_slew_ps:  float
    energy_fj:      float
    leakage_fj:     float
    input_ff:       float
    area_um2:       float


def figures(results: dict[str, float], bench: str, area_um2: float) -> Figures:
    check_states(results, bench)
    delay = results[f"{bench}_delay"]
    if delay <= 0:
        raise CompareError(f"{bench}_delay = {delay:.4g} s is not positive")
    return Figures(
        delay_ps=delay * 1e12,
        input_slew_ps=results[f"{bench}_input_slew"] * 1e12,
        energy_fj=supply_energy(results[f"{bench}_supply_integral"]) * 1e15,
        leakage_fj=leakage_energy(results[f"{bench}_quiet_current"],
                                  (CYCLE_END_NS - CYCLE_START_NS) * 1e-9) * 1e15,
        input_ff=pin_capacitance(results[f"{bench}_a_charge"], results[f"{bench}_a_start"],
                                 results[f"{bench}_a_end"]) * 1e15,
        area_um2=area_um2,
    )


def clock_capacitance_ff(results: dict[str, float]) -> float:
    return pin_capacitance(results["domino_clk_charge"], results["domino_clk_start"],
                           results["domino_clk_end"]) * 1e15


# ------------------------------------------------------------------------------
#  Area
# ------------------------------------------------------------------------------
def lef_size(text: str, macro: str, source: str = "LEF") -> tuple[float, float]:
    """Width and height in um from the SIZE of macro."""
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise CompareError(f"{source}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.MULTILINE)
    if size is None:
        raise CompareError(f"{source}: MACRO {macro} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise CompareError(f"{source}: MACRO {macro} SIZE {size.group(1)} BY {size.group(2)} "
                           "is not two numbers") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise CompareError(f"{source}: MACRO {macro} SIZE {width} BY {height} is not positive")
    return width, height


def read_lef_size(path: Path, macro: str) -> tuple[float, float]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file") from None
    return lef_size(text, macro, str(path))


def kit_lef() -> Path:
    kit_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(kit_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


# ------------------------------------------------------------------------------
#  ngspice run
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    folder:  Path
    version: str
    results: dict[str, float]


def simulate(run_folder: Path, extracted: Path, ngspice: str = "ngspice",
             max_step_ps: float = MAX_STEP_PS, waveforms: str | None = None,
             stop_ns: float = STOP_NS, names: tuple[str, ...] = KEYS) -> Run:
    library = model_library()
    if not library.exists():
        raise CompareError(f"{library}: model library not found (set PDK_ROOT)")
    executable = shutil.which(ngspice)
    if executable is None:
        raise CompareError(f"{ngspice}: ngspice not found")
    netlists = {cell: netlist(extracted, cell) for cell in CELLS}
    run_folder.mkdir(parents=True, exist_ok=True)
    for stale in (RESULTS, LOG, waveforms):
        if stale:
            (run_folder / stale).unlink(missing_ok=True)
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    (run_folder / DECK).write_text(deck(library, netlists, max_step_ps, waveforms, stop_ns, names))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(run_folder / LOG, "w") as log:
        status = subprocess.run(
            [executable, "-b", DECK],
            cwd=run_folder,
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
            env=environment,
        ).returncode
    text = (run_folder / LOG).read_text(errors="replace")
    failed = failed_measures(text)
    if status != 0 or failed:
        shown = failed or text.splitlines()[-15:]
        raise CompareError(f"ngspice exited with {status}; see {run_folder / LOG}:\n  "
                           + "\n  ".join(shown))
    version = re.search(r"\b(ngspice-\d+)\b", text)
    if version is None:
        raise CompareError(f"{run_folder / LOG}: no ngspice version line")
    return Run(run_folder, version.group(1), read_results(run_folder / RESULTS, names))


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------
def relative(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def kit_relative(path: Path) -> str:
    kit_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    try:
        return "PDK_ROOT/" + str(Path(path).relative_to(kit_root))
    except ValueError:
        return str(path)


def markdown_table(header: tuple[str, ...], rows: list[tuple[str, ...]]) -> list[str]:
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    line = lambda row: "| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
    return [line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|",
            *[line(row) for row in rows]]


def report(run: Run, domino: Figures, static: Figures, clock_ff: float,
           domino_lef: Path, static_lef: Path, sizes: dict[str, tuple[float, float]]) -> str:
    folder = relative(run.folder)
    quiet_na = {bench: -run.results[f"{bench}_quiet_current"] * 1e9 for bench in ("domino", "static")}
    clock_fj = run.results["domino_clk_charge"] * SUPPLY_V * 1e15
    deck_path = f"{folder}/{DECK}"
    ratio = lambda ours, kit: f"{ours / kit:.2f}"
    rows = [
        ("delay, A 50% to output 50%", f"{domino.delay_ps:.1f} ps", f"{static.delay_ps:.1f} ps",
         ratio(domino.delay_ps, static.delay_ps)),
        ("energy per evaluation", f"{domino.energy_fj:.1f} fJ", f"{static.energy_fj:.1f} fJ",
         ratio(domino.energy_fj, static.energy_fj)),
        ("input capacitance of A", f"{domino.input_ff:.2f} fF", f"{static.input_ff:.2f} fF",
         ratio(domino.input_ff, static.input_ff)),
        ("area", f"{domino.area_um2:.2f} um2", f"{static.area_um2:.2f} um2",
         ratio(domino.area_um2, static.area_um2)),
    ]
    (domino_width, domino_height), (static_width, static_height) = sizes[DOMINO], sizes[STATIC]
    text = [
        f"<!-- Generated by usdyn/compare.py with `{COMMAND}`; do not edit. -->",
        f"# {DOMINO} against the kit's and3_4",
        "",
        "## 1 Scope",
        "",
        f"{DOMINO} computes Y = CLK&A&B as a footed domino gate with a feedback keeper. The kit's",
        f"nearest static cell is {STATIC}, X = A&B&C (architecture, section 1). This report",
        f"compares their delay, energy per evaluation, input capacitance and area at {CORNER} {TEMP_C} C",
        f"{SUPPLY_V:.1f} V, with the same driver and load on both cells.",
        "",
        "## 2 Run",
        "",
        f"Every simulated figure comes from one ngspice run, the deck {deck_path} run by",
        f"`{COMMAND}` in {folder} ({run.version}, one process, one thread, ngbehavior hsa). The",
        f"deck loads section {CORNER} of the kit's sky130.lib.spice and the netlists that",
        f"`{EXTRACT}`",
        "writes to build/extracted. Each netlist is flat, with Magic's coupling capacitance and no",
        f"wire resistance. The transient runs to {STOP_NS:g} ns with a maximum step of "
        f"{MAX_STEP_PS:g} ps. Every measure",
        "the run takes must return a number, or the run stops with an error and writes no report.",
        "",
        "## 3 Bench",
        "",
        f"Each cell's input under test is driven by the output of a kit {DRIVER}, whose own",
        f"input is a straight ramp of {RAMP_PS} ps from 0 to {SUPPLY_V:.1f} V, so the driver pays for the cell's",
        f"input capacitance. Each output carries the A inputs of {LOADS} kit {LOAD}. The cell's VPWR and",
        "VPB share a supply of its own, apart from the supplies of the drivers and the loads. Inputs that",
        "are held high connect to an ideal source.",
        "",
        "The table below gives the inputs of each cell over the run.",
        "",
        *markdown_table(("Cell", "Input under test", "Held high", "Driven by buf_2"),
               [(DOMINO, "A", "B", "CLK, A"),
                (STATIC, "A", "B, C", "A")]),
        "",
        f"In {DOMINO} CLK rises at {CLK_RISE_NS:g} ns while A is low, so Y stays low. A then rises at",
        f"{DATA_RISE_NS:g} ns as the last input, and Y rises. CLK falls at {CLK_FALL_NS:g} ns and Y falls. "
        f"A falls at {DATA_FALL_NS:g} ns while",
        "CLK is low, so the data input rises only while CLK is high, as a domino input must. In",
        f"{STATIC} A rises at {DATA_RISE_NS:g} ns with B and C high and falls at {DATA_FALL_NS:g} ns, "
        "so X rises and",
        "falls once. These times are the starts of the driver input ramps. The run requires each output",
        f"below {LOW_LIMIT:.0%} of VDD at {DATA_SWING_NS[0]:g} ns, above {HIGH_LIMIT:.0%} at "
        f"{DATA_SWING_NS[1]:g} ns and below {LOW_LIMIT:.0%} again at {CYCLE_END_NS:g} ns.",
        "",
        "## 4 Results",
        "",
        f"The table below gives the figures of both cells from the run in {folder}, except the area,",
        f"which is read from the LEF. The ratio is {DOMINO}'s figure over and3_4's.",
        "",
        *markdown_table(("Figure", DOMINO, "and3_4", "Ratio"), rows),
        "",
        f"At the pin, the driver gives A a 20% to 80% rise of {domino.input_slew_ps:.1f} ps "
        f"on {DOMINO} and",
        f"{static.input_slew_ps:.1f} ps on {STATIC}. The CLK pin of {DOMINO} presents "
        f"{clock_ff:.2f} fF to its driver by",
        f"the same method in the same run, which costs the clock driver's supply {clock_fj:.1f} fJ "
        "a cycle outside",
        "the cell's own energy. and3_4 has no clock.",
        "",
        "## 5 Method",
        "",
        "Delay runs from the last input rising through 50% at the cell's pin to the output rising",
        "through 50% (architecture, section 5). The last input is A in both cells.",
        "",
        f"Energy per evaluation is the charge delivered by the cell's own supply, which feeds VPWR and",
        f"VPB, times {SUPPLY_V:.1f} V, integrated from {CYCLE_START_NS:g} ns to {CYCLE_END_NS:g} ns. "
        f"For {DOMINO} the window holds one",
        "whole cycle, the CLK rise, the evaluation with Y rising and the precharge with Y falling. For",
        f"{STATIC} it holds X rising and falling once. The energy excludes the charge the drivers",
        "put into the cell's input pins, the ideal source on the inputs held high and the load",
        "inverters' own supply. It includes the cell's leakage over the window. The current each",
        f"supply delivers at {QUIET_NS:g} ns, before any input moves, is {quiet_na['domino']:.3g} nA for "
        f"{DOMINO} and",
        f"{quiet_na['static']:.3g} nA for and3_4. Over the {CYCLE_END_NS - CYCLE_START_NS:g} ns window "
        f"that current comes to {domino.leakage_fj:.2g} fJ and",
        f"{static.leakage_fj:.2g} fJ.",
        "",
        "Input capacitance is the charge that flows from the driver's output into the pin, through a 0 V",
        f"source in series, from {DATA_SWING_NS[0]:g} ns to {DATA_SWING_NS[1]:g} ns, divided by the "
        "pin's voltage change over that",
        "window. It is the capacitance the driver sees on A's rising edge, with the Miller charge of the",
        "switching cell included. The CLK figure uses the window from "
        f"{CLK_SWING_NS[0]:g} ns to {CLK_SWING_NS[1]:g} ns.",
        "",
        f"Area is the SIZE of each cell's LEF macro. {DOMINO} is {domino_height / static_height:g} of the "
        f"kit's {static_height:.2f} um rows",
        "high. The table below gives the sizes read.",
        "",
        *markdown_table(("Cell", "LEF", "Width", "Height"),
               [(DOMINO, relative(domino_lef), f"{domino_width:.3f} um", f"{domino_height:.3f} um"),
                (STATIC, kit_relative(static_lef), f"{static_width:.3f} um", f"{static_height:.3f} um")]),
        "",
    ]
    return "\n".join(text)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m usdyn.compare", description=DESCRIPTION)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "compare",
                        help="run folder (default build/compare)")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the extracted netlists (default build/extracted)")
    parser.add_argument("--out", type=Path, default=REPORT, help="report (default doc/kit-comparison.md)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        domino_lef, static_lef = ROOT / "lef" / f"{DOMINO}.lef", kit_lef()
        sizes = {DOMINO: read_lef_size(domino_lef, DOMINO), STATIC: read_lef_size(static_lef, STATIC)}
        run = simulate(args.run_dir, args.extracted, args.ngspice)
        domino = figures(run.results, "domino", math.prod(sizes[DOMINO]))
        static = figures(run.results, "static", math.prod(sizes[STATIC]))
        clock_ff = clock_capacitance_ff(run.results)
        text = report(run, domino, static, clock_ff, domino_lef, static_lef, sizes)
    except CompareError as error:
        print(f"usdyn.compare: error: {error}; {args.out} not written", file=sys.stderr)
        return 1
    write_atomic(args.out, text)
    print(f"wrote {relative(args.out)}")
    for name, figure in (("domino", domino), ("static", static)):
        print(f"{name}_delay_ps = {figure.delay_ps:.2f}")
        print(f"{name}_energy_fj = {figure.energy_fj:.2f}")
        print(f"{name}_input_ff = {figure.input_ff:.3f}")
        print(f"{name}_area_um2 = {figure.area_um2:.2f}")
    print(f"domino_clk_ff = {clock_ff:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
