# ==============================================================================
#  compare.py  ·  domino cells against the kit's nearest static cells
# ==============================================================================

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from usdyn import markdown, provenance, spice
from usdyn.files import write_atomic
from usdyn.indices import LOADS_PF
from usdyn.sources import ROOT, SUPPLIES, Kit, SourceError, load_kit

KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_LEF    = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
DRIVER     = "sky130_fd_sc_hd__buf_2"
LOAD       = "sky130_fd_sc_hd__inv_4"
INVERTER   = "sky130_fd_sc_hd__inv_2"    # drives the inputs of the inverter benches
CLOCK      = "CLK"

# Loads of the inverter benches, the least and the greatest of the characterisation
# tables. The Liberty writer gives the greatest as every output's max_capacitance.
INVERTER_LOADS = (("least", LOADS_PF[0]), ("greatest", LOADS_PF[-1]))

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
DATA_SWING_NS  = (1.4, 2.9)     # data pin charge window, before CLK falls

# State limits, as shares of the supply
LOW_LIMIT   = 0.1
HIGH_LIMIT  = 0.9
SWING_LIMIT = 0.9

DECK     = "compare.sp"
RESULTS  = "results.txt"
LOG      = "compare.log"
REPORT   = ROOT / "doc" / "kit-comparison.md"
EXTRACT  = "signoff extract signoff/usdyn.toml"
COMMAND  = "make compare"

DESCRIPTION = ("Delay, energy, input capacitance and area of each domino cell "
               "against the kit's nearest static cell and of each NTP cell against its "
               "keeper twin.")


class CompareError(Exception):
    """A figure of the comparison could not be made or read."""


# ------------------------------------------------------------------------------
#  Pairs
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Gate:
    """One cell of a bench and the level of each of its inputs."""
    cell:     str
    function: str
    ports:    str
    input:    str                       # driven, the last input
    high:     tuple[str, ...] = ()
    low:      tuple[str, ...] = ()

    @property
    def output(self) -> str:
        return self.ports.split()[-1]

    @property
    def short(self) -> str:
        return self.cell.removeprefix(KIT_PREFIX)


@dataclass(frozen=True)
class Pair:
    """A domino cell and the kit cells that make its function.

    Each kit gate after the first takes the previous gate's output on its
    input. The pair's kit delay runs from the first gate's input to the last
    gate's output.
    """
    key:    str                         # prefix of the pair's nets and measures
    domino: Gate
    kit:    tuple[Gate, ...]
    style:  str                         # what holds X high, the end of cell.toml's style
    twin:   str | None = None           # keeper cell of an NTP cell

    @property
    def kit_name(self) -> str:
        return " + ".join(gate.short for gate in self.kit)


KEEPER = "feedback keeper"
NTP    = "NTP"

AND3_4 = Gate("sky130_fd_sc_hd__and3_4", "X = A&B&C", "A B C VGND VNB VPB VPWR X",
              "A", high=("B", "C"))
O21A_4 = Gate("sky130_fd_sc_hd__o21a_4", "X = (A1|A2)&B1", "A1 A2 B1 VGND VNB VPB VPWR X",
              "A1", high=("B1",), low=("A2",))

# Side inputs in series with the driven input are held high, those in parallel
# low, so the driven input alone makes the output rise (usdyn design, section 6).
# Each NTP cell follows its keeper twin, with the same side inputs and kit cell.
PAIRS = (
    Pair("nand2",
         Gate("dnand2_kp_4", "Y = CLK&A&B", "A B CLK VGND VNB VPB VPWR Y",
              "A", high=("B",)),
         (AND3_4,), KEEPER),
    Pair("nand2_ntp",
         Gate("dnand2_ntp_4", "Y = CLK&A&B", "A B CLK VGND VNB VPB VPWR Y",
              "A", high=("B",)),
         (AND3_4,), NTP, twin="dnand2_kp_4"),
    Pair("nor2",
         Gate("dnor2_kp_4", "Y = CLK&(A|B)", "A B CLK VGND VNB VPB VPWR Y",
              "A", low=("B",)),
         (O21A_4,), KEEPER),
    Pair("nor2_ntp",
         Gate("dnor2_ntp_4", "Y = CLK&(A|B)", "A B CLK VGND VNB VPB VPWR Y",
              "A", low=("B",)),
         (O21A_4,), NTP, twin="dnor2_kp_4"),
    Pair("ao22",
         Gate("dao22_kp_4", "Y = CLK&(A1&A2|B1&B2)", "A1 A2 B1 B2 CLK VGND VNB VPB VPWR Y",
              "A1", high=("A2",), low=("B1", "B2")),
         (Gate("sky130_fd_sc_hd__a22o_4", "X = A1&A2|B1&B2", "A1 A2 B1 B2 VGND VNB VPB VPWR X",
               "A1", high=("A2",), low=("B1", "B2")),
          Gate("sky130_fd_sc_hd__and2_4", "X = A&B", "A B VGND VNB VPB VPWR X",
               "A", high=("B",))),
         KEEPER),
)

PAIR_NAMES = tuple(pair.domino.cell for pair in PAIRS)
SIDES      = ("domino", "static")


def select(names: list[str] | None) -> tuple[Pair, ...]:
    """The pairs of names in table order, all of them for none."""
    if not names:
        return PAIRS
    unknown = sorted(set(names) - set(PAIR_NAMES))
    if unknown:
        raise CompareError(f"no pair for {', '.join(unknown)}; pairs are {', '.join(PAIR_NAMES)}")
    return tuple(pair for pair in PAIRS if pair.domino.cell in names)


def bench(pair: Pair, side: str) -> str:
    return f"{pair.key}_{side}"


def inverter_bench(pair: Pair, side: str, label: str) -> str:
    return f"{pair.key}_{side}_{label}"


def cells(pairs: tuple[Pair, ...]) -> tuple[str, ...]:
    """Every cell the deck includes, each once."""
    listed: list[str] = []
    for pair in pairs:
        listed += [pair.domino.cell, *(gate.cell for gate in pair.kit)]
    listed += [DRIVER, LOAD, INVERTER]
    return tuple(dict.fromkeys(listed))


def ports(pairs: tuple[Pair, ...]) -> dict[str, str]:
    supplies = " ".join(SUPPLIES)
    wired = {DRIVER: f"A {supplies} X", LOAD: f"A {supplies} Y", INVERTER: f"A {supplies} Y"}
    for pair in pairs:
        for gate in (pair.domino, *pair.kit):
            wired[gate.cell] = gate.ports
    return wired


