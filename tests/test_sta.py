# ==============================================================================
#  test_sta.py  ·  usdyn Liberty in OpenSTA and its domino checks
# ==============================================================================
# OpenSTA must read every corner's Liberty without a complaint, and must check
# the constraint arcs of a domino data pin fed by another domino cell. The
# clock on the pair's CLK port also runs through dnand2_kp_4's combinational
# CLK to Y arc, so dao22_kp_4's A1 is reached by the clock as data as well as
# by the data inputs.

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usdyn.liberty import reader as liberty_reader

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
TT      = ROOT / "lib" / "usdyn__tt_025C_1v80.lib"
PAIR    = "sta_domino_pair"


# ------------------------------------------------------------------------------
#  OpenSTA
# ------------------------------------------------------------------------------
def sta(folder: Path, name: str, lines: list[str]) -> str:
    """OpenSTA on a script of lines; its output is kept beside it."""
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    (folder / f"{name}.tcl").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-exit", f"{name}.tcl"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    assert result.returncode == 0, f"sta exited {result.returncode}; see {folder / name}.log"
    return text


def complaints(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith(("Warning", "Error"))]


def read_liberty(folder: Path, path: Path) -> str:
    library = path.stem
    return sta(folder, library, [f"read_liberty {path}",
                                 f'puts "cells [llength [get_lib_cells {library}/*]]"'])


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_reads_without_complaint(tmp_path, corner):
    path = ROOT / "lib" / f"usdyn__{corner}.lib"
    assert path.is_file(), f"{path} is missing"
    text = read_liberty(tmp_path, path)
    cells = len(liberty_reader.cells(liberty_reader.read(path)))
    assert f"cells {cells}" in text.splitlines(), f"OpenSTA did not load {path.name}:\n{text}"
    assert not complaints(text), f"{path.name}:\n" + "\n".join(complaints(text))


def test_planted_fault_is_a_complaint(tmp_path):
    """A copy whose setup_falling names an output pin the cell lacks."""
    text = TT.read_text()
    start = text.index("cell (dnand2_kp_4)")
    where = text.index('related_output_pin : "Y";', start)
    patched = tmp_path / "usdyn__tt_025C_1v80.lib"
    patched.write_text(text[:where] + 'related_output_pin : "Q";'
                       + text[where + len('related_output_pin : "Y";'):])
    assert complaints(read_liberty(tmp_path, patched)), "a missing related output went unseen"


# ------------------------------------------------------------------------------
#  Checks at dao22_kp_4's A1
# ------------------------------------------------------------------------------
REPORTS = {
    "setup":         "report_checks -rise_to second/A1 -path_delay max -digits 4",
    "hold":          "report_checks -rise_to second/A1 -path_delay min -digits 4",
    "falling_setup": "report_checks -fall_to second/A1 -path_delay max -digits 4",
}


@pytest.fixture(scope="module")
def pair(tmp_path_factory) -> dict[str, str]:
    """Each report of REPORTS, and the clocks OpenSTA finds on the pins between the cells."""
    folder = tmp_path_factory.mktemp("sta_pair")
    lines = [f"read_liberty {TT}", f"read_verilog {CASES / PAIR}.v", f"link_design {PAIR}",
             f"read_sdc {CASES / PAIR}.sdc"]
    for pin in ("first/Y", "second/A1"):
        lines.append(f'puts "clocks {pin} [get_full_name [get_property [get_pins {pin}] clocks]]"')
    for name, command in REPORTS.items():
        lines += [f'puts "=== {name}"', command]
    lines.append('puts "=== end"')
    text = sta(folder, "pair", lines)
    assert not complaints(text), "\n".join(complaints(text))
    sections = dict(re.findall(r"^=== (\w+)\n(.*?)(?=^=== )", text, re.M | re.S))
    missing = [name for name in REPORTS if name not in sections]
    assert not missing, f"no report for {missing}; see {folder / 'pair.log'}"
    sections["clocks"] = text
    return sections


def library_time(report: str, kind: str) -> float:
    """The library setup or hold time of a report_checks path, in ns, as the check takes it."""
    match = re.search(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library {kind} time$", report, re.M)
    assert match, f"no library {kind} time in:\n{report}"
    value = float(match.group(1))
    # the report subtracts a setup from the capture edge and adds a hold to it
    return -value if kind == "setup" else value


def table_range(kind: str, table_kind: str) -> tuple[float, float]:
    library = liberty_reader.read(TT)
    pin = liberty_reader.pin(liberty_reader.cell(library, "dao22_kp_4"), "A1")
    tables = [arc.tables[table_kind] for arc in liberty_reader.arcs(pin, library)
              if arc.type == kind and table_kind in arc.tables]
    assert len(tables) == 1, f"dao22_kp_4 A1 has {len(tables)} {kind} {table_kind} tables"
    return float(tables[0].values.min()), float(tables[0].values.max())


def test_clock_runs_through_dnand2(pair):
    for pin in ("first/Y", "second/A1"):
        assert f"clocks {pin} clk" in pair["clocks"].splitlines(), \
            f"OpenSTA finds no clock clk on {pin}"


def test_falling_a1_comes_from_the_clock_alone(pair):
    """Data inputs only raise Y, so only CLK's precharge arc makes A1 fall."""
    assert "Startpoint: clk (clock source 'clk')" in pair["falling_setup"], \
        f"falling A1 not launched by the clock:\n{pair['falling_setup']}"


@pytest.mark.parametrize("report, kind, edge, timing, table_kind", [
    ("setup",         "setup", "falling", "setup_falling", "rise_constraint"),
    ("hold",          "hold",  "falling", "hold_falling",  "rise_constraint"),
    ("falling_setup", "setup", "rising",  "setup_rising",  "fall_constraint"),
])
def test_check_at_a1(pair, report, kind, edge, timing, table_kind):
    text = pair[report]
    assert "Endpoint: second (" + edge + " edge-triggered flip-flop clocked by clk)" in text, \
        f"{report}: not a check against CLK {edge}:\n{text}"
    assert re.search(r"^\s*-?\d+\.\d+\s+slack \((MET|VIOLATED)\)$", text, re.M), \
        f"{report}: no slack:\n{text}"
    value = library_time(text, kind)
    low, high = table_range(timing, table_kind)
    assert low <= value <= high, \
        f"{report}: OpenSTA takes {value} ns, outside {timing}'s {low} to {high} ns"
