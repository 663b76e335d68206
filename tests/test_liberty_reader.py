# ==============================================================================
#  test_liberty_reader.py  ·  Liberty parser and its helpers
# ==============================================================================

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

from usdyn.liberty import reader as liberty_reader
from usdyn.liberty.reader import LibertyError
from usdyn.sources import ROOT, load_kit

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import liberty_texts  # noqa: E402

KIT_TT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

SMALL = """\
/* a comment { with braces } */
library (small) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    define (my_attribute, cell, string);
    lu_table_template (del_2x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.2");
        index_2 ("1, 2, 3");
    }
    cell (inv) {
        area : 1.5;
        cell_leakage_power : 0.25;
        leakage_power () { when : "A"; value : 0.3; }
        leakage_power () { when : "!A"; value : 0.2; }
        pin (A) { direction : input; capacitance : 0.002; rise_capacitance : 0.0021; }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (del_2x3) {
                    values ("1, 2, 3", \\
                            "4, 5, 6");
                }
                cell_fall (del_2x3) {
                    index_1 ("0.5, 0.6");
                    index_2 ("7, 8, 9");
                    values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
                }
            }
        }
    }
}
"""


def write(tmp_path: Path, text: str, name: str = "case.lib") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
#  Structure
# ------------------------------------------------------------------------------
def test_small_library_groups_and_attributes(tmp_path):
    library = liberty_reader.read(write(tmp_path, SMALL))
    assert library.kind == "library" and library.name == "small"
    assert library.attributes["time_unit"] == "1ns"
    assert library.complex_values("capacitive_load_unit")[0][0] == ["1", "pf"]
    assert liberty_reader.unit(library, "time_unit") == (1.0, "ns")
    assert list(liberty_reader.cells(library)) == ["inv"]
    cell = liberty_reader.cell(library, "inv")
    assert cell.line == 12
    assert liberty_reader.area(cell) == 1.5
    assert liberty_reader.leakage(cell) == (0.25, [("A", 0.3), ("!A", 0.2)])
    assert list(liberty_reader.pins(cell)) == ["A", "Y"]
    assert liberty_reader.capacitance(liberty_reader.pin(cell, "A")) == {
        "capacitance": 0.002, "rise_capacitance": 0.0021}


def test_arcs_take_indices_from_the_template_or_the_table(tmp_path):
    library = liberty_reader.read(write(tmp_path, SMALL))
    pin = liberty_reader.pin(liberty_reader.cell(library, "inv"), "Y")
    [arc] = liberty_reader.arcs(pin, library)
    assert (arc.related_pin, arc.sense, arc.type) == ("A", "negative_unate", "combinational")
    rise = arc.tables["cell_rise"]
    assert rise.index_1.tolist() == [0.1, 0.2] and rise.index_2.tolist() == [1, 2, 3]
    assert rise.values.shape == (2, 3) and rise.values[1, 0] == 4
    fall = arc.tables["cell_fall"]
    assert fall.index_1.tolist() == [0.5, 0.6] and fall.index_2.tolist() == [7, 8, 9]
    np.testing.assert_allclose(fall.values[:, 2], [0.3, 0.6])


def test_usdyn_like_library_has_rise_only_data_arcs(tmp_path):
    library = liberty_reader.read(write(tmp_path, liberty_texts.library()))
    cell = liberty_reader.cell(library, "dnand2_kp_4")
    arcs = liberty_reader.arcs(liberty_reader.pin(cell, "Y"), library)
    assert [(arc.related_pin, arc.type) for arc in arcs] == [
        ("CLK", "combinational"), ("A", "combinational_rise"), ("B", "combinational_rise")]
    assert "cell_fall" not in arcs[1].tables
    assert arcs[0].tables["cell_rise"].values.shape == (5, 5)
    assert liberty_reader.pg_pins(cell)["VPWR"] == "primary_power"
    assert liberty_reader.operating_point(library) == (1.8, 25.0)
    [power] = liberty_reader.power_arcs(liberty_reader.pin(cell, "Y"), library)
    assert power.related_pin == "CLK" and set(power.tables) == {"rise_power", "fall_power"}


def test_string_with_continuation_inside_quotes(tmp_path):
    text = 'library (x) {\n  cell (c) {\n    function : "A\\\n&B";\n  }\n}\n'
    library = liberty_reader.read(write(tmp_path, text))
    assert liberty_reader.cell(library, "c").attributes["function"] == "A&B"


# ------------------------------------------------------------------------------
#  Errors name the file and line
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        liberty_reader.read(tmp_path / "absent.lib")