def extract_command(names: tuple[str, ...]) -> str:
    return f"{EXTRACT} {' '.join(names)}"


# ------------------------------------------------------------------------------
#  Measures
# ------------------------------------------------------------------------------
def cycle_integral(source: str, end_ns: float = CYCLE_END_NS) -> str:
    return f"integ i({source}) from={CYCLE_START_NS}n to={end_ns}n"


def states(name: str) -> dict[str, str]:
    output = f"{name}_out"
    return {f"{name}_output_idle":      f"find v({output}) at={DATA_SWING_NS[0]}n",
            f"{name}_output_evaluated": f"find v({output}) at={DATA_SWING_NS[1]}n",
            f"{name}_output_restored":  f"find v({output}) at={CYCLE_END_NS}n"}


# ngspice measures by bench. Every one must come back as a number.
def bench_measures(pairs: tuple[Pair, ...]) -> dict[str, dict[str, str]]:
    half, low, high = SUPPLY_V / 2, 0.2 * SUPPLY_V, 0.8 * SUPPLY_V
    benches: dict[str, dict[str, str]] = {}
    for pair in pairs:
        for side in SIDES:
            name = bench(pair, side)
            table = benches[name] = {}
            pin, output, supply = f"{name}_in", f"{name}_out", f"vcell_{name}"
            table[f"{name}_delay"] = (f"trig v({pin}) val={half:g} rise=1 "
                                      f"targ v({output}) val={half:g} rise=1")
            table[f"{name}_input_slew"] = (f"trig v({pin}) val={low:g} rise=1 "
                                           f"targ v({pin}) val={high:g} rise=1")
            table[f"{name}_supply_integral"] = cycle_integral(supply)
            table[f"{name}_quiet_current"] = f"find i({supply}) at={QUIET_NS}n"
            table[f"{name}_input_charge"] = (f"integ i(vsense_{pin}) "
                                             f"from={DATA_SWING_NS[0]}n to={DATA_SWING_NS[1]}n")
            table[f"{name}_input_start"] = f"find v({pin}) at={DATA_SWING_NS[0]}n"
            table[f"{name}_input_end"]   = f"find v({pin}) at={DATA_SWING_NS[1]}n"
            table.update(states(name))
        name = bench(pair, "domino")
        table = benches[name]
        table[f"{name}_clk_charge"] = (f"integ i(vsense_{name}_clk) "
                                       f"from={CLK_SWING_NS[0]}n to={CLK_SWING_NS[1]}n")
        table[f"{name}_clk_start"] = f"find v({name}_clk) at={CLK_SWING_NS[0]}n"
        table[f"{name}_clk_end"]   = f"find v({name}_clk) at={CLK_SWING_NS[1]}n"
        # Inverter benches, timed from the data inverter's falling input
        for label, _ in INVERTER_LOADS:
            for side in SIDES:
                name = inverter_bench(pair, side, label)
                table = benches[name] = {}
                start = f"trig v(data_fall) val={half:g} fall=1"
                table[f"{name}_delay"] = f"{start} targ v({name}_out) val={half:g} rise=1"
                table[f"{name}_driver_delay"] = f"{start} targ v({name}_in) val={half:g} rise=1"
                table[f"{name}_supply_integral"] = cycle_integral(f"vcell_{name}")
                table[f"{name}_input_supply_integral"] = cycle_integral(f"vinput_{name}")
                table[f"{name}_input_rise_integral"] = cycle_integral(f"vinput_{name}",
                                                                      DATA_SWING_NS[1])
                if side == "domino":
                    table[f"{name}_clock_supply_integral"] = cycle_integral(f"vclock_{name}")
                table.update(states(name))
    return benches


def measures(pairs: tuple[Pair, ...]) -> dict[str, str]:
    return {name: text for table in bench_measures(pairs).values() for name, text in table.items()}


def keys(pairs: tuple[Pair, ...] = PAIRS) -> tuple[str, ...]:
    return tuple(measures(pairs))


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------
def netlist(extracted: Path, cell: str, wired: str) -> Path:
    """The extracted netlist of cell, with the port order the bench wires."""
    path = extracted / f"{cell}.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file; run `{extract_command((cell,))}` first") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise CompareError(f"{path}: no .subckt {cell}")
    found = " ".join(match.group(1).split())
    if found != wired:
        raise CompareError(f"{path}: ports are '{found}', the bench wires '{wired}'")
    return path.resolve()


def netlists(extracted: Path, pairs: tuple[Pair, ...]) -> dict[str, Path]:
    """Every netlist of the pairs, with all missing ones named in one error."""
    needed = cells(pairs)
    missing = [cell for cell in needed if not (extracted / f"{cell}.spice").exists()]
    if missing:
        files = ", ".join(str(extracted / f"{cell}.spice") for cell in missing)
        raise CompareError(f"{files}: no such file; run `{extract_command(tuple(missing))}` "
                           "from the project root first")
    wired = ports(pairs)
    return {cell: netlist(extracted, cell, wired[cell]) for cell in needed}


# ------------------------------------------------------------------------------
#  ngspice deck
# ------------------------------------------------------------------------------
def ramp(rise_ns: float, fall_ns: float, inverted: bool = False) -> str:
    """A pulse up at rise_ns and down at fall_ns, or its complement for an inverter."""
    edge = RAMP_PS / 1000
    points = [(0, 0), (rise_ns, 0), (rise_ns + edge, SUPPLY_V),
              (fall_ns, SUPPLY_V), (fall_ns + edge, 0)]
    if inverted:
        points = [(time, SUPPLY_V - level) for time, level in points]
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def connect(gate: Gate, driven: dict[str, str], supply: str) -> str:
    """The instance's nets in port order, exactly one on each port."""
    nets: dict[str, str] = {}
    named = [*driven.items(), *((pin, "tie") for pin in gate.high), *((pin, "0") for pin in gate.low),
             ("VGND", "0"), ("VNB", "0"), ("VPB", supply), ("VPWR", supply)]
    port_list = gate.ports.split()
    for pin, net in named:
        if pin not in port_list:
            raise CompareError(f"{gate.cell} has no port {pin}")
        if pin in nets:
            raise CompareError(f"{gate.cell} port {pin} is connected twice")
        nets[pin] = net
    unconnected = [pin for pin in port_list if pin not in nets]
    if unconnected:
        raise CompareError(f"{gate.cell} leaves {', '.join(unconnected)} unconnected")
    return " ".join(nets[pin] for pin in port_list)


