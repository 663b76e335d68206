# ==============================================================================
#  test_platform.py  ·  the OpenROAD-flow-scripts platform writer
# ==============================================================================

from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from usdyn.block import platform
from usdyn.layout.template import TemplateError
from usdyn.sources import (TEMPLATE, Kit, SourceError, load_config, load_kit, load_template,
                           template_of)

KIT_LEF  = "VERSION 5.7 ;\nSITE unithd\n  SIZE 0.46 BY 2.72 ;\nEND unithd\n\nLAYER li1\nEND li1\n"


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> Path:
    return platform.write(tmp_path_factory.mktemp("platform"), load_template(), load_config(),
                          load_kit())


@pytest.fixture()
def numbers() -> dict:
    return tomllib.loads(TEMPLATE.read_text())


def without(numbers: dict, section: str, key: str, tmp_path: Path) -> Path:
    del numbers[section][key]
    lines = []
    for name, table in numbers.items():
        lines.append(f"[{name}]")
        for field, value in table.items():
            lines.append(f"{field} = {value!r}".replace("'", '"').replace("True", "true"))
    path = tmp_path / "template.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
#  Numbers of the template
# ------------------------------------------------------------------------------
def test_tap_pitch_equals_the_template(written, numbers):
    distance = re.search(r"-distance (\S+)", (written / "tapcell.tcl").read_text()).group(1)
    assert 2 * float(distance) == pytest.approx(numbers["taps"]["tap_pitch_um"], abs=1e-9)


def test_rails_follow_the_rows_at_the_template_width(written, numbers):
    pdn = (written / "pdn.tcl").read_text()
    found = re.search(r"-layer \{met1\} -width \{(\S+)\} -followpins", pdn)
    assert float(found.group(1)) == numbers["rails"]["met1_width_um"]
    assert f"-power {{{numbers['rails']['power']}}} -ground {{{numbers['rails']['ground']}}}" in pdn


def test_site_and_tracks_of_the_template(written, numbers):
    tlef = (written / "usdyn.tlef").read_text()
    assert tlef.count("SITE usdyn_site\n") == 1
    assert "  SIZE 0.460 BY 5.440 ;" in tlef
    assert tlef.index("SITE usdyn_site") < tlef.index("\nLAYER ")
    tracks = (written / "make_tracks.tcl").read_text()
    assert "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34" in tracks
    assert len(re.findall(r"^make_tracks ", tracks, re.MULTILINE)) == 6
    assert "export PLACE_SITE    = usdyn_site" in (written / "config.mk").read_text()


@pytest.mark.parametrize("section, key", [
    ("taps", "tap_pitch_um"), ("grid", "stripe_pitch_um"), ("routing", "top_layer"),
    ("rails", "power"),
])
def test_missing_number(numbers, tmp_path, section, key):
    path = without(numbers, section, key, tmp_path)
    with pytest.raises(SourceError, match=rf"missing \[{section}\] {key}"):
        platform.write(tmp_path / "out", load_template(path), load_config(), load_kit())
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("section, key", [("grid", "stripe_layer"), ("routing", "clock_rc_layer")])
def test_layer_that_is_not_a_routing_layer(numbers, tmp_path, section, key):
    numbers[section][key] = "met6"
    with pytest.raises(TemplateError, match=rf"\[{section}\] {key} names 'met6'"):
        platform.write(tmp_path / "out", template_of(numbers), load_config(), load_kit())
    assert not (tmp_path / "out").exists()


def test_row_numbers_that_disagree(numbers, tmp_path):
    numbers["tracks"]["count"] = 15
    with pytest.raises(TemplateError, match="not the row's 5.44 um"):
        platform.write(tmp_path / "out", template_of(numbers), load_config(), load_kit())


def test_command_line_names_the_missing_number(numbers, tmp_path, capsys):
    path = without(numbers, "grid", "stripe_width_um", tmp_path)
    assert platform.main(["--into", str(tmp_path / "out"), "--template", str(path)]) == 1
    assert "missing [grid] stripe_width_um" in capsys.readouterr().err


# ------------------------------------------------------------------------------
#  Kit and cell files
# ------------------------------------------------------------------------------
def test_site_goes_before_the_first_layer():
    lef = platform.technology_lef(KIT_LEF, load_template())
    assert lef.index("END unithd") < lef.index("SITE usdyn_site") < lef.index("LAYER li1")
    assert lef.replace(lef[lef.index("SITE usdyn_site"):lef.index("LAYER li1")], "") == KIT_LEF


def test_kit_lef_without_layers():
    with pytest.raises(platform.PlatformError, match="no LAYER statement"):
        platform.technology_lef("VERSION 5.7 ;\n", load_template())


def test_kit_lef_that_has_the_site():
    lef = KIT_LEF.replace("SITE unithd", "SITE usdyn_site").replace("END unithd", "END usdyn_site")
    with pytest.raises(platform.PlatformError, match="already has a SITE usdyn_site"):
        platform.technology_lef(lef, load_template())


def test_missing_cell_lef(tmp_path):
    with pytest.raises(platform.PlatformError, match="no LEF for cell inv_4"):
        platform.merged_lef(["inv_4"], tmp_path)


def test_cell_lef_without_its_macro(tmp_path):
    (tmp_path / "inv_4.lef").write_text("VERSION 5.7 ;\nMACRO inv_8\nEND inv_8\n")
    with pytest.raises(platform.PlatformError, match="no MACRO inv_4"):
        platform.merged_lef(["inv_4"], tmp_path)


def test_garbled_kit_tracks():
    with pytest.raises(platform.PlatformError, match="kit tracks line 2: cannot read"):
        platform.kit_tracks("li1 X 0.23 0.46\nmet1 X 0.17\n")


def test_kit_tracks_missing_a_layer():
    tracks = platform.kit_tracks("met1 X 0.17 0.34\nmet1 Y 0.17 0.34\n")
    with pytest.raises(platform.PlatformError, match="no X and Y tracks of met2"):
        platform.tracks_tcl(load_template(), tracks)


def test_wrong_kit_folder(tmp_path):
    with pytest.raises(SourceError, match="not in the kit"):
        platform.write(tmp_path / "out", load_template(), load_config(), Kit(tmp_path / "nokit"))
    assert not (tmp_path / "out").exists()
