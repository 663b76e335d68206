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
from usdyn.sources import ROOT, load_cell, load_template, template_of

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
    ("mixed_widths.stick",     "dnand2_kp_4", "mixes finger widths"),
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
    tall = [s for s in after if s.layer == "pdiff" and round(s.y2 - s.y1, 3) == 1.8]
    assert len(tall) == 1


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
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    bands = {(p.layer, p.datatype): p.bounding_box() for p in top.polygons
             if (p.layer, p.datatype) in ((93, 44), (94, 20))}
    (nx1, ny1), (nx2, ny2) = bands[(93, 44)]
    (px1, py1), (px2, py2) = bands[(94, 20)]
    assert (round(nx1, 3), round(nx2, 3)) == (0.0, 6.9)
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


def test_long_gate_pushes_its_contacts_out(tmp_path):
    shape = geometry(long_keeper(tmp_path), "dnand2_kp_4")
    keeper_x = 13 * 0.23
    contacts = sorted(s.x1 + 0.085 for s in shape.shapes
                      if s.layer == "pdc" and abs(s.y2 - 5.09) < 1e-6 and abs(s.y1 - 4.79) < 1e-6)
    beside = [x for x in contacts if abs(x - keeper_x) < 0.5]
    assert len(beside) == 2
    for x in beside:
        assert abs(x - keeper_x) - 0.15 - 0.085 >= 0.055 - 1e-9     # licon.11 kept
    poly = [s for s in shape.shapes if s.layer == "poly" and abs((s.x1 + s.x2) / 2 - keeper_x) < 1e-6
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
    shape._gates.append((14, 4.73, 5.15, 0.15, None))       # a plain pfet beside the keeper
    with pytest.raises(StickError, match="would cover the gate on column 14"):
        shape.implants()