def driven_pin(name: str, pin: str, ramp_net: str) -> list[str]:
    net = f"{name}_{pin}"
    return [f"x{net}_driver {ramp_net} 0 0 drive_vdd drive_vdd {net}_driven {DRIVER}",
            f"vsense_{net} {net}_driven {net} 0"]


def loads(name: str) -> list[str]:
    return [f"x{name}_load{index} {name}_out 0 0 load_vdd load_vdd {name}_load{index}_y {LOAD}"
            for index in range(1, LOADS + 1)]


def levels(gate: Gate) -> str:
    held = [f"{', '.join(pins)} {level}" for pins, level in ((gate.high, "high"), (gate.low, "low"))
            if pins]
    return " and ".join(held) if held else "no side inputs"


def domino_instance(pair: Pair, name: str) -> str:
    domino = pair.domino
    driven = {domino.input: f"{name}_in", CLOCK: f"{name}_clk", domino.output: f"{name}_out"}
    return f"x{name} {connect(domino, driven, f'{name}_vdd')} {domino.cell}"


def kit_chain(pair: Pair, name: str) -> list[str]:
    """The kit cells of pair from {name}_in to {name}_out, each on the next one's input."""
    lines, previous = [], f"{name}_in"
    for index, gate in enumerate(pair.kit, 1):
        output = f"{name}_out" if index == len(pair.kit) else f"{name}_stage{index}"
        nets = connect(gate, {gate.input: previous, gate.output: output}, f"{name}_vdd")
        lines.append(f"x{name}{index} {nets} {gate.cell}")
        previous = output
    return lines


def kit_levels(pair: Pair) -> str:
    return "; ".join(levels(gate) for gate in pair.kit)


def inverter_driver(name: str, pin: str, supply: str, ramp_net: str) -> list[str]:
    """A kit inverter on its own supply, driving {name}_{pin} from ramp_net."""
    return [f"v{supply}_{name} {name}_{supply}_vdd 0 {SUPPLY_V}",
            f"x{name}_{pin}_driver {ramp_net} 0 0 {name}_{supply}_vdd {name}_{supply}_vdd "
            f"{name}_{pin} {INVERTER}"]


def benches(pair: Pair) -> dict[str, list[str]]:
    """The deck lines of each bench of pair, by bench name."""
    lines: dict[str, list[str]] = {}
    domino, name = pair.domino, bench(pair, "domino")
    lines[name] = [f"* {domino.cell}: {levels(domino)}, CLK and {domino.input} through buf_2",
                   f"vcell_{name} {name}_vdd 0 {SUPPLY_V}",
                   *driven_pin(name, "clk", "clk_ramp"),
                   *driven_pin(name, "in", "data_ramp"),
                   domino_instance(pair, name),
                   *loads(name),
                   ""]
    name = bench(pair, "static")
    lines[name] = [f"* {pair.kit_name}: {kit_levels(pair)}, {pair.kit[0].input} through buf_2",
                   f"vcell_{name} {name}_vdd 0 {SUPPLY_V}",
                   *driven_pin(name, "in", "data_ramp"),
                   *kit_chain(pair, name),
                   *loads(name),
                   ""]
    # Inverter benches with inv_2 drivers and a capacitor load
    driver = INVERTER.removeprefix(KIT_PREFIX)
    for label, load_pf in INVERTER_LOADS:
        name = inverter_bench(pair, "domino", label)
        lines[name] = [f"* {domino.cell} into {load_pf:g} pF: {levels(domino)}, "
                       f"CLK and {domino.input} through {driver}",
                       f"vcell_{name} {name}_vdd 0 {SUPPLY_V}",
                       *inverter_driver(name, "clk", "clock", "clock_fall"),
                       *inverter_driver(name, "in", "input", "data_fall"),
                       domino_instance(pair, name),
                       f"cload_{name} {name}_out 0 {load_pf:g}p",
                       ""]
        name = inverter_bench(pair, "static", label)
        lines[name] = [f"* {pair.kit_name} into {load_pf:g} pF: {kit_levels(pair)}, "
                       f"{pair.kit[0].input} through {driver}",
                       f"vcell_{name} {name}_vdd 0 {SUPPLY_V}",
                       *inverter_driver(name, "in", "input", "data_fall"),
                       *kit_chain(pair, name),
                       f"cload_{name} {name}_out 0 {load_pf:g}p",
                       ""]
    return lines


def deck(library: Path, included: dict[str, Path], pairs: tuple[Pair, ...],
         max_step_ps: float = MAX_STEP_PS, waveforms: str | None = None,
         stop_ns: float = STOP_NS, names: tuple[str, ...] | None = None) -> str:
    # A bench goes into the deck when one of its measures is wanted.
    wanted = lambda name: names is None or name in names
    per_bench = bench_measures(pairs)
    table = {name: text for measured in per_bench.values() for name, text in measured.items()
             if wanted(name)}
    # Refuse a window past the stop, where ngspice ends an integral without a word.
    for name, text in table.items():
        for end in re.findall(r"\b(?:to|at)=([-+.\deE]+)n\b", text):
            if float(end) > stop_ns:
                raise CompareError(f"measure {name} reads to {float(end):g} ns, past the run's "
                                   f"stop at {stop_ns:g} ns")
    lines = [
        f"* usdyn/reports/compare.py: {', '.join(f'{pair.domino.cell} against {pair.kit_name}' for pair in pairs)}, "
        f"{CORNER} {TEMP_C} C {SUPPLY_V} V",
        f".lib {library} {CORNER}",
        f".temp {TEMP_C}",
        *[f".include {included[cell]}" for cell in cells(pairs)],
        "",
        "* Each bench's VPWR and VPB on a supply apart from the drivers and loads",
        f"vdrive drive_vdd 0 {SUPPLY_V}",
        f"vload  load_vdd  0 {SUPPLY_V}",
        f"vtie   tie       0 {SUPPLY_V}",
        "",
        "* Straight ramps into the buf_2 drivers",
        f"vclk_ramp  clk_ramp  0 {ramp(CLK_RISE_NS, CLK_FALL_NS)}",
        f"vdata_ramp data_ramp 0 {ramp(DATA_RISE_NS, DATA_FALL_NS)}",
        "",
        "* Complements of those ramps into the inv_2 drivers",
        f"vclock_fall clock_fall 0 {ramp(CLK_RISE_NS, CLK_FALL_NS, inverted=True)}",
        f"vdata_fall  data_fall  0 {ramp(DATA_RISE_NS, DATA_FALL_NS, inverted=True)}",
        "",
    ]
    included_benches = [name for name, measured in per_bench.items() if any(map(wanted, measured))]
    for pair in pairs:
        lines += [line for name, bench_text in benches(pair).items() if name in included_benches
                  for line in bench_text]
    lines += [".control", f"tran {STEP_PS:g}p {stop_ns:g}n 0 {max_step_ps:g}p"]
    if waveforms:
        vectors = [f"v({bench(pair, side)}_{net})" for pair in pairs for side in SIDES
                   if bench(pair, side) in included_benches for net in ("in", "out")]
        lines.append(f"wrdata {waveforms} {' '.join(vectors)}")
    lines += [f"meas tran {name} {text}" for name, text in table.items()]
    # Count a measure only where length() = 1. ngspice takes any test of a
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
def parse_results(text: str, wanted: tuple[str, ...], source: str = RESULTS) -> dict[str, float]:
    """Every measure of wanted from ngspice's print output, as a finite number."""
    try:
        return spice.printed_values(text, wanted, source)
    except spice.SpiceError as error:
        raise CompareError(str(error)) from None


