# ==============================================================================
#  test_stick.py  ·  stick parser, compiler checks and committed .mag files
# ==============================================================================

from __future__ import annotations

import re
import shutil
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from usdyn.layout import magic
from usdyn.layout.stick import StickError, check, parse
from usdyn.sources import ROOT, cell_of, load_cell, load_template, read_toml, template_of

CASES = ROOT / "tests" / "cases" / "stick"
CELLS = ["dnand2_kp_4", "tap_1", "fill_1"]


def copy_project(tmp_path: Path, cells=CELLS) -> Path:
    root = tmp_path / "root"
    shutil.copytree(ROOT / "tech", root / "tech")
    for cell in cells:
        shutil.copytree(ROOT / "cells" / cell, root / "cells" / cell)
    return root


def geometry(root: Path, cell: str) -> magic.Geometry:
    shape = magic.Geometry(parse(root / "cells" / cell / f"{cell}.stick"), load_cell(cell, root),
                           load_template(root / "tech" / "template.toml"))
    shape.build()
    return shape


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------
def test_garbled_file_fails_and_writes_nothing(tmp_path):
    root = copy_project(tmp_path, ["dnand2_kp_4"])
    shutil.copy(CASES / "garbled.stick", root / "cells" / "dnand2_kp_4" / "dnand2_kp_4.stick")
    build = root / "build"
    with pytest.raises(StickError, match=r"garbled|dnand2_kp_4.stick:7: unknown statement 'wiggle'"):
        magic.compile_cell("dnand2_kp_4", root=root, build=build, into=root / "views")
    assert not build.exists()
    assert not (root / "views").exists()


def test_missing_file_fails_and_writes_nothing(tmp_path):
    root = copy_project(tmp_path, ["fill_1"])
    (root / "cells" / "fill_1" / "fill_1.stick").unlink()
    with pytest.raises(StickError, match="no such stick diagram"):
        magic.compile_cell("fill_1", root=root, build=root / "build", into=root / "views")
    assert not (root / "build").exists()


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.stick"
    path.write_bytes(b"cell \xff\xfe\n")
    with pytest.raises(StickError, match="not a text file"):
        parse(path)


def test_crooked_segment_fails():
    with pytest.raises(StickError, match="not straight"):
        parse(CASES / "crooked.stick")


@pytest.mark.parametrize("case, cell, message", [
    ("off_track.stick",        "fill_1",      "not on a track crossing"),
    ("short_finger.stick",     "dnand2_kp_4", "output_p has 2 fingers in cell.toml but 1"),
])
def test_topology_errors(case, cell, message):
    with pytest.raises(StickError, match=message):
        check(parse(CASES / case), load_cell(cell), load_template())


def output_width(w_um: float):
    """dnand2_kp_4 with its two-finger output pfet w_um wide."""
    cell = load_cell("dnand2_kp_4")
    return replace(cell, devices=tuple(replace(device, w_um=w_um) if device.name == "output_p"
                                       else device for device in cell.devices))


def test_finger_off_the_grid_fails():
    stick = parse(ROOT / "cells" / "dnand2_kp_4" / "dnand2_kp_4.stick")
    check(stick, output_width(4.01), load_template())              # 2.005 um a finger: on grid
    with pytest.raises(StickError, match="off the 0.005 um manufacturing grid"):
        check(stick, output_width(4.002), load_template())         # 2.001 um a finger: off grid


def test_finger_grid_comes_from_the_template():
    table = tomllib.loads((ROOT / "tech" / "template.toml").read_text())
    table["devices"]["grid_um"] = 0.001
    stick = parse(ROOT / "cells" / "dnand2_kp_4" / "dnand2_kp_4.stick")
    check(stick, output_width(4.002), template_of(table))          # 2.001 um a finger: on grid
    with pytest.raises(StickError, match="off the 0.001 um manufacturing grid"):
        check(stick, output_width(4.0021), template_of(table))


def test_contact_on_no_poly_fails():
    stick = parse(CASES / "floating_contact.stick")
    shape = magic.Geometry(stick, load_cell("fill_1"), load_template())
    with pytest.raises(StickError, match="on no poly"):
        shape.build()


