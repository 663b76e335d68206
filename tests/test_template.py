# ==============================================================================
#  test_template.py  ·  row template numbers and drawn cell boxes
# ==============================================================================

from __future__ import annotations

import tomllib
from pathlib import Path

import gdstk
import pytest

from usdyn.layout import magic
from usdyn.layout import template
from usdyn.sources import ROOT, TEMPLATE, SourceError, load_config, load_template, template_of

CELLS = load_config().cells


@pytest.fixture()
def numbers():
    return load_template()


@pytest.fixture()
def table() -> dict:
    """The template's TOML, for a test to edit before template_of."""
    return tomllib.loads(TEMPLATE.read_text())


# ------------------------------------------------------------------------------
#  Template numbers
# ------------------------------------------------------------------------------
def test_site_rails_and_tracks(numbers):
    assert numbers.site.name == "usdyn_site"
    assert (numbers.site.width_um, numbers.site.height_um) == (0.46, 5.44)
    assert numbers.rails.met1_width_um == 0.96
    assert (numbers.tracks.count, numbers.tracks.y_pitch_um) == (16, 0.34)
    template.check(numbers)


def test_well_edge_lies_in_its_window(numbers):
    # ndiff to nwell 0.34 um, nwell over pdiff 0.18 um, finger heights of dnand2_kp_4
    n_top = numbers.wells.n_diff_bottom_um + 3.5 / 2
    p_bottom = numbers.wells.p_diff_top_um - 4.0 / 2
    assert n_top + 0.34 <= numbers.wells.nwell_y_um <= p_bottom - 0.18


def test_tap_pitch_hand_calculation():
    assert template.tap_reach_um(29.9) == pytest.approx(14.95)


def test_tap_pitch_just_past_the_rule(table):
    table["taps"]["tap_pitch_um"] = round(66 * 0.46, 2)            # 30.36 um, 15.18 um reach
    with pytest.raises(template.TemplateError, match="past the 15.0 um"):
        template.check(template_of(table))


def test_tap_pitch_of_whole_sites(table):
    table["taps"]["tap_pitch_um"] = 29.8
    with pytest.raises(template.TemplateError, match="whole number of sites"):
        template.check(template_of(table))


def test_tracks_that_miss_the_row(table):
    table["tracks"]["count"] = 15
    with pytest.raises(template.TemplateError, match="not the row's 5.44 um"):
        template.check(template_of(table))


@pytest.mark.parametrize("section, key, value, message", [
    ("tracks", "x_pitch_um",  0.47, "is not the site width"),
    ("tracks", "x_offset_um", 0.24, "half a pitch inside"),
    ("tracks", "y_offset_um", 0.16, "half a pitch inside"),
    ("wells",  "nwell_y_um",  0.0,  "lies outside the row"),
    ("wells",  "nwell_y_um",  5.44, "lies outside the row"),
])
def test_numbers_that_disagree(table, section, key, value, message):
    table[section][key] = value
    with pytest.raises(template.TemplateError, match=message):
        template.check(template_of(table))


def test_missing_number(table):
    del table["taps"]["tap_pitch_um"]
    with pytest.raises(SourceError, match=r"missing \[taps\] tap_pitch_um"):
        template_of(table)


def test_text_in_place_of_number(table):
    table["site"]["height_um"] = "5.44"
    with pytest.raises(SourceError, match="not a number"):
        template_of(table)


def test_garbled_template(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text("[site\nwidth_um = 0.46\n")
    with pytest.raises(SourceError, match="not valid TOML"):
        load_template(path)


# ------------------------------------------------------------------------------
#  Cell height from the boundary, the stand-in for signoff's height rows
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    base = tmp_path_factory.mktemp("boxes")
    for cell in CELLS:
        magic.compile_cell(cell, build=base / "build", into=base / "views")
    return base / "build" / "gds"


# Every cell of the sign-off's list: its boundary one row tall, no drawn shape
# past the rails' half-width outside the row, and its LEF SIZE the same box.
@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cell_is_one_row_tall(drawn, numbers, cell):
    row, site = numbers.site.height_um, numbers.site.width_um
    width, height = template.cell_box(drawn / f"{cell}.gds", cell, numbers)
    assert height == row
    assert round(width / site, 6) == round(width / site)
    size = [line for line in (ROOT / "lef" / f"{cell}.lef").read_text().splitlines()
            if line.strip().startswith("SIZE")]
    assert size == [f"  SIZE {width:.3f} BY {row:.3f} ;"]


def write_cell(path: Path, shapes) -> None:
    library = gdstk.Library()
    cell = library.new_cell("probe")
    cell.add(gdstk.rectangle((0, 0), (0.46, 5.44), layer=235, datatype=4))
    for layer, corner1, corner2 in shapes:
        cell.add(gdstk.rectangle(corner1, corner2, layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))


def test_rail_overhang_is_allowed(tmp_path, numbers):
    path = tmp_path / "probe.gds"
    write_cell(path, [((68, 20), (0, -0.48), (0.46, 0.48)), ((68, 20), (0, 4.96), (0.46, 5.92))])
    assert template.cell_box(path, "probe", numbers) == (0.46, 5.44)


def test_poly_past_the_row_fails(tmp_path, numbers):
    path = tmp_path / "probe.gds"
    write_cell(path, [((66, 20), (0.2, 5.3), (0.35, 5.5))])
    with pytest.raises(template.TemplateError, match="66/20 .* leaves the cell's box"):
        template.cell_box(path, "probe", numbers)


def test_met1_past_the_rail_fails(tmp_path, numbers):
    path = tmp_path / "probe.gds"
    write_cell(path, [((68, 20), (0, -0.49), (0.46, 0.48))])
    with pytest.raises(template.TemplateError, match="leaves the cell's box"):
        template.cell_box(path, "probe", numbers)


def test_boundary_one_track_short_fails(tmp_path, numbers):
    library = gdstk.Library()
    cell = library.new_cell("probe")
    cell.add(gdstk.rectangle((0, 0), (0.46, 5.1), layer=235, datatype=4))
    library.write_gds(str(tmp_path / "probe.gds"))
    with pytest.raises(template.TemplateError, match="not the row's 5.44 um"):
        template.cell_box(tmp_path / "probe.gds", "probe", numbers)


def test_missing_and_garbled_gds(tmp_path, numbers):
    with pytest.raises(template.TemplateError, match="no such GDS"):
        template.cell_box(tmp_path / "none.gds", "probe", numbers)
    (tmp_path / "bad.gds").write_bytes(b"not a stream file")
    with pytest.raises(template.TemplateError, match="unreadable GDS"):
        template.cell_box(tmp_path / "bad.gds", "probe", numbers)