def read_results(path: Path, wanted: tuple[str, ...]) -> dict[str, float]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: ngspice wrote no results") from None
    return parse_results(text, wanted, str(path))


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


def check_states(results: dict[str, float], name: str, supply_v: float = SUPPLY_V) -> None:
    """Output low before, high after the evaluation and low again after the cycle."""
    low, high = LOW_LIMIT * supply_v, HIGH_LIMIT * supply_v
    for state, wanted in (("idle", "low"), ("evaluated", "high"), ("restored", "low")):
        level = results[f"{name}_output_{state}"]
        if (wanted == "low" and level > low) or (wanted == "high" and level < high):
            bound = low if wanted == "low" else high
            raise CompareError(f"{name} output is {level:.4g} V when {state}, "
                               f"not {wanted} (limit {bound:.4g} V)")


@dataclass(frozen=True)
class Figures:
    delay_ps:       float
    input_slew_ps:  float
    energy_fj:      float
    leakage_fj:     float
    input_ff:       float
    area_um2:       float


def figures(results: dict[str, float], name: str, area_um2: float) -> Figures:
    check_states(results, name)
    delay = results[f"{name}_delay"]
    if delay <= 0:
        raise CompareError(f"{name}_delay = {delay:.4g} s is not positive")
    return Figures(
        delay_ps=delay * 1e12,
        input_slew_ps=results[f"{name}_input_slew"] * 1e12,
        energy_fj=supply_energy(results[f"{name}_supply_integral"]) * 1e15,
        leakage_fj=leakage_energy(results[f"{name}_quiet_current"],
                                  (CYCLE_END_NS - CYCLE_START_NS) * 1e-9) * 1e15,
        input_ff=pin_capacitance(results[f"{name}_input_charge"], results[f"{name}_input_start"],
                                 results[f"{name}_input_end"]) * 1e15,
        area_um2=area_um2,
    )


def clock_capacitance_ff(results: dict[str, float], pair: Pair) -> float:
    name = bench(pair, "domino")
    return pin_capacitance(results[f"{name}_clk_charge"], results[f"{name}_clk_start"],
                           results[f"{name}_clk_end"]) * 1e15


@dataclass(frozen=True)
class InverterFigures:
    """Figures of a bench driven by inverters into a capacitor."""
    delay_ps:        float              # inverter input 50% to output 50%
    driver_delay_ps: float              # inverter input 50% to pin 50%
    energy_fj:       float              # the cell's own supply
    clock_fj:        float | None       # the clock inverter's supply, domino cells alone
    input_fj:        float              # the data inverter's supply
    input_rise_fj:   float              # the same, up to the end of the evaluation

    @property
    def with_clock_fj(self) -> float:
        return self.energy_fj + (self.clock_fj or 0.0)


def inverter_figures(results: dict[str, float], name: str, clocked: bool) -> InverterFigures:
    check_states(results, name)
    delay, driver = results[f"{name}_delay"], results[f"{name}_driver_delay"]
    if delay <= 0:
        raise CompareError(f"{name}_delay = {delay:.4g} s is not positive")
    if not 0 < driver < delay:
        raise CompareError(f"{name}_driver_delay = {driver:.4g} s is not between 0 and "
                           f"{name}_delay = {delay:.4g} s")
    energy = lambda key: supply_energy(results[f"{name}_{key}"]) * 1e15
    return InverterFigures(
        delay_ps=delay * 1e12,
        driver_delay_ps=driver * 1e12,
        energy_fj=energy("supply_integral"),
        clock_fj=energy("clock_supply_integral") if clocked else None,
        input_fj=energy("input_supply_integral"),
        input_rise_fj=energy("input_rise_integral"),
    )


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


def lef_path(cell: str, kit: Kit) -> Path:
    return kit.root / KIT_LEF if cell.startswith(KIT_PREFIX) else ROOT / "lef" / f"{cell}.lef"


def total_area(sizes: dict[str, tuple[float, float]], gates: tuple[Gate, ...]) -> float:
    """Summed area in um2 of the gates."""
    return sum(math.prod(sizes[gate.cell]) for gate in gates)


# ------------------------------------------------------------------------------
#  ngspice run
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    folder:  Path
    version: str
    kit:     Kit
    results: dict[str, float]

    @property
    def library(self) -> Path:
        return self.kit.models


def loaded_kit() -> Kit:
    try:
        return load_kit()
    except SourceError as error:
        raise CompareError(str(error)) from None


def log_excerpt(path: Path) -> str:
    """The failed measures of a log, or its last lines."""
    if not path.exists():
        return ""
    text = path.read_text(errors="replace")
    shown = failed_measures(text) or text.splitlines()[-15:]
    return ":\n  " + "\n  ".join(shown)


def simulate(run_folder: Path, extracted: Path, pairs: tuple[Pair, ...] = PAIRS,
             ngspice: str = "ngspice", max_step_ps: float = MAX_STEP_PS,
             waveforms: str | None = None, stop_ns: float = STOP_NS,
             names: tuple[str, ...] | None = None, kit: Kit | None = None) -> Run:
    kit = kit or loaded_kit()
    included = netlists(extracted, pairs)
    wanted = names if names is not None else keys(pairs)
    run_folder.mkdir(parents=True, exist_ok=True)
    for stale in (RESULTS, LOG, waveforms):
        if stale:
            (run_folder / stale).unlink(missing_ok=True)
    (run_folder / DECK).write_text(deck(kit.models, included, pairs, max_step_ps, waveforms,
                                        stop_ns, wanted))
    try:
        spice.run(run_folder, DECK, "compare", ngspice)
    except spice.SpiceError as error:
        raise CompareError(f"{error}{log_excerpt(run_folder / LOG)}") from None
    text = (run_folder / LOG).read_text(errors="replace")
    failed = failed_measures(text)
    if failed:
        raise CompareError(f"ngspice reports failed measures; see {run_folder / LOG}:\n  "
                           + "\n  ".join(failed))
    version = re.search(r"\b(ngspice-\d+)\b", text)
    if version is None:
        raise CompareError(f"{run_folder / LOG}: no ngspice version line")
    return Run(run_folder, version.group(1), kit, read_results(run_folder / RESULTS, wanted))


