# ==============================================================================
#  test_sources.py  ·  the sources read into typed objects
# ==============================================================================

from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from usdyn import markdown, sources
from usdyn.sources import SourceError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture()
def numbers() -> dict:
    return tomllib.loads((ROOT / "tech" / "template.toml").read_text())


# ------------------------------------------------------------------------------
#  Template
# ------------------------------------------------------------------------------
def test_template_sections_are_typed():
    template = sources.load_template()
    assert template.site.name == "usdyn_site" and template.site.site_class == "CORE"
    assert isinstance(template.tracks.count, int) and isinstance(template.site.width_um, float)
    assert template.devices.kinds == ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")


@pytest.mark.parametrize("section, key", [("site", "class"), ("taps", "tap_pitch_um"),
                                          ("devices", "grid_um"), ("routing", "top_layer")])
def test_missing_template_value(numbers, section, key):
    del numbers[section][key]
    with pytest.raises(SourceError, match=rf"template: missing \[{section}\] {key}"):
        sources.template_of(numbers)


@pytest.mark.parametrize("text, message", [(True, "not a number"), ("5.44", "not a number"),
                                           (float("nan"), "not a number")])
def test_number_that_is_not_one(numbers, text, message):
    numbers["site"]["height_um"] = text
    with pytest.raises(SourceError, match=message):
        sources.template_of(numbers)


def test_count_that_is_not_whole(numbers):
    numbers["tracks"]["count"] = 16.0
    with pytest.raises(SourceError, match=r"\[tracks\] count is not a whole number"):
        sources.template_of(numbers)


def test_missing_and_garbled_template(tmp_path):
    with pytest.raises(SourceError, match="no such template"):
        sources.load_template(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[site\nwidth_um = 0.46\n")
    with pytest.raises(SourceError, match="not valid TOML"):
        sources.load_template(tmp_path / "bad.toml")


# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------
def test_cell_is_typed_and_read_only():
    cell = sources.load_cell("dnand2_kp_4")
    assert cell.ports[:3] == ("A", "B", "CLK") and cell.precharge == "!CLK"
    assert cell.get("keeper_s") == 0.08 and cell.get("nothing", 1) == 1
    assert {device.name for device in cell.devices} >= {"footer", "keeper"}
    with pytest.raises(TypeError):
        cell.table["cell"]["name"] = "other"


def test_cell_of_another_name_fails(tmp_path):
    (tmp_path / "cells" / "probe").mkdir(parents=True)
    text = (ROOT / "cells" / "inv_4" / "cell.toml").read_text()
    (tmp_path / "cells" / "probe" / "cell.toml").write_text(text)
    with pytest.raises(SourceError, match=r"\[cell\] name is inv_4, not probe"):
        sources.load_cell("probe", tmp_path)


def test_device_with_a_garbled_width_fails():
    table = tomllib.loads((ROOT / "cells" / "inv_4" / "cell.toml").read_text())
    table["device"][0]["w_um"] = "wide"
    with pytest.raises(SourceError, match=r"\[\[device\]\] 1: \[device\] w_um is not a number"):
        sources.cell_of(table, "probe")


@pytest.mark.parametrize("fingers, message", [(0, "fingers is 0, not 1 or more"),
                                              (1.5, "fingers is not a whole number")])
def test_device_with_bad_fingers_fails(fingers, message):
    table = tomllib.loads((ROOT / "cells" / "inv_4" / "cell.toml").read_text())
    table["device"][0]["fingers"] = fingers
    with pytest.raises(SourceError, match=message):
        sources.cell_of(table, "probe")


def test_cell_without_ports_fails():
    table = tomllib.loads((ROOT / "cells" / "inv_4" / "cell.toml").read_text())
    table["cell"]["ports"] = []
    with pytest.raises(SourceError, match="ports is empty"):
        sources.cell_of(table, "probe")


def test_cell_reads_back_its_own_table():
    cell = sources.load_cell("dao22_kp_4")
    assert sources.cell_of(cell.table, "again") == sources.Cell(
        cell.name, cell.function, cell.ports, cell.precharge, cell.devices, cell.table, "again")


def test_cell_without_ports_key_fails():
    table = tomllib.loads((ROOT / "cells" / "inv_4" / "cell.toml").read_text())
    del table["cell"]["ports"]
    with pytest.raises(SourceError, match=r"missing \[cell\] ports"):
        sources.cell_of(table, "probe")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SourceError, match="cells/none/cell.toml: no such cell description"):
        sources.load_cell("none", tmp_path)


# ------------------------------------------------------------------------------
#  Corners, configuration, kit
# ------------------------------------------------------------------------------
def test_corners_of_the_specification():
    names = [corner.name for corner in sources.load_corners()]
    assert names == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "sf_125C_1v95",
                     "fs_125C_1v60"]


def test_liberty_corners_are_those_of_the_configuration():
    names = [corner.name for corner in sources.load_liberty_corners()]
    assert names == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


def write_corners(folder: Path, limits: list[str], libraries: list[str]) -> tuple[Path, Path]:
    (folder / "limits.toml").write_text("".join(
        f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n' for name in limits))
    (folder / "usdyn.toml").write_text('[library]\ncells = ["inv_4"]\n' + "".join(
        f'[[corner]]\nname = "{name}"\nlib = ["lib/{name}.lib"]\n' for name in libraries))
    return folder / "limits.toml", folder / "usdyn.toml"


def test_liberty_corners_follow_the_configuration_order(tmp_path):
    limits, config = write_corners(tmp_path, ["first", "second", "third"], ["third", "first"])
    assert [corner.name for corner in sources.load_liberty_corners(limits, config)] == \
        ["third", "first"]


def test_liberty_corner_missing_from_the_specification_fails(tmp_path):
    limits, config = write_corners(tmp_path, ["first"], ["first", "nocorner"])
    with pytest.raises(SourceError, match="corner nocorner is not in limits.toml"):
        sources.load_liberty_corners(limits, config)


def test_configuration_without_a_liberty_corner_fails(tmp_path):
    limits, config = write_corners(tmp_path, ["first"], [])
    with pytest.raises(SourceError, match="no \\[\\[corner\\]\\] with a Liberty"):
        sources.load_liberty_corners(limits, config)


def test_corner_without_a_voltage_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(SourceError, match=r"\[\[corner\]\] 1: missing \[corner\] vdd"):
        sources.load_corners(tmp_path / "limits.toml")
    (tmp_path / "none.toml").write_text("kind = 'cells'\n")
    with pytest.raises(SourceError, match=r"no \[\[corner\]\]"):
        sources.load_corners(tmp_path / "none.toml")


def test_configuration_options_must_be_a_line(tmp_path):
    (tmp_path / "usdyn.toml").write_text('[library]\ncells = ["inv_4"]\n[spice]\noptions = 3\n')
    with pytest.raises(SourceError, match="options is not a line of options"):
        sources.load_config(tmp_path / "usdyn.toml")


def test_wrong_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SourceError, match="no sky130A models"):
        sources.load_kit()


# ------------------------------------------------------------------------------
#  Markdown tables
# ------------------------------------------------------------------------------
def test_table_pads_and_escapes():
    lines = markdown.table(["Cell", "Function"], [["dnor2", "Y = CLK&(A|B)"],
                                                  ["dao22", "A1\\|B1"]])
    assert lines == ["| Cell  | Function       |",
                     "|-------|----------------|",
                     "| dnor2 | Y = CLK&(A\\|B) |",
                     "| dao22 | A1\\|B1         |"]


def test_table_folds_a_new_line():
    assert markdown.table(["a"], [["one\ntwo"]])[2] == "| one two |"