# ------------------------------------------------------------------------------
#  Steps, shared contacts and dense columns
# ------------------------------------------------------------------------------
STEPS = cell_of(read_toml(CASES / "steps" / "cell.toml", "cell description"), "steps")


def steps(case: str) -> magic.Geometry:
    """The test cell of tests/cases/stick/steps drawn from one stick case."""
    shape = magic.Geometry(parse(CASES / case), STEPS, load_template())
    shape.build()
    return shape


def boxes(shape: magic.Geometry, layer: str) -> list:
    return sorted((round(s.x1, 4), round(s.y1, 4), round(s.x2, 4), round(s.y2, 4))
                  for s in shape.shapes if s.layer == layer)


def test_step_on_an_inner_node_moves_the_narrow_gate():
    shape = steps("steps/steps.stick")
    # upper (0.84 um) on column 11, lower (0.42 um) on column 13 across the
    # uncontacted node: L/2 + 0.25 (poly.7) + 0.075 (poly.4) + L/2 = 0.475 um.
    assert shape.x(11) == pytest.approx(11 * 0.23)
    assert shape.x(13) - shape.x(11) == pytest.approx(0.475)
    wide = [b for b in boxes(shape, "ndiff") if b[3] == pytest.approx(0.29 + 0.84)]
    upper = next(b for b in wide if b[0] < 11 * 0.23 < b[2])
    assert upper[2] == pytest.approx(11 * 0.23 + 0.075 + 0.25)
    lower_poly = next(b for b in boxes(shape, "poly") if b[0] < shape.x(13) < b[2])
    assert lower_poly[0] - upper[2] == pytest.approx(0.075)


def test_step_on_a_contact_spans_the_shorter_finger():
    shape = steps("steps/steps.stick")
    # wide (0.84 um) on column 3 and narrow (0.42 um) on column 5 share Y on column 4.
    assert shape.x(5) - shape.x(3) == pytest.approx(0.475)
    contact = next(b for b in boxes(shape, "ndc") if b[0] < 4 * 0.23 < b[2])
    assert (contact[1], contact[3]) == pytest.approx((0.29 + 0.06, 0.29 + 0.42 - 0.06))
    assert shape.x(5) - 0.075 - contact[2] >= 0.055 - 1e-9          # licon.11 kept


def test_step_between_pinned_gates_fails_naming_the_line():
    with pytest.raises(StickError, match=r"step_pinned.stick:7: the gates on columns 3 to 5 "
                                         r"cannot keep their spacing .* pins on columns \[3, 5\]"):
        steps("step_pinned.stick")


def test_narrow_finger_between_held_steps_fails_naming_the_line():
    with pytest.raises(StickError, match=r"notch_squeezed.stick:7: the gates on columns 5 to 9 "
                                         r"cannot keep their spacing"):
        steps("notch_squeezed.stick")


def test_long_gates_on_one_contact_move_apart():
    cell = cell_of(read_toml(CASES / "long_pair" / "cell.toml", "cell description"), "long_pair")
    shape = magic.Geometry(parse(CASES / "long_pair" / "long_pair.stick"), cell, load_template())
    shape.build()
    # Each side of the X contact needs L/2 + 0.085 + 0.055 um, 0.2525 um, which the
    # contact's 0.005 um grid makes 0.255 um: the pinned left gate stays, the right moves.
    assert shape.x(3) == pytest.approx(3 * 0.23)
    assert shape.x(5) - shape.x(3) == pytest.approx(0.51)
    contact = next(b for b in boxes(shape, "pdc") if b[0] < 4 * 0.23 + 0.05 < b[2])
    gates = [b for b in boxes(shape, "poly") if b[3] > 5.0]
    assert contact[0] - max(g[2] for g in gates if g[2] < contact[0]) >= 0.055 - 1e-9
    assert min(g[0] for g in gates if g[0] > contact[2]) - contact[2] >= 0.055 - 1e-9