# ------------------------------------------------------------------------------
#  Commit
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Tree:
    commit:  str
    changed: bool                       # tracked files other than the report


def tree_state(root: Path, report_path: Path) -> Tree:
    """The commit of root and whether tracked files other than the report differ from it."""
    try:
        own = (str(Path(report_path).resolve().relative_to(Path(root).resolve())),)
    except ValueError:
        own = ()
    try:
        return Tree(*provenance.commit(root, leaving_out=own))
    except provenance.ProvenanceError as error:
        raise CompareError(str(error)) from None


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class InverterPair:
    load_pf: float
    domino:  InverterFigures
    static:  InverterFigures


@dataclass(frozen=True)
class Outcome:
    pair:     Pair
    domino:   Figures
    static:   Figures
    clock_ff: float
    inverter: tuple[InverterPair, ...]


def inverter_pairs(results: dict[str, float], pair: Pair) -> tuple[InverterPair, ...]:
    return tuple(InverterPair(load_pf,
                              inverter_figures(results, inverter_bench(pair, "domino", label), True),
                              inverter_figures(results, inverter_bench(pair, "static", label), False))
                 for label, load_pf in INVERTER_LOADS)


def outcomes(run: Run, pairs: tuple[Pair, ...],
             sizes: dict[str, tuple[float, float]]) -> list[Outcome]:
    return [Outcome(pair,
                    figures(run.results, bench(pair, "domino"), total_area(sizes, (pair.domino,))),
                    figures(run.results, bench(pair, "static"), total_area(sizes, pair.kit)),
                    clock_capacitance_ff(run.results, pair),
                    inverter_pairs(run.results, pair))
            for pair in pairs]


