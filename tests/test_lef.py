# ==============================================================================
#  test_lef.py  ·  LEF writer on small GDS fixtures
# ==============================================================================

from __future__ import annotations

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT))
sys.path.insert(0, str(PROJECT / "tests" / "cases"))

from lef_fixtures import LI1, LI1_TEXT, MET1, TEMPLATE, Case, box, crossing  # noqa: E402
from usdyn import sources  # noqa: E402
from usdyn.layout import lef  # noqa: E402

NUMBERS = sources.load_template()
SIGNALS = ["A", "B", "CLK", "Y"]


# ------------------------------------------------------------------------------
#  LEF reader
# ------------------------------------------------------------------------------
def parse(text: str) -> dict:
    """Size, site, pins with their shapes, OBS and pin order of the writer's LEF."""
    found = {"pins": {}, "obs": [], "order": []}
    pin, shapes, layer = None, None, None
    for raw in text.splitlines():
        words = raw.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "SIZE" and pin is None:
            found["size"] = (float(words[1]), float(words[3]))
        elif key == "SITE" and len(words) == 2 and pin is None and "macro" in found:
            found["site"] = words[1]
        elif key == "MACRO":
            found["macro"] = words[1]
        elif key in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY") and pin is None and shapes is None:
            found[key.lower()] = words[1:]
        elif key == "PIN":
            pin = found["pins"].setdefault(words[1], {"shapes": []})
            found["order"].append(words[1])
        elif key in ("DIRECTION", "USE", "SHAPE") and pin is not None:
            pin[key.lower()] = words[1]
        elif key == "PORT":
            shapes = pin["shapes"]
        elif key == "OBS":
            shapes = found["obs"]
        elif key == "LAYER":
            layer = words[1]
        elif key in ("RECT", "POLYGON"):
            shapes.append((layer, key, tuple(float(word) for word in words[1:])))
        elif key == "END":
            if shapes is not None:
                shapes = None
            elif pin is not None:
                pin = None
    return found


def region(shapes) -> list:
    """gdstk polygons of LEF shapes."""
    out = []
    for _, kind, numbers in shapes:
        if kind == "RECT":
            out.append(gdstk.rectangle(numbers[:2], numbers[2:]))
        else:
            out.append(gdstk.Polygon(list(zip(numbers[::2], numbers[1::2]))))
    return out


def covers(shapes, x, y) -> bool:
    return any(polygon.contain((x, y)) for polygon in region(shapes))


def area(polygons) -> float:
    return sum(polygon.area() for polygon in gdstk.boolean(polygons, [], "or", precision=1e-4))


def build(tmp_path, case=None) -> Path:
    case = case or Case.default()
    case.write(tmp_path)
    return lef.make_cell(case.name, tmp_path)


def expect_failure(tmp_path, case, *words):
    """The writer refuses the case, names all words, and leaves lef/ empty."""
    case.write(tmp_path)
    with pytest.raises(lef.LefError) as caught:
        lef.make_cell(case.name, tmp_path)
    message = str(caught.value)
    for word in (case.name, *words):
        assert word in message, f"{word!r} is not in {message!r}"
    out = tmp_path / "lef"
    assert not (out / f"{case.name}.lef").exists()
    assert not out.exists() or not list(out.iterdir()), "a temporary or partial file was left in lef/"
    return message


# ------------------------------------------------------------------------------
#  Pins
# ------------------------------------------------------------------------------
def test_each_signal_pin_is_li1_at_a_track_crossing(tmp_path):
    case = Case.default()
    got = parse(build(tmp_path, case).read_text())
    tracks = NUMBERS.tracks
    labels = {text: (x, y) for text, layer, x, y in case.labels if layer == LI1_TEXT}
    for name in SIGNALS:
        pin = got["pins"][name]
        assert pin["use"] == "SIGNAL"
        assert {layer for layer, _, _ in pin["shapes"]} == {"li1"}
        x, y = labels[name]
        i = (x - tracks.x_offset_um) / tracks.x_pitch_um
        j = (y - tracks.y_offset_um) / tracks.y_pitch_um
        assert abs(i - round(i)) * tracks.x_pitch_um < 0.001 and abs(j - round(j)) * tracks.y_pitch_um < 0.001
        assert covers(pin["shapes"], x, y), f"{name}'s li1 does not cover its crossing {x, y}"