def test_unclosed_brace_fails_with_line(tmp_path):
    path = write(tmp_path, SMALL.rstrip().rstrip("}"))
    with pytest.raises(LibertyError, match=rf"{path.name}:2: library 'small' is never closed"):
        liberty_reader.read(path)


def test_extra_closing_brace_fails_with_line(tmp_path):
    path = write(tmp_path, "library (x) {\n  cell (c) { area : 1; }\n  }\n}\n")
    with pytest.raises(LibertyError, match=rf"{path.name}:4: '}}' closes no group"):
        liberty_reader.read(path)


@pytest.mark.parametrize("text, line, message", [
    ("library (x) {\n  cell (c) {\n    area 1.0;\n  }\n}\n", 3, "expected ':' or '\\('"),
    ("library (x) {\n  cell (c) {\n    area : ;\n  }\n}\n", 3, "has no value"),
    ("library (x) {\n  cell (c) {\n    area : 1.0\n  }\n}\n", 4, "expected ';'"),
    ('library (x) {\n  cell (c) {\n    function : "A&B;\n  }\n}\n', 3, "quote that never closes"),
    ("library (x) {\n  /* open comment\n  cell (c) { }\n}\n", 2, "comment that never closes"),
    ("library (x) {\n}\ncell (c) { }\n", 3, "after the closed library"),
    ("library (x) {\n  cell (c) {\n    pin (A { }\n  }\n}\n", 3, "unexpected '{'"),
])
def test_garbled_text_fails_with_line(tmp_path, text, line, message):
    path = write(tmp_path, text)
    with pytest.raises(LibertyError, match=rf"{path.name}:{line}: .*{message}"):
        liberty_reader.read(path)


def test_garbled_number_fails(tmp_path):
    library = liberty_reader.read(write(tmp_path, "library (x) {\n  cell (c) {\n    area : big;\n  }\n}\n"))
    with pytest.raises(LibertyError, match=r"case.lib:2: .*area is 'big', not a number"):
        liberty_reader.area(liberty_reader.cell(library, "c"))


@pytest.mark.parametrize("values, message", [
    ('"1, 2, 3", "4, 5"',          "2 rows of 3/2 values for an index of 2 x 3"),
    ('"1, 2, 3"',                  "1 rows of 3 values for an index of 2 x 3"),
    ('"1, 2, 3", "4, 5, 6, 7"',    "2 rows of 3/4 values"),
    ('"1, 2, 3", "4, x, 6"',       "not a list of numbers"),
])
def test_table_not_matching_its_index_fails(tmp_path, values, message):
    text = SMALL.replace('values ("1, 2, 3", \\\n                            "4, 5, 6");', f"values ({values});")
    assert text != SMALL
    library = liberty_reader.read(write(tmp_path, text))
    pin = liberty_reader.pin(liberty_reader.cell(library, "inv"), "Y")
    with pytest.raises(LibertyError, match=rf"case.lib:2\d: .*{message}"):
        liberty_reader.arcs(pin, library)


def test_missing_cell_and_pin_fail(tmp_path):
    library = liberty_reader.read(write(tmp_path, SMALL))
    with pytest.raises(LibertyError, match=r"case.lib: library 'small' has no cell 'nand9'"):
        liberty_reader.cell(library, "nand9")
    with pytest.raises(LibertyError, match=r"has no pin 'Z'"):
        liberty_reader.pin(liberty_reader.cell(library, "inv"), "Z")


# ------------------------------------------------------------------------------
#  The kit's own Liberty, read in place
# ------------------------------------------------------------------------------
def test_kit_tt_liberty_parses_whole():
    library = liberty_reader.read(load_kit().file(KIT_TT))
    assert library.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert liberty_reader.operating_point(library) == (1.8, 25.0)
    cells = liberty_reader.cells(library)
    assert len(cells) > 400
    and3 = cells["sky130_fd_sc_hd__and3_4"]
    assert liberty_reader.area(and3) == pytest.approx(11.2608)
    arcs = liberty_reader.arcs(liberty_reader.pin(and3, "X"), library)
    assert [arc.related_pin for arc in arcs] == ["A", "B", "C"]
    rise = arcs[0].tables["cell_rise"]
    assert rise.values.shape == (7, 7)
    assert rise.values[0, 0] == pytest.approx(0.1340763)
    assert rise.index_2[-1] == pytest.approx(0.532847)
    # every table of every pin reads with its index sizes
    count = 0
    for cell in cells.values():
        for pin in liberty_reader.pins(cell).values():
            count += sum(len(arc.tables) for arc in liberty_reader.arcs(pin, library))
            count += sum(len(arc.tables) for arc in liberty_reader.power_arcs(pin, library))
    assert count > 10000