def relative(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def ratio(ours: float, kit: float) -> str:
    return f"{ours / kit:.2f}"


def joined(words: list[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def command_line(pairs: tuple[Pair, ...]) -> str:
    options = "" if pairs == PAIRS else "".join(f" --pair {pair.domino.cell}" for pair in pairs)
    return f"python -m usdyn.reports.compare{options}"


def report(run: Run, results: list[Outcome], sizes: dict[str, tuple[float, float]],
           tree: Tree) -> str:
    pairs = tuple(outcome.pair for outcome in results)
    return "\n".join([
        f"<!-- Generated by usdyn/reports/compare.py with `{COMMAND}`; do not edit. -->",
        "# Domino cells against the kit's static cells",
        "",
        *scope_section(pairs),
        *run_section(run, pairs, tree),
        *bench_section(pairs),
        *results_section(run, results),
        *method_section(run, results, sizes),
        *inverter_section(results, 6),
        *twin_section(results, 7),
    ])


def scope_section(pairs: tuple[Pair, ...]) -> list[str]:
    rows = []
    for pair in pairs:
        rows.append((pair.domino.cell, pair.style, pair.domino.function, pair.kit[0].cell,
                     pair.kit[0].function))
        rows += [("", "", "", gate.cell, gate.function) for gate in pair.kit[1:]]
    closing = ["inverters driving the inputs and with the clock driver's energy counted, at two loads."]
    if any(pair.style == NTP for pair in pairs):
        closing.append("Section 7 compares each NTP cell with its keeper twin.")
    closing.append("The table below gives the pairs in this report and the style of each domino cell.")
    text = [
        "## 1 Scope",
        "",
        "Each domino cell of usdyn is a footed domino gate. A keeper cell holds its dynamic node X",
        "high with a feedback keeper while the pull-down is off. An NTP cell holds it with",
        "noise-tolerant precharge (NTP) in place of the keeper, a weak pfet network that is the dual",
        "of the pull-down and conducts whenever the data inputs leave the pull-down off (usdyn",
        "design, section 3.1).",
        "",
        "This report compares each domino cell with the kit's nearest static cell (usdyn design,",
        f"section 1) for delay, energy per evaluation, input capacitance and area at {CORNER} "
        f"{TEMP_C} C {SUPPLY_V:.1f} V,",
        "with the same driver and load on both cells. Section 6 compares each pair again with kit",
        *closing,
        "",
        *markdown.table(("Domino cell", "Style", "Function", "Kit cells", "Function"), rows),
        "",
    ]
    for pair in pairs:
        if len(pair.kit) > 1:
            first, last = pair.kit[0], pair.kit[-1]
            text += [
                f"The kit has no single cell for {pair.domino.function.removeprefix('Y = ')}, so "
                f"{first.short} drives input {last.input} of",
                f"{last.short}, whose {', '.join(last.high)} is held high in place of the clock. "
                f"The kit figures of that pair",
                "are those of the two cells together.",
                "",
            ]
    absent = [pair for pair in PAIRS if pair not in pairs]
    if absent:
        left_out = [f"{pair.domino.cell} against {pair.kit_name}" for pair in absent]
        text += [
            f"The comparison holds {len(PAIRS)} pairs. This run holds {len(pairs)} of them and leaves "
            f"out {joined(left_out)}.",
            "",
        ]
    return text


def run_section(run: Run, pairs: tuple[Pair, ...], tree: Tree) -> list[str]:
    folder = relative(run.folder)
    changes = ("with uncommitted changes in tracked files" if tree.changed
               else "with no uncommitted change in tracked files but this report")
    return [
        "## 2 Run",
        "",
        f"This report was written at commit {tree.commit}, {changes}.",
        "",
        f"Every simulated figure comes from one ngspice run, the deck {folder}/{DECK} written and run",
        f"in {folder} by `{command_line(pairs)}`, the last step of `{COMMAND}`",
        f"({run.version}, one process, one thread, ngbehavior hsa). The deck loads section {CORNER} of the",
        f"model library {run.kit.relative(run.library)} and the netlists that",
        f"`{extract_command(cells(pairs))}`",
        "writes to build/extracted. Each netlist is flat, with Magic's coupling capacitance and no",
        f"wire resistance. The transient runs to {STOP_NS:g} ns with a maximum step of "
        f"{MAX_STEP_PS:g} ps. Every measure",
        "the run takes must return a number, or the run stops with an error and writes no report.",
        "",
    ]


def bench_section(pairs: tuple[Pair, ...]) -> list[str]:
    rows = []
    for pair in pairs:
        domino = pair.domino
        rows.append((domino.cell, domino.input, ", ".join(domino.high) or "none",
                     ", ".join(domino.low) or "none", f"{CLOCK}, {domino.input} from buf_2"))
        previous = "buf_2"
        for gate in pair.kit:
            rows.append((gate.cell, gate.input, ", ".join(gate.high) or "none",
                         ", ".join(gate.low) or "none", f"{gate.input} from {previous}"))
            previous = f"{gate.short} {gate.output}"
    copies = []
    if any(pair.style == NTP for pair in pairs):
        copies = ["Each pair has benches of its own. An NTP cell has the side inputs of its keeper",
                  "twin, and the two pairs run separate copies of the same kit bench."]
    return [
        "## 3 Bench",
        "",
        "In the benches of sections 3 to 5, the input under test is driven by the output of a kit",
        f"{DRIVER}, whose own input is a straight ramp of {RAMP_PS} ps from 0 to "
        f"{SUPPLY_V:.1f} V, so the driver",
        f"pays for the cell's input capacitance. Each bench output carries the A inputs of {LOADS} kit",
        f"{LOAD}. The VPWR and VPB of each bench share a supply of its own, apart",
        "from the supplies of the drivers and the loads.",
        "Inputs held high connect to an ideal source and inputs held low to ground.",
        "",
        "The input under test is the last input to arrive, from which delay is measured (usdyn design,",
        "section 6). Side inputs in series with it are held high and those in parallel with it are held",
        "low, so it alone makes the output rise.",
        *copies,
        "The table below gives the inputs of each cell over the run.",
        "",
        *markdown.table(("Cell", "Switching input", "Held high", "Held low", "Driven"), rows),
        "",
        f"In each domino cell CLK rises at {CLK_RISE_NS:g} ns while the input under test is low, "
        "so Y stays low. The",
        f"input then rises at {DATA_RISE_NS:g} ns as the last input, and Y rises. CLK falls at "
        f"{CLK_FALL_NS:g} ns and Y falls. The",
        f"input falls at {DATA_FALL_NS:g} ns while CLK is low, so a data input rises only while "
        "CLK is high, as a domino",
        f"input must. In each kit bench the input under test rises at {DATA_RISE_NS:g} ns and "
        f"falls at {DATA_FALL_NS:g} ns, so X rises",
        "and falls once. These times are the starts of the driver input ramps. The run requires each",
        f"bench output below {LOW_LIMIT:.0%} of VDD at {DATA_SWING_NS[0]:g} ns, above "
        f"{HIGH_LIMIT:.0%} at {DATA_SWING_NS[1]:g} ns and below {LOW_LIMIT:.0%} again at "
        f"{CYCLE_END_NS:g} ns.",
        "",
    ]


def results_section(run: Run, results: list[Outcome]) -> list[str]:
    text = [
        "## 4 Results",
        "",
        f"Each table below gives the figures of one pair from the run in {relative(run.folder)}, "
        "except the area,",
        "which is read from the LEF. The ratio is the domino cell's figure over the kit's.",
        "",
    ]
    for number, outcome in enumerate(results, 1):
        pair = outcome.pair
        text += [
            f"### 4.{number} {pair.domino.cell} against {pair.kit_name}",
            "",
            f"The table below gives the figures of {pair.domino.cell} beside those of {pair.kit_name}.",
            "",
            *markdown.table(("Figure", pair.domino.cell, pair.kit_name, "Ratio"),
                            figure_rows(outcome.domino, outcome.static)),
            "",
        ]
    return text + pins_table(run, results)


def figure_rows(domino: Figures, static: Figures) -> list[tuple[str, ...]]:
    return [
        ("delay, input 50% to output 50%", f"{domino.delay_ps:.1f} ps",
         f"{static.delay_ps:.1f} ps", ratio(domino.delay_ps, static.delay_ps)),
        ("energy per evaluation", f"{domino.energy_fj:.1f} fJ", f"{static.energy_fj:.1f} fJ",
         ratio(domino.energy_fj, static.energy_fj)),
        ("input capacitance", f"{domino.input_ff:.2f} fF", f"{static.input_ff:.2f} fF",
         ratio(domino.input_ff, static.input_ff)),
        ("area", f"{domino.area_um2:.2f} um2", f"{static.area_um2:.2f} um2",
         ratio(domino.area_um2, static.area_um2)),
    ]


def pins_table(run: Run, results: list[Outcome]) -> list[str]:
    rows = []
    for outcome in results:
        pair = outcome.pair
        clock_fj = run.results[f"{bench(pair, 'domino')}_clk_charge"] * SUPPLY_V * 1e15
        rows.append((pair.domino.cell, f"{outcome.domino.input_slew_ps:.1f} ps",
                     f"{outcome.clock_ff:.2f} fF", f"{clock_fj:.1f} fJ",
                     pair.kit_name, f"{outcome.static.input_slew_ps:.1f} ps"))
    return [
        f"### 4.{len(results) + 1} Pins",
        "",
        "The table below gives, for each pair, the 20% to 80% rise the driver gives the input under",
        "test at the pin of each cell. It gives the capacitance the CLK pin of the domino cell",
        "presents to its driver, by the same method in the same run, and the energy that costs the",
        "clock driver's supply a cycle, outside the cell's own energy. The kit cells have no CLK pin.",
        "",
        *markdown.table(("Domino cell", "Input rise", "CLK capacitance", "Clock driver energy",
                         "Kit cells", "Kit input rise"), rows),
        "",
    ]


def method_section(run: Run, results: list[Outcome],
                   sizes: dict[str, tuple[float, float]]) -> list[str]:
    pairs = tuple(outcome.pair for outcome in results)
    row_height = sizes[pairs[0].kit[0].cell][1]
    leak_rows = []
    for outcome in results:
        pair, row = outcome.pair, []
        for side, figure, label in (("domino", outcome.domino, pair.domino.cell),
                                    ("static", outcome.static, pair.kit_name)):
            quiet_na = -run.results[f"{bench(pair, side)}_quiet_current"] * 1e9
            row += [label, f"{quiet_na:.3g} nA", f"{figure.leakage_fj:.2g} fJ"]
        leak_rows.append(tuple(row))
    return [
        "## 5 Method",
        "",
        "Delay runs from the last input rising through 50% at the cell's pin to the output rising",
        "through 50% (usdyn design, section 6). Where the kit side is two cells, it runs from the first",
        "cell's input pin to the second cell's output.",
        "",
        "Energy per evaluation is the charge delivered by the bench's own supply, which feeds VPWR and",
        f"VPB, times {SUPPLY_V:.1f} V, integrated from {CYCLE_START_NS:g} ns to {CYCLE_END_NS:g} ns. "
        "For a domino cell the window holds one",
        "whole cycle, the CLK rise, the evaluation with Y rising and the precharge with Y falling. For",
        "a kit bench it holds X rising and falling once. Both cells of a two-cell kit bench share its",
        "supply, so their energies add. The energy excludes the charge the drivers put into the input",
        "pins, the ideal source on the inputs held high and the load inverters' own supply. It",
        "includes the bench's leakage over the window.",
        "",
        f"The table below gives, for each pair, the current each bench's supply delivers at "
        f"{QUIET_NS:g} ns, before",
        f"any input moves, and the energy that current comes to over the "
        f"{CYCLE_END_NS - CYCLE_START_NS:g} ns window.",
        "",
        *markdown.table(("Domino cell", "Quiet current", "Over the window",
                         "Kit cells", "Kit quiet current", "Kit over the window"), leak_rows),
        "",
        "Input capacitance is the charge that flows from the driver's output into the pin, through a 0 V",
        f"source in series, from {DATA_SWING_NS[0]:g} ns to {DATA_SWING_NS[1]:g} ns, divided by the "
        "pin's voltage change over that",
        "window. It is the capacitance the driver sees on the input's rising edge, with the Miller",
        "charge of the switching cell included. The CLK figure uses the window from "
        f"{CLK_SWING_NS[0]:g} ns to",
        f"{CLK_SWING_NS[1]:g} ns.",
        "",
        "Area is the SIZE of each cell's LEF macro, summed over the cells of a two-cell kit bench.",
        f"Rows counts the kit's {row_height:.2f} um rows of the height. The table below gives the "
        "sizes read.",
        "",
        *markdown.table(("Cell", "LEF", "Width", "Height", "Rows"),
                        area_rows(pairs, sizes, row_height, run.kit)),
        "",
    ]


def area_rows(pairs: tuple[Pair, ...], sizes: dict[str, tuple[float, float]],
              row_height: float, kit: Kit) -> list[tuple[str, ...]]:
    rows = []
    for cell in dict.fromkeys(cell for pair in pairs for cell in
                              (pair.domino.cell, *(gate.cell for gate in pair.kit))):
        width, height = sizes[cell]
        path = lef_path(cell, kit)
        shown = kit.relative(path) if cell.startswith(KIT_PREFIX) else relative(path)
        rows.append((cell, shown, f"{width:.3f} um", f"{height:.3f} um", f"{height / row_height:g}"))
    return rows


def inverter_section(results: list[Outcome], number: int) -> list[str]:
    """Inverter drivers, the clock driver's energy and capacitor loads."""
    driver = INVERTER.removeprefix(KIT_PREFIX)
    (_, least_pf), (_, greatest_pf) = INVERTER_LOADS
    next_pf = max(load for load in LOADS_PF if load < greatest_pf)
    evaluated_ns = DATA_SWING_NS[1]
    text = [
        f"## {number} Inverter drivers and the clock driver",
        "",
        "This section compares each pair again with a kit inverter on every driven input, with the",
        "energy of the clock driver counted, at the least and the greatest load of the characterisation",
        "tables.",
        "",
        "Each bench of this section differs from the bench of section 3 in its drivers and its load.",
        f"A kit {INVERTER} drives the input under test of both cells, so that each",
        f"inverter pays for the input capacitance it sees, and another {driver} drives CLK of the "
        "domino",
        "cell. Each inverter has a supply of its own, apart from the bench's. Its input is the",
        "complement of the ramp of section 3, so each pin moves at the times of section 3 plus the",
        f"inverter's delay. The output carries a capacitor of {least_pf:g} pF or {greatest_pf:g} pF "
        "in place of the",
        f"inverter loads. The large load is {greatest_pf:g} pF rather than {next_pf:g} pF because "
        "the usdyn Liberty",
        "writer gives it as the max_capacitance of every output, the heaviest load a mapped design",
        "may put on a cell.",
        "",
        "Delay runs from the inverter's input falling through 50% to the cell's output rising through",
        "50%, so it holds the inverter's delay into the cell's input capacitance. The inverter's share",
        "runs from the same point to the pin rising through 50%. The cell's own energy is the charge of",
        f"the bench's own supply times {SUPPLY_V:.1f} V over the window of section 5. The energy "
        "with the clock driver",
        "adds once the charge of the clock inverter's supply over the same window. The kit cells have",
        "no clock, so their energy with the clock driver is their own energy. The data inverter's",
        f"energy is outside both. It is given up to {evaluated_ns:g} ns, over the input's rise and "
        "the evaluation, and",
        f"over the whole window, which adds the precharge at {CLK_FALL_NS:g} ns with the input "
        "still high and the",
        "input's fall. The ratio is the domino cell's figure over the kit's.",
        "",
    ]
    figures_of = (
        (f"delay, {driver} input 50% to output 50%", "ps", lambda figure: figure.delay_ps),
        (f"{driver} delay, to the pin's 50%", "ps", lambda figure: figure.driver_delay_ps),
        ("energy per evaluation, cell alone", "fJ", lambda figure: figure.energy_fj),
        ("energy per evaluation with the clock driver", "fJ",
         lambda figure: figure.with_clock_fj),
        (f"clock {driver} energy", "fJ", lambda figure: figure.clock_fj),
        (f"data {driver} energy to {evaluated_ns:g} ns", "fJ", lambda figure: figure.input_rise_fj),
        (f"data {driver} energy over the window", "fJ", lambda figure: figure.input_fj),
    )
    for index, outcome in enumerate(results, 1):
        pair, rows = outcome.pair, []
        for label, unit, value in figures_of:
            for driven in outcome.inverter:
                ours, kit = value(driven.domino), value(driven.static)
                rows.append((label, f"{driven.load_pf:g} pF", f"{ours:.1f} {unit}",
                             "none" if kit is None else f"{kit:.1f} {unit}",
                             "none" if kit is None else f"{ours / kit:.2f}"))
        text += [
            f"### {number}.{index} {pair.domino.cell} against {pair.kit_name}",
            "",
            f"The table below gives the figures of {pair.domino.cell} beside those of "
            f"{pair.kit_name} at each load.",
            "",
            *markdown.table(("Figure", "Load", pair.domino.cell, pair.kit_name, "Ratio"), rows),
            "",
        ]
    return text


# ------------------------------------------------------------------------------
#  NTP cells against their keeper twins
# ------------------------------------------------------------------------------
def twins(results: list[Outcome]) -> list[tuple[Outcome, Outcome | None]]:
    """Each NTP cell's outcome with its keeper twin's, None where the run leaves the twin out."""
    by_cell = {outcome.pair.domino.cell: outcome for outcome in results}
    return [(outcome, by_cell.get(outcome.pair.twin)) for outcome in results
            if outcome.pair.style == NTP]


def twin_rows(ntp: Outcome, keeper: Outcome) -> list[tuple[str, ...]]:
    """The NTP cell's figures beside its twin's, the ratio the NTP cell's over the twin's."""
    if ntp.pair.twin is None or ntp.pair.twin != keeper.pair.domino.cell:
        raise CompareError(f"{keeper.pair.domino.cell} is not the keeper twin of "
                           f"{ntp.pair.domino.cell}")
    rows = figure_rows(ntp.domino, keeper.domino)
    clock = ("CLK capacitance", f"{ntp.clock_ff:.2f} fF", f"{keeper.clock_ff:.2f} fF",
             ratio(ntp.clock_ff, keeper.clock_ff))
    return [*rows[:3], clock, *rows[3:]]


def twin_section(results: list[Outcome], number: int) -> list[str]:
    """Each NTP cell against its keeper twin, none where the run holds no NTP cell."""
    matched = twins(results)
    if not matched:
        return []
    text = [
        f"## {number} NTP cells against their keeper twins",
        "",
        "An NTP cell has the function, ports and benches of its keeper twin, with NTP in place of the",
        "keeper and sizes of its own. The tables below give the figures of each NTP cell from",
        "section 4 beside those of its keeper twin from the same run. The ratio is the NTP cell's",
        "figure over its twin's.",
        "",
    ]
    index = 0
    for ntp, keeper in matched:
        cell = ntp.pair.domino.cell
        if keeper is None:
            text += [f"This run leaves out {ntp.pair.twin}, the keeper twin of {cell}, so {cell} "
                     "has no table here.", ""]
            continue
        index += 1
        twin = keeper.pair.domino.cell
        text += [
            f"### {number}.{index} {cell} against {twin}",
            "",
            f"The table below gives the figures of {cell} beside those of {twin}.",
            "",
            *markdown.table(("Figure", cell, twin, "Ratio"), twin_rows(ntp, keeper)),
            "",
        ]
    return text


# ------------------------------------------------------------------------------
#  Row cells by area
# ------------------------------------------------------------------------------
ROW_CELLS = (("inv_4",  "sky130_fd_sc_hd__inv_4"),  ("inv_8",  "sky130_fd_sc_hd__inv_8"),
             ("buf_16", "sky130_fd_sc_hd__buf_16"), ("conb_1", "sky130_fd_sc_hd__conb_1"))


def row_cell_section(text: str, kit: Kit) -> str:
    """A closing section comparing the row cells' LEF areas with the kit's."""
    numbers = [int(found) for found in re.findall(r"^## (\d+) ", text, re.M)]
    if not numbers:
        raise CompareError("the report has no numbered section")
    rows = []
    for ours, theirs in ROW_CELLS:
        area = math.prod(read_lef_size(lef_path(ours, kit), ours))
        kit_area = math.prod(read_lef_size(lef_path(theirs, kit), theirs))
        rows.append((ours, f"{area:.2f}", theirs, f"{kit_area:.2f}", f"{area / kit_area:.2f}"))
    lines = [f"## {max(numbers) + 1} Row cells", "",
             "The row cells are compared by area alone, from the SIZE of each LEF macro, "
             "usdyn's in lef/ and the kit's in its sky130_fd_sc_hd.lef. The usdyn row is "
             "twice the kit's height.", "",
             *markdown.table(("Cell", "Area (um2)", "Kit cell", "Kit area (um2)", "Ratio"), rows)]
    return text.rstrip("\n") + "\n\n" + "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------
def print_figures(results: list[Outcome]) -> None:
    for outcome in results:
        for side, figure in (("domino", outcome.domino), ("static", outcome.static)):
            name = bench(outcome.pair, side)
            print(f"{name}_delay_ps = {figure.delay_ps:.2f}")
            print(f"{name}_energy_fj = {figure.energy_fj:.2f}")
            print(f"{name}_input_ff = {figure.input_ff:.3f}")
            print(f"{name}_area_um2 = {figure.area_um2:.2f}")
        print(f"{bench(outcome.pair, 'domino')}_clk_ff = {outcome.clock_ff:.3f}")
        for (label, _), driven in zip(INVERTER_LOADS, outcome.inverter):
            for side, figure in (("domino", driven.domino), ("static", driven.static)):
                name = inverter_bench(outcome.pair, side, label)
                print(f"{name}_delay_ps = {figure.delay_ps:.2f}")
                print(f"{name}_energy_fj = {figure.energy_fj:.2f}")
                print(f"{name}_with_clock_fj = {figure.with_clock_fj:.2f}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m usdyn.reports.compare", description=DESCRIPTION)
    parser.add_argument("--pair", action="append", choices=PAIR_NAMES, metavar="CELL",
                        help=f"domino cell of a pair to run, repeatable (default all: "
                             f"{', '.join(PAIR_NAMES)})")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "compare",
                        help="run folder (default build/compare)")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the extracted netlists (default build/extracted)")
    parser.add_argument("--out", type=Path, default=REPORT, help="report (default doc/kit-comparison.md)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        pairs = select(args.pair)
        tree = tree_state(ROOT, args.out)
        kit = loaded_kit()
        netlists(args.extracted, pairs)
        sizes = {cell: read_lef_size(lef_path(cell, kit), cell)
                 for cell in cells(pairs) if cell not in (DRIVER, LOAD)}
        run = simulate(args.run_dir, args.extracted, pairs, args.ngspice, kit=kit)
        results = outcomes(run, pairs, sizes)
        text = row_cell_section(report(run, results, sizes, tree), kit)
    except CompareError as error:
        print(f"usdyn.reports.compare: error: {error}; {args.out} not written", file=sys.stderr)
        return 1
    write_atomic(args.out, text)
    print(f"wrote {relative(args.out)}")
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
