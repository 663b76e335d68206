# ==============================================================================
#  liberty.py  ·  Liberty files from the characterised tables
# ==============================================================================

from __future__ import annotations

import re
from pathlib import Path

from usdyn.files import write_atomic
from usdyn.indices import CONSTRAINT_INDEX, CONSTRAINT_LOAD_INDEX, HIGH, LOADS_PF, LOW, SLEWS_NS
from usdyn.provenance import Provenance
from usdyn.sources import MODELS, Cell, Corner, SourceError, load_cell

LIBRARY = "usdyn"
# pg_type, well pin (bias), and whether it is the cell's main rail, as in the kit
POWER_PINS = {"VPWR": ("primary_power", "VPB", True), "VGND": ("primary_ground", "VNB", False),
              "VPB": ("nwell", None, False), "VNB": ("pwell", None, False)}
PHYSICAL_ONLY = ("tap_", "fill_")


class LibertyWriteError(Exception):
    """A Liberty file that cannot be written from what the runs gave."""


# ------------------------------------------------------------------------------
#  Formatting
# ------------------------------------------------------------------------------
def number(value: float, digits: int = 6) -> str:
    text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def row(values) -> str:
    return ", ".join(number(value) for value in values)


def table(name: str, template: str, values: list, indent: str,
          first=SLEWS_NS, second=LOADS_PF, third=None) -> list[str]:
    """A 2-D table, or with a third index a 3-D one: a row of index_3 per (i, j)."""
    lines = [f"{indent}{name} ({template}) {{",
             f'{indent}  index_1 ("{row(first)}");',
             f'{indent}  index_2 ("{row(second)}");']
    if third is not None:
        lines.append(f'{indent}  index_3 ("{row(third)}");')
        values = [line for plane in values for line in plane]
    lines.append(f"{indent}  values ( \\")
    body = [f'{indent}    "{row(line)}"' for line in values]
    lines += [text + (", \\" if k < len(body) - 1 else " \\") for k, text in enumerate(body)]
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def cell_area(name: str, root: Path) -> float:
    path = root / "lef" / f"{name}.lef"
    if not path.is_file():
        raise LibertyWriteError(f"{name}: no lef/{name}.lef to take the area from")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyWriteError(f"{name}: lef/{name}.lef has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------
def pg_pins(ports: list[str]) -> list[str]:
    lines = []
    for port in ports:
        if port not in POWER_PINS:
            continue
        kind, bias, main = POWER_PINS[port]
        lines.append(f"    pg_pin ({port}) {{")
        lines.append(f"      pg_type : {kind};")
        lines.append(f"      voltage_name : {port};")
        if bias and bias in ports:
            lines.append(f'      related_bias_pin : "{bias}";')
        elif not bias:
            lines.append("      physical_connection : device_layer;")
        if main:
            lines.append("      std_cell_main_rail : true;")
        lines.append("    }")
    return lines


def constraint_groups(pin: str, clock: str, output: str, constraints: dict) -> list[str]:
    """Setups of falling and rising data and the hold of rising data against CLK."""
    lines = []
    slews = constraints.get("slews")
    for kind, timing_type, table_name in (("setup_fall", "setup_rising", "fall_constraint"),
                                          ("setup_rise", "setup_falling", "rise_constraint"),
                                          ("hold_rise", "hold_falling", "rise_constraint")):
        if pin not in constraints.get(kind, {}):
            continue
        lines += ["      timing () {",
                  f'        related_pin : "{clock}";',
                  f"        timing_type : {timing_type};"]
        if kind == "setup_rise":
            lines.append(f'        related_output_pin : "{output}";')
            lines += table(table_name, "constraint_load_template", constraints[kind][pin],
                           "        ", slews, slews, constraints["loads"])
        else:
            lines += table(table_name, "constraint_template", constraints[kind][pin],
                           "        ", slews, slews)
        lines.append("      }")
    return lines


def output_pin(name: str, function: str) -> list[str]:
    return [f"    pin ({name}) {{",
            "      direction : output;",
            "      related_power_pin : VPWR;",
            "      related_ground_pin : VGND;",
            f'      function : "({function})";']


def logic_cell(name: str, cell: Cell, data: dict, area: float) -> list[str]:
    ports = cell.ports
    lines = [f"  cell ({name}) {{",
             f"    area : {number(area)};",
             f"    cell_leakage_power : {number(data['cell_leakage_nw'], 4)};"]
    for entry in data["leakage"]:
        lines += ["    leakage_power () {",
                  f'      when : "{entry["when"]}";',
                  f"      value : {number(entry['value_nw'], 4)};",
                  "    }"]
    lines += pg_pins(ports)
    if "outputs" in data:
        for output, function in data["outputs"].items():
            lines += output_pin(output, function) + ["    }"]
        return lines + ["  }"]
    output = data["output"]
    function = cell.function.split("=", 1)[1].strip()
    constraints = data.get("constraints", {"setup_fall": {}, "setup_rise": {}, "hold_rise": {}})
    clock = data.get("clock")
    for pin, figures in data["pins"].items():
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  "      related_power_pin : VPWR;",
                  "      related_ground_pin : VGND;"]
        if pin == clock:
            lines += ["      clock : true;",
                      f"      min_pulse_width_high : {number(constraints['pulse_high'])};",
                      f"      min_pulse_width_low : {number(constraints['pulse_low'])};"]
        lines += constraint_groups(pin, clock, output, constraints)
        lines += [f"      capacitance : {number(figures['capacitance'])};",
                  f"      rise_capacitance : {number(figures['rise_capacitance'])};",
                  f"      fall_capacitance : {number(figures['fall_capacitance'])};"]
        if "rise_power" in figures:
            rise, fall = number(figures["rise_power"]), number(figures["fall_power"])
            lines += ["      internal_power () {",
                      f'        rise_power (scalar) {{ values ("{rise}"); }}',
                      f'        fall_power (scalar) {{ values ("{fall}"); }}',
                      "      }"]
        lines.append("    }")
    lines += output_pin(output, function) + [f"      max_capacitance : {number(LOADS_PF[-1])};"]
    for arc in data["arcs"]:
        lines += ["      timing () {",
                  f'        related_pin : "{arc["pin"]}";',
                  f"        timing_sense : {arc['sense']};",
                  f"        timing_type : {arc['type']};"]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if kind in arc:
                lines += table(kind, "delay_template", arc[kind], "        ")
        lines.append("      }")
    for arc in data["arcs"]:
        lines += ["      internal_power () {",
                  f'        related_pin : "{arc["pin"]}";']
        for kind in ("rise_power", "fall_power"):
            if kind in arc:
                lines += table(kind, "energy_template", arc[kind], "        ")
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def physical_cell(name: str, cell: Cell, area: float) -> list[str]:
    lines = [f"  cell ({name}) {{", f"    area : {number(area)};"]
    if name.startswith(PHYSICAL_ONLY):
        lines.append("    dont_use : true;")
    return lines + pg_pins(cell.ports) + ["  }"]