def test_dense_span_takes_the_contacted_pitch():
    shape = steps("dense.stick")
    assert [round(shape.x(column), 4) for column in range(4, 15)] == \
        [0.92, 1.15, 1.365, 1.58, 1.795, 2.055, 2.225, 2.44, 2.655, 2.99, 3.22]
    # lower, narrower than upper across column 8, moves 0.045 um off its column.
    assert shape.x(9) - shape.x(7) == pytest.approx(0.475)
    gates = [b for b in boxes(shape, "poly") if b[1] < 0.29 < b[3]]
    contacts = boxes(shape, "ndc")
    for gate in gates:
        nearest = min(min(abs(c[0] - gate[2]), abs(gate[0] - c[2])) for c in contacts)
        assert nearest >= 0.055 - 1e-9                                # licon.11 kept
    assert min(abs(c[0] - g[2]) for c in contacts for g in gates) == pytest.approx(0.055)


def test_dense_span_of_one_column_fails_naming_the_line():
    with pytest.raises(StickError, match=r"dense_garbled.stick:7: expected 'dense FIRST LAST'"):
        parse(CASES / "dense_garbled.stick")


def test_pin_inside_a_dense_span_fails_naming_the_line():
    with pytest.raises(StickError, match=r"dense_pin_off_track.stick:10: pin C on column 7 "
                                         r"lies -0.030 um off its track"):
        steps("dense_pin_off_track.stick")


@pytest.mark.parametrize("line, message", [
    ("dense 12 5", "dense columns must rise, 12 to 5"),
    ("dense 5 19", "dense span 5 to 19 runs outside columns 0 to 18"),
    ("dense 5 x",  "column 'x' is not a whole number"),
])
def test_garbled_dense_spans_fail(tmp_path, line, message):
    text = (CASES / "dense.stick").read_text().replace("dense 5 12", line)
    path = tmp_path / "dense.stick"
    path.write_text(text)
    with pytest.raises(StickError, match=re.escape(f"{path}:7") + ".*" + re.escape(message)):
        magic.Geometry(parse(path), STEPS, load_template())


# ------------------------------------------------------------------------------
#  Widths come from cell.toml
# ------------------------------------------------------------------------------
def test_width_changes_geometry(tmp_path):
    root = copy_project(tmp_path, ["dnand2_kp_4"])
    before = geometry(root, "dnand2_kp_4").shapes
    cell_toml = root / "cells" / "dnand2_kp_4" / "cell.toml"
    text = cell_toml.read_text()
    marker = 'pins    = ["Y", "X", "VPWR", "VPB"]\nw_um    = 4.0'
    assert marker in text
    cell_toml.write_text(text.replace(marker, marker.replace("4.0", "3.6")))
    after = geometry(root, "dnand2_kp_4").shapes
    assert before != after
    heights = {round(s.y2 - s.y1, 3) for s in after if s.layer == "pdiff"}
    assert 1.8 in heights and 2.0 not in heights


# ------------------------------------------------------------------------------
#  Committed .mag files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_committed_mag_header(cell):
    lines = (ROOT / "cells" / cell / f"{cell}.mag").read_text().splitlines()
    assert lines[0] == "magic"
    assert "timestamp 1" in lines
    assert f"string GENERATOR usdyn/layout/magic.py from cells/{cell}/{cell}.stick" in lines
    assert any(line.startswith("string MASKHINTS_NSDM ") for line in lines)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_mag_loads_in_magic(tmp_path, cell):
    shutil.copy(ROOT / "cells" / cell / f"{cell}.mag", tmp_path)
    script = tmp_path / "load.tcl"
    script.write_text(f"load {cell}\nputs \"LOADED [cellname list top]\"\n"
                      "puts \"PROPERTY [property GENERATOR]\"\n"
                      "puts \"HINTS [property MASKHINTS_NSDM]\"\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()),
                             str(script)], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    loaded = next(line for line in result.stdout.splitlines() if line.startswith("LOADED "))
    assert cell in loaded.split()
    assert "zero timestamp" not in result.stdout + result.stderr
    def boxes(values: str) -> set[tuple[str, ...]]:
        words = values.split()
        return {tuple(words[i:i + 4]) for i in range(0, len(words), 4)}

    hints = (ROOT / "cells" / cell / f"{cell}.mag").read_text().split("string MASKHINTS_NSDM ")[1]
    loaded = next(line for line in result.stdout.splitlines() if line.startswith("HINTS "))
    assert boxes(loaded[len("HINTS "):]) == boxes(hints.splitlines()[0])
    assert f"PROPERTY usdyn/layout/magic.py from cells/{cell}/{cell}.stick" in result.stdout