def test_pins_follow_cell_toml_with_directions_and_uses(tmp_path):
    got = parse(build(tmp_path).read_text())
    assert got["order"] == ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"]
    directions = {name: pin["direction"] for name, pin in got["pins"].items()}
    assert directions == {"A": "INPUT", "B": "INPUT", "CLK": "INPUT", "Y": "OUTPUT",
                          "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}
    uses = {name: pin["use"] for name, pin in got["pins"].items()}
    assert uses == {"A": "SIGNAL", "B": "SIGNAL", "CLK": "SIGNAL", "Y": "SIGNAL",
                    "VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}


def test_a_pin_takes_the_whole_li1_piece_and_an_l_shape_is_a_polygon(tmp_path):
    got = parse(build(tmp_path).read_text())
    a_shapes = got["pins"]["A"]["shapes"]
    assert len(a_shapes) == 2 and all(kind == "RECT" for _, kind, _ in a_shapes), \
        "A's pad and the rectangle that abuts it"
    y_shapes = got["pins"]["Y"]["shapes"]
    assert len(y_shapes) == 1 and y_shapes[0][1] == "POLYGON" and len(y_shapes[0][2]) == 12


def test_wells_are_nwell_and_pwell_pins(tmp_path):
    got = parse(build(tmp_path).read_text())
    vpb, vnb = got["pins"]["VPB"]["shapes"], got["pins"]["VNB"]["shapes"]
    assert [layer for layer, _, _ in vpb] == ["nwell"]
    assert vpb == [("nwell", "RECT", (-0.19, NUMBERS.wells.nwell_y_um, 2.03, 5.63))]
    assert vnb == [("pwell", "RECT", (0.145, -0.085, 0.315, 0.085))]


def test_pin_off_the_track_by_10nm_is_refused_and_nothing_is_written(tmp_path):
    case = Case.default()
    case.move_label("B", 0.01, 0.0)
    x, y = crossing(1, 4)
    message = expect_failure(tmp_path, case, "B", f"{x + 0.01:.3f}", f"{y:.3f}", "track")
    assert "pin B" in message


def test_pin_off_the_track_in_y_is_refused_from_the_command_line(tmp_path):
    case = Case.default()
    case.move_label("CLK", 0.0, -0.01)
    case.write(tmp_path)
    run = subprocess.run([sys.executable, "-m", "usdyn.layout.lef", case.name, "--root", str(tmp_path)],
                         cwd=PROJECT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "lef_and3" in run.stderr and "CLK" in run.stderr and "track" in run.stderr
    assert not (tmp_path / "lef" / f"{case.name}.lef").exists()


def test_pin_within_1nm_of_the_track_is_taken(tmp_path):
    case = Case.default()
    case.move_label("A", 0.001, -0.001)
    assert parse(build(tmp_path, case).read_text())["pins"]["A"]


def test_a_signal_label_on_no_li1_fails(tmp_path):
    case = Case.default()
    x, y = crossing(0, 12)
    case.label("A", LI1_TEXT, x, y)  # a second A label, on a crossing with no li1
    expect_failure(tmp_path, case, "A", "li1")


def test_two_ports_on_one_piece_of_li1_fail(tmp_path):
    case = Case.default()
    x, y = crossing(1, 4)
    case.add(LI1, box(round(x - 0.4, 3), round(y - 0.085, 3), round(x, 3), round(y + 0.085, 3)))  # joins A and B
    expect_failure(tmp_path, case, "A", "B", "share")


# ------------------------------------------------------------------------------
#  Labels and ports
# ------------------------------------------------------------------------------
def test_a_port_without_a_label_fails(tmp_path):
    case = Case.default()
    case.drop_label("B")
    expect_failure(tmp_path, case, "B", "no label")


def test_a_supply_port_without_a_label_fails(tmp_path):
    case = Case.default()
    case.drop_label("VNB")
    expect_failure(tmp_path, case, "VNB", "no label")


def test_a_label_without_a_port_fails(tmp_path):
    case = Case.default()
    x, y = crossing(2, 12)
    case.add(LI1, box(round(x - 0.085, 3), round(y - 0.2, 3), round(x + 0.085, 3), round(y + 0.2, 3)))
    case.label("Z", LI1_TEXT, x, y)
    expect_failure(tmp_path, case, "'Z'", "names no port")


def test_the_probe_label_of_an_inner_net_is_allowed(tmp_path):
    # X labels the default case's dynamic_node
    got = parse(build(tmp_path).read_text())
    assert "X" not in got["pins"]


def test_missing_gds_fails(tmp_path):
    case = Case.default()
    case.write(tmp_path, gds=False)
    with pytest.raises(lef.LefError, match=r"lef_and3: the layout .*lef_and3\.gds does not exist"):
        lef.make_cell(case.name, tmp_path)
    assert not (tmp_path / "lef").exists()


def test_missing_cell_toml_fails(tmp_path):
    case = Case.default()
    case.write(tmp_path, toml=False)
    with pytest.raises(lef.LefError, match=r"lef_and3: .*cell\.toml: no such cell description"):
        lef.make_cell(case.name, tmp_path)
    assert not (tmp_path / "lef").exists()


@pytest.mark.parametrize("damage", ["noise", "truncated", "empty"])
def test_a_garbled_gds_fails(tmp_path, damage):
    case = Case.default()
    case.write(tmp_path)
    path = tmp_path / "build" / "gds" / f"{case.name}.gds"
    data = path.read_bytes()
    path.write_bytes({"noise": b"this is no GDS stream\x00\x01\x02" * 10,
                      "truncated": data[: len(data) // 2], "empty": b""}[damage])
    with pytest.raises(lef.LefError, match=r"lef_and3: the layout .* is no readable GDS"):
        lef.make_cell(case.name, tmp_path)
    assert not (tmp_path / "lef").exists()


def test_a_gds_without_the_cell_fails(tmp_path):
    case = Case.default()
    case.write(tmp_path)
    other = Case.default(name="lef_other")
    other.gds().write_gds(str(tmp_path / "build" / "gds" / f"{case.name}.gds"))
    with pytest.raises(lef.LefError, match="no cell named lef_and3"):
        lef.make_cell(case.name, tmp_path)


# ------------------------------------------------------------------------------
#  Size
# ------------------------------------------------------------------------------
def test_width_that_is_no_whole_number_of_sites_fails(tmp_path):
    case = Case.default()
    half_site = NUMBERS.site.width_um / 2
    case.shapes = [(layer, box(0, 0, round(case.width + half_site, 3), case.height)) if layer == (235, 4)
                   else (layer, points) for layer, points in case.shapes]
    expect_failure(tmp_path, case, "whole number", NUMBERS.site.name)


def test_height_other_than_the_site_fails(tmp_path):
    case = Case.default()
    case.shapes = [(layer, box(0, 0, case.width, 2.72)) if layer == (235, 4) else (layer, points)
                   for layer, points in case.shapes]
    expect_failure(tmp_path, case, "tall")


def test_size_and_site_come_from_the_boundary_and_template(tmp_path):
    got = parse(build(tmp_path).read_text())
    assert got["size"] == (1.84, NUMBERS.site.height_um)
    assert got["site"] == NUMBERS.site.name
    assert got["class"] == ["CORE"] and got["symmetry"] == ["X", "Y"]
    assert got["origin"] == ["0", "0"] and got["foreign"] == ["lef_and3", "0", "0"]


# ------------------------------------------------------------------------------
#  Rails and cover
# ------------------------------------------------------------------------------
def test_rails_are_vpwr_and_vgnd_met1_pins(tmp_path):
    got = parse(build(tmp_path).read_text())
    height, half = NUMBERS.site.height_um, NUMBERS.rails.met1_width_um / 2
    for name, y in ((NUMBERS.rails.power, height), (NUMBERS.rails.ground, 0.0)):
        pin = got["pins"][name]
        assert pin["shape"] == "ABUTMENT"
        met1 = [numbers for layer, kind, numbers in pin["shapes"] if layer == "met1"]
        assert met1 == [(0.0, round(y - half, 3), 1.84, round(y + half, 3))]
        li1 = [numbers for layer, kind, numbers in pin["shapes"] if layer == "li1"]
        assert any(rail[0] == 0.0 and rail[2] == 1.84 and rail[1] < y < rail[3] for rail in li1), \
            "the li1 rail beneath"
    # An li1 wire under VPWR's met1 but off its net is an obstruction
    assert ("li1", "RECT", (0.3, 5.0, 1.5, 5.17)) in got["obs"]
    assert all(numbers != (0.3, 5.0, 1.5, 5.17) for _, _, numbers in got["pins"]["VPWR"]["shapes"])


def test_a_rail_labelled_on_li1_gives_the_same_pin(tmp_path):
    first = parse(build(tmp_path / "met1").read_text())["pins"]["VGND"]
    case = Case.default()
    case.labels = [(text, LI1_TEXT if text == "VGND" else layer, x, y) for text, layer, x, y in case.labels]
    assert parse(build(tmp_path / "li1", case).read_text())["pins"]["VGND"] == first


def test_an_li1_rail_without_mcon_is_no_part_of_the_pin(tmp_path):
    case = Case.default()
    case.shapes = [(layer, points) for layer, points in case.shapes if layer != (67, 44) or points[0][1] > 1]
    text = build(tmp_path, case).read_text()
    got = parse(text)
    assert [layer for layer, _, _ in got["pins"]["VGND"]["shapes"]] == ["met1"]
    assert ("li1", "RECT", (0.0, -0.085, 1.84, 0.085)) in got["obs"]
    vgnd = text[text.index("PIN VGND"):text.index("END VGND")]
    assert "LAYER li1" not in vgnd, "a layer with no shape under it"


def test_a_rail_short_of_the_width_fails(tmp_path):
    case = Case.default()
    case.shapes = [(layer, box(0, -0.48, 1.0, 0.48)) if layer == MET1 and points[0][1] == -0.48 else (layer, points)
                   for layer, points in case.shapes]
    case.labels = [(text, layer, 0.5, y) if text == "VGND" else (text, layer, x, y)
                   for text, layer, x, y in case.labels]
    expect_failure(tmp_path, case, "VGND", "whole width")


def test_obs_holds_the_remaining_metal(tmp_path):
    case = Case.default()
    got = parse(build(tmp_path, case).read_text())
    pinned = [shape for pin in got["pins"].values() for shape in pin["shapes"]]
    for layer_name, layer in (("li1", LI1), ("met1", MET1)):
        drawn = [gdstk.Polygon(points) for key, points in case.shapes if key == layer]
        cover = region([shape for shape in pinned + got["obs"] if shape[0] == layer_name])
        assert area(gdstk.boolean(drawn, cover, "not", precision=1e-4)) == pytest.approx(0, abs=1e-9)
        assert area(cover) == pytest.approx(area(drawn), abs=1e-9), "no more than the drawn metal"
    obs = {(layer, numbers) for layer, _, numbers in got["obs"]}
    assert ("met1", (0.3, 3.0, 1.3, 3.2)) in obs
    x, y = crossing(1, 10)
    assert ("li1", (round(x - 0.085, 3), round(y - 0.3, 3), round(x + 0.085, 3), round(y + 0.3, 3))) in obs
    for pin in got["pins"].values():  # nothing is both a pin and an obstruction
        assert not obs & {(layer, numbers) for layer, _, numbers in pin["shapes"]}


def test_fill_cell_has_only_supply_pins_and_no_signal_obs(tmp_path):
    got = parse(build(tmp_path, Case.fill()).read_text())
    assert got["order"] == ["VGND", "VNB", "VPB", "VPWR"] and got["obs"] == []
    assert got["size"] == (NUMBERS.site.width_um, NUMBERS.site.height_um)
    assert [layer for layer, _, _ in got["pins"]["VPWR"]["shapes"]] == ["met1", "li1"]


def test_tap_cell_without_well_pins(tmp_path):
    case = Case.rails_and_wells("lef_tap", 1, ["VGND", "VPWR"], "none")
    case.drop_label("VPB")
    case.drop_label("VNB")
    got = parse(build(tmp_path, case).read_text())
    assert got["order"] == ["VGND", "VPWR"]


# ------------------------------------------------------------------------------
#  Output form
# ------------------------------------------------------------------------------
def test_first_line_names_the_generator_and_source(tmp_path):
    text = build(tmp_path).read_text()
    assert text.splitlines()[0] == "# Generated by usdyn/layout/lef.py from build/gds/lef_and3.gds; do not edit."
    assert text.endswith("END LIBRARY\n")


def test_a_rebuild_gives_the_same_bytes(tmp_path):
    first = build(tmp_path).read_bytes()
    case = Case.default()
    case.shapes.reverse()  # the same layout written in another order
    case.labels.reverse()
    case.write(tmp_path)
    run = subprocess.run([sys.executable, "-m", "usdyn.layout.lef", case.name, "--root", str(tmp_path)],
                         cwd=PROJECT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "lef" / f"{case.name}.lef").read_bytes() == first


def test_coordinates_have_three_decimals(tmp_path):
    text = build(tmp_path).read_text()
    for line in text.splitlines():
        if line.strip().startswith(("RECT", "POLYGON", "SIZE")):
            for word in re.findall(r"-?\d+\.\d+", line):
                assert re.fullmatch(r"-?\d+\.\d{3}", word), line
            assert "-0.000" not in line


@pytest.mark.parametrize("pitch, fails", [(0.0, True), (0.001, False)])
def test_template_pitch_must_be_positive(pitch, fails):
    table = tomllib.loads(TEMPLATE.read_text())
    table["tracks"]["y_pitch_um"] = pitch
    template = sources.template_of(table)
    if fails:
        with pytest.raises(lef.LefError, match="not positive"):
            lef.numbers_of(template)
    else:
        assert lef.numbers_of(template).y_pitch == 1


@pytest.mark.parametrize("ports, function, message", [
    (["A", "A", "Y"],   "Y = A",       "lists a port twice"),
    (["A", "VGND"],     "Y = A",       "output Y is not among the ports"),
    (["A", "Y"],        "Y = A, A",    "a part without '='"),
])
def test_cell_description_that_cannot_give_pins(ports, function, message):
    cell = sources.cell_of({"cell": {"name": "lef_bad", "function": function, "ports": ports}},
                           "cells/lef_bad/cell.toml")
    with pytest.raises(lef.LefError, match=message):
        lef.describe(cell)


def test_device_nets_and_probes_are_internal():
    cell = sources.cell_of({"cell": {"name": "lef_and", "function": "Y = A", "ports": ["A", "Y"],
                                     "dynamic_node": "X", "split_nets": ["S"]},
                            "device": [{"name": "n1", "kind": "nfet_01v8", "pins": ["Y", "A", "N1", "VGND"],
                                        "w_um": 0.42, "l_um": 0.15}]}, "cells/lef_and/cell.toml")
    found = lef.describe(cell)
    assert found.internal == {"N1", "VGND", "X", "S"} and found.outputs == {"Y"}


def test_function_outputs():
    assert lef.outputs_of("Y = CLK&A&B") == ["Y"]
    assert lef.outputs_of("HI = 1, LO = 0") == ["HI", "LO"]
    assert lef.outputs_of("X = A") == ["X"]
    assert lef.outputs_of("none") == []


def test_layer_names_exist_in_the_kit_technology_lef():
    tech_lef = sources.load_kit().file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    layers = set(re.findall(r"^LAYER (\S+)", tech_lef.read_text(), re.M))
    assert {"li1", "met1", "nwell", "pwell"} <= layers


# ------------------------------------------------------------------------------
#  The site
# ------------------------------------------------------------------------------
def site_numbers(text: str) -> dict:
    body = re.search(r"SITE (\S+)\n(.*?)END \1", text, re.S)
    assert body, text
    return {"name": body.group(1),
            "class": re.search(r"CLASS (\S+) ;", body.group(2)).group(1),
            "symmetry": re.search(r"SYMMETRY (\S+) ;", body.group(2)).group(1),
            "size": tuple(map(float, re.search(r"SIZE (\S+) BY (\S+) ;", body.group(2)).groups()))}


def test_site_lef_numbers_equal_the_template(tmp_path):
    Case.default().write(tmp_path)
    written = lef.make_site(tmp_path)
    site = NUMBERS.site
    want = {"name": site.name, "class": site.site_class, "symmetry": site.symmetry,
            "size": (site.width_um, site.height_um)}
    assert written.name == f"{site.name}.lef"
    assert site_numbers(written.read_text()) == want
    assert written.read_text().splitlines()[0] == "# Generated by usdyn/layout/lef.py from tech/template.toml; do not edit."


# ------------------------------------------------------------------------------
#  Real layouts, drawn afresh by Magic
# ------------------------------------------------------------------------------
DRAWN = sorted(path.parent.name for path in (PROJECT / "cells").glob("*/*.stick"))


@pytest.mark.parametrize("name", DRAWN)
def test_real_layouts_give_lef(tmp_path, name):
    from usdyn.layout import magic

    magic.compile_cell(name, build=tmp_path / "build", into=tmp_path / "views")
    for part in ("tech/template.toml", f"cells/{name}/cell.toml"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / part).write_bytes((PROJECT / part).read_bytes())
    written = lef.make_cell(name, tmp_path).read_text()
    got = parse(written)
    assert got["order"] == list(sources.load_cell(name).ports)