# ------------------------------------------------------------------------------
#  Library
# ------------------------------------------------------------------------------
def header(corner: Corner, command: str, run: Provenance) -> list[str]:
    """The comment that names the run and defines every figure of the file."""
    name = f"{LIBRARY}__{corner.name}"
    for field, value in (("commit", run.commit), ("date", run.date), ("ngspice", run.ngspice)):
        if not value:
            raise LibertyWriteError(f"{name}: the header has no {field} of the run")
    return [f"/* Generated by usdyn/liberty/characterise.py and usdyn/liberty/writer.py:",
            f"   {command} */",
            f"/* Made at commit {run.commit},",
            f"   {run.tree()}, on {run.date}, with {run.ngspice},",
            f"   from the models PDK_ROOT/{MODELS}, section {corner.process}. */",
            "/* Tables from ngspice on build/extracted/CELL.spice with the sign-off's",
            "   [spice] options, whose rshunt adds a shunt current to leakage. Indices",
            "   chosen for a _4 cell: input slew 20% to 80% in ns, output load in pF.",
            "   Delay 50% to 50%, straight-ramp driver. Every table point and constraint",
            "   is the worst over the side states that sensitise its pin. Energies in pJ",
            "   less leakage and, on a rising output, the load's C V^2. A domino data",
            "   pin's rise_capacitance is its charge over VDD while it rises with CLK high",
            "   and X falls, in the state of the most charge, and its fall_capacitance",
            "   while it falls with CLK low. CLK's are taken over a cycle that evaluates.",
            "   capacitance is the larger. A setup is the least time from the data edge",
            "   to the CLK edge, 50% to 50%, that keeps Y below 10% of VDD (falling data",
            "   before CLK rises, after an evaluation with it high and a precharge of",
            "   min_pulse_width_low, smallest load) or lets it reach 90% (rising data",
            "   before CLK falls, at each load of Y). A hold is the least time from CLK",
            "   falling to rising data that keeps Y below 10% of VDD at the smallest",
            "   load. CLK's pulse widths hold the same levels at the largest load, the",
            f"   widest over CLK slews of {number(CONSTRAINT_INDEX[0])} to "
            f"{number(CONSTRAINT_INDEX[-1])} ns. */"]


