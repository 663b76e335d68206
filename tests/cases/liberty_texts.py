# ==============================================================================
#  liberty_texts.py  ·  small usdyn-like Liberty texts for the tests
# ==============================================================================

from __future__ import annotations

# Made-up numbers, unequal along both axes and no characterisation of any cell
SLEWS = [0.01, 0.05, 0.1, 0.5, 1.5]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.1]

CORNERS = {
    "tt_025C_1v80": (1.80, 25.0, 1.0),
    "ss_100C_1v60": (1.60, 100.0, 1.6),
    "ff_n40C_1v95": (1.95, -40.0, 0.7),
}


def numbers(values) -> str:
    return ", ".join(f"{value:.6f}" for value in values)


def grid(base: float, scale: float) -> list[list[float]]:
    return [[scale * (base + 0.3 * slew + 4.0 * load) for load in LOADS] for slew in SLEWS]


def table(kind: str, rows: list[list[float]], template: str = "del_5x5", indent: str = " " * 16) -> str:
    body = (", \\\n" + indent + "    ").join(f'"{numbers(row)}"' for row in rows)
    return (f'{indent}{kind} ("{template}") {{\n'
            f'{indent}    index_1 ("{numbers(SLEWS)}");\n'
            f'{indent}    index_2 ("{numbers(LOADS)}");\n'
            f'{indent}    values ({body});\n'
            f'{indent}}}\n')


def timing(related: str, kind: str, scale: float, base: float, rise_only: bool) -> str:
    text = (f'            timing () {{\n'
            f'                related_pin : "{related}";\n'
            f'                timing_sense : positive_unate;\n'
            f'                timing_type : {kind};\n')
    text += table("cell_rise", grid(base, scale))
    text += table("rise_transition", grid(base / 2, scale))
    if not rise_only:
        text += table("cell_fall", grid(base * 0.8, scale))
        text += table("fall_transition", grid(base / 3, scale))
    return text + "            }\n"


def power(related: str, scale: float) -> str:
    return (f'            internal_power () {{\n'
            f'                related_pin : "{related}";\n'
            + table("rise_power", grid(0.02, scale), "power_5x5")
            + table("fall_power", grid(0.01, scale), "power_5x5")
            + '            }\n')


def supplies() -> str:
    return "".join(f'        pg_pin ("{name}") {{ pg_type : {kind}; voltage_name : "{name}"; }}\n'
                   for name, kind in (("VGND", "primary_ground"), ("VNB", "pwell"),
                                      ("VPB", "nwell"), ("VPWR", "primary_power")))


def setup(kind: str, table_name: str, base: float, scale: float) -> str:
    return (f'            timing () {{\n'
            f'                related_pin : "CLK";\n'
            f'                timing_type : {kind};\n'
            + table(table_name, grid(base, scale), "constraint_5x5")
            + '            }\n')


def input_pin(name: str, capacitance: float, scale: float = 1.0, clock: bool = False) -> str:
    text = (f'        pin ("{name}") {{\n'
            f'            direction : input;\n'
            f'            capacitance : {capacitance:.6f};\n'
            f'            rise_capacitance : {capacitance * 1.02:.6f};\n'
            f'            fall_capacitance : {capacitance * 0.98:.6f};\n')
    if clock:
        text += (f'            min_pulse_width_high : {0.35 * scale:.6f};\n'
                 f'            min_pulse_width_low : {0.80 * scale:.6f};\n')
    elif name != "CLK":
        text += setup("setup_rising", "fall_constraint", -0.2, scale)
        text += setup("setup_falling", "rise_constraint", 0.2, scale)
        text += setup("hold_falling", "rise_constraint", -0.05, scale)
    return text + '        }\n'


def dnand2(scale: float) -> str:
    return ('    cell ("dnand2_kp_4") {\n'
            '        area : 37.536;\n'
            f'        cell_leakage_power : {0.5 * scale:.6f};\n'
            '        leakage_power () { when : "!CLK"; value : 0.4; }\n'
            + supplies()
            + input_pin("A", 0.0041 * scale, scale)
            + input_pin("B", 0.0043 * scale, scale)
            + input_pin("CLK", 0.0062 * scale, scale, clock=True)
            + '        pin ("Y") {\n'
              '            direction : output;\n'
              '            function : "(CLK&A&B)";\n'
            + timing("CLK", "combinational", scale, 0.10, rise_only=False)
            + timing("A", "combinational_rise", scale, 0.08, rise_only=True)
            + timing("B", "combinational_rise", scale, 0.09, rise_only=True)
            + power("CLK", scale)
            + '        }\n'
              '    }\n')


def row_cell(name: str, ports: tuple[str, ...]) -> str:
    pg = "".join(f'        pg_pin ("{port}") {{ pg_type : {kind}; }}\n'
                 for port, kind in (("VGND", "primary_ground"), ("VNB", "pwell"),
                                    ("VPB", "nwell"), ("VPWR", "primary_power")) if port in ports)
    return (f'    cell ("{name}") {{\n'
            '        area : 2.5024;\n'
            '        cell_leakage_power : 0.0;\n'
            + pg +
            '    }\n')


def library(corner: str = "tt_025C_1v80", cells: str | None = None) -> str:
    voltage, temperature, scale = CORNERS[corner]
    if cells is None:
        cells = (dnand2(scale) + row_cell("tap_1", ("VGND", "VPWR"))
                 + row_cell("fill_1", ("VGND", "VNB", "VPB", "VPWR")))
    return (f'/* made-up test library at {corner} */\n'
            f'library ("usdyn__{corner}") {{\n'
            '    delay_model : table_lookup;\n'
            '    time_unit : "1ns";\n'
            '    voltage_unit : "1V";\n'
            '    leakage_power_unit : "1nW";\n'
            '    capacitive_load_unit (1, pf);\n'
            f'    nom_voltage : {voltage};\n'
            f'    nom_temperature : {temperature};\n'
            '    lu_table_template ("del_5x5") {\n'
            '        variable_1 : input_net_transition;\n'
            '        variable_2 : total_output_net_capacitance;\n'
            f'        index_1 ("{numbers(SLEWS)}");\n'
            f'        index_2 ("{numbers(LOADS)}");\n'
            '    }\n'
            '    power_lut_template ("power_5x5") {\n'
            '        variable_1 : input_transition_time;\n'
            '        variable_2 : total_output_net_capacitance;\n'
            f'        index_1 ("{numbers(SLEWS)}");\n'
            f'        index_2 ("{numbers(LOADS)}");\n'
            '    }\n'
            + cells +
            '}\n')


# ------------------------------------------------------------------------------
#  Edits
# ------------------------------------------------------------------------------
def replace_table(text: str, related: str, kind: str, new: str = "") -> str:
    """The text with the first KIND table after related_pin RELATED replaced by NEW."""
    start = text.index(f'related_pin : "{related}"')
    begin = text.rindex("\n", 0, text.index(kind, start)) + 1
    end   = text.index("}", begin) + 2
    return text[:begin] + new + text[end:]