def test_implant_bands_reach_the_gds(tmp_path):
    import gdstk
    gds = magic.compile_cell("dnand2_kp_4", build=tmp_path / "build", into=tmp_path / "views")
    width = parse(ROOT / "cells" / "dnand2_kp_4" / "dnand2_kp_4.stick").sites * 0.46
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    bands = {(p.layer, p.datatype): p.bounding_box() for p in top.polygons
             if (p.layer, p.datatype) in ((93, 44), (94, 20))}
    (nx1, ny1), (nx2, ny2) = bands[(93, 44)]
    (px1, py1), (px2, py2) = bands[(94, 20)]
    assert (round(nx1, 3), round(nx2, 3)) == (0.0, round(width, 3))
    assert round(ny2, 3) == round(py1, 3) == 2.72


# ------------------------------------------------------------------------------
#  Long and hvt gates
# ------------------------------------------------------------------------------
def long_keeper(tmp_path: Path) -> Path:
    root = copy_project(tmp_path, ["dnand2_kp_4"])
    change = tomllib.loads((CASES / "long_gate.toml").read_text())
    path = root / "cells" / "dnand2_kp_4" / "cell.toml"
    text = path.read_text()
    block = re.search(r'name    = "keeper"\nkind    = "[^"]+"\n(pins    = .*\n)w_um    = [\d.]+\n'
                      r'l_um    = [\d.]+', text)
    assert block, "cell.toml has no keeper block of the usual form"
    new = (f'name    = "keeper"\nkind    = "{change["kind"]}"\n{block.group(1)}'
           f'w_um    = {change["w_um"]}\nl_um    = {change["l_um"]}')
    path.write_text(text[:block.start()] + new + text[block.end():])
    return root


def keeper_column(shape: magic.Geometry) -> int:
    strip = next(strip for strip in shape.stick.strips if "keeper" in strip.tokens)
    return strip.column + strip.tokens.index("keeper")


def test_long_gate_pushes_its_contacts_out(tmp_path):
    shape = geometry(long_keeper(tmp_path), "dnand2_kp_4")
    keeper_x = shape.x(keeper_column(shape))
    contacts = sorted(s.x1 + 0.085 for s in shape.shapes
                      if s.layer == "pdc" and abs(s.y2 - 5.09) < 1e-6 and abs(s.y1 - 4.79) < 1e-6)
    beside = [x for x in contacts if abs(x - keeper_x) < 0.5]
    assert len(beside) == 2
    for x in beside:
        assert abs(x - keeper_x) - 0.15 - 0.085 >= 0.055 - 1e-9     # licon.11 kept
    poly = [s for s in shape.shapes if s.layer == "poly" and abs((s.x1 + s.x2) / 2 - keeper_x) < 0.005
            and s.y2 > 5.0]
    assert round(poly[0].x2 - poly[0].x1, 3) == 0.3


def test_hvt_gate_gets_hvtp_to_the_top_edge(tmp_path):
    shape = geometry(long_keeper(tmp_path), "dnand2_kp_4")
    boxes = shape.implants()["HVTP"]
    assert len(boxes) == 1
    x1, y1, x2, y2 = boxes[0]
    assert y2 == 5.44 and x2 - x1 >= 0.38
    assert [s for s in shape.shapes if s.layer == "pfethvt"]


def test_hvtp_over_a_plain_gate_fails(tmp_path):
    shape = geometry(long_keeper(tmp_path), "dnand2_kp_4")
    beside = keeper_column(shape) + 1
    shape._gates.append((beside, 4.73, 5.15, 0.15, None))   # a plain pfet beside the keeper
    with pytest.raises(StickError, match=f"would cover the gate on column {beside}"):
        shape.implants()