def attributes(corner: Corner) -> list[str]:
    """Units, operating conditions and thresholds of the library group."""
    name = f"{LIBRARY}__{corner.name}"
    low, high = number(LOW * 100), number(HIGH * 100)
    return [f"library ({name}) {{",
            "  technology (cmos);",
            "  delay_model : table_lookup;",
            '  time_unit : "1ns";',
            '  voltage_unit : "1V";',
            '  current_unit : "1mA";',
            '  pulling_resistance_unit : "1kohm";',
            '  leakage_power_unit : "1nW";',
            "  capacitive_load_unit (1, pf);",
            f"  nom_process : 1;",
            f"  nom_temperature : {number(corner.temp)};",
            f"  nom_voltage : {number(corner.vdd)};",
            f"  voltage_map (VPWR, {number(corner.vdd)});",
            "  voltage_map (VGND, 0);",
            f"  voltage_map (VPB, {number(corner.vdd)});",
            "  voltage_map (VNB, 0);",
            f"  operating_conditions ({corner.name}) {{",
            "    process : 1;",
            f"    temperature : {number(corner.temp)};",
            f"    voltage : {number(corner.vdd)};",
            "  }",
            f"  default_operating_conditions : {corner.name};",
            "  input_threshold_pct_rise : 50;",
            "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;",
            "  output_threshold_pct_fall : 50;",
            f"  slew_lower_threshold_pct_rise : {low};",
            f"  slew_lower_threshold_pct_fall : {low};",
            f"  slew_upper_threshold_pct_rise : {high};",
            f"  slew_upper_threshold_pct_fall : {high};",
            "  slew_derate_from_library : 1;",
            "  default_cell_leakage_power : 0;",
            "  default_fanout_load : 1;",
            "  default_inout_pin_cap : 0;",
            "  default_input_pin_cap : 0;",
            "  default_output_pin_cap : 0;",
            f"  default_max_transition : {number(SLEWS_NS[-1])};"]


def templates() -> list[str]:
    """The lookup table templates of delay, constraint and energy tables."""
    return ["  lu_table_template (delay_template) {",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(SLEWS_NS)}");',
            f'    index_2 ("{row(LOADS_PF)}");',
            "  }",
            "  lu_table_template (constraint_template) {",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            f'    index_1 ("{row(CONSTRAINT_INDEX)}");',
            f'    index_2 ("{row(CONSTRAINT_INDEX)}");',
            "  }",
            "  lu_table_template (constraint_load_template) {",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            "    variable_3 : related_out_total_output_net_capacitance;",
            f'    index_1 ("{row(CONSTRAINT_INDEX)}");',
            f'    index_2 ("{row(CONSTRAINT_INDEX)}");',
            f'    index_3 ("{row(CONSTRAINT_LOAD_INDEX)}");',
            "  }",
            "  power_lut_template (energy_template) {",
            "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(SLEWS_NS)}");',
            f'    index_2 ("{row(LOADS_PF)}");',
            "  }"]


def text(corner: Corner, cells: list[str], results: dict, command: str, root: Path,
         run: Provenance) -> str:
    lines = header(corner, command, run) + attributes(corner) + templates()
    for cell_name in cells:
        try:
            cell = load_cell(cell_name, root)
        except SourceError as error:
            raise LibertyWriteError(str(error)) from None
        area = cell_area(cell_name, root)
        data = results.get(cell_name)
        if data is None:
            raise LibertyWriteError(f"{cell_name}: no results at {corner.name}")
        if data.get("logic"):
            lines += logic_cell(cell_name, cell, data, area)
        else:
            lines += physical_cell(cell_name, cell, area)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(into: Path, corner: Corner, cells: list[str], results: dict, command: str,
          root: Path, run: Provenance) -> Path:
    content = text(corner, cells, results, command, root, run)
    path = Path(into) / "lib" / f"{LIBRARY}__{corner.name}.lib"
    write_atomic(path, content)
    return path
