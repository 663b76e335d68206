# ==============================================================================
#  test_block.py  ·  cells placed by the carry4 block
# ==============================================================================

from __future__ import annotations

import re

import pytest

from usdyn.block import netlist as block
from usdyn.block import platform
from usdyn.sources import ROOT, load_config, load_kit, load_template

CASES  = ROOT / "tests" / "cases" / "block"
CELLS  = list(load_config().cells)
CONFIG = "export TAP_CELL_NAME = tap_1\nexport FILL_CELLS     = fill_1 fill_2 fill_4\n"


@pytest.fixture(scope="module")
def netlist() -> str:
    return block.NETLIST.read_text()


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> str:
    folder = platform.write(tmp_path_factory.mktemp("platform"), load_template(), load_config(),
                            load_kit())
    return (folder / "config.mk").read_text()


# ------------------------------------------------------------------------------
#  Every cell of the library
# ------------------------------------------------------------------------------
def test_block_places_every_cell(netlist, written):
    assert block.unplaced(CELLS, netlist, written) == []


def test_cell_missing_from_the_netlist(netlist, written):
    without = re.sub(r"^\s*dnor2_kp_4 .*$", "", netlist, flags=re.MULTILINE)
    assert block.unplaced(CELLS, without, written) == ["dnor2_kp_4"]


def test_fill_cell_missing_from_the_platform(netlist):
    assert block.unplaced(CELLS, netlist, CONFIG.replace(" fill_2", "")) == ["fill_2"]


def test_netlist_instances(netlist):
    found = block.instances(netlist)
    counts = {cell: list(found.values()).count(cell) for cell in set(found.values())}
    assert counts == {"buf_16": 1, "conb_1": 1, "inv_4": 18, "inv_8": 8,
                      "dnand2_kp_4": 2, "dnor2_kp_4": 2, "dnand2_ntp_4": 2, "dnor2_ntp_4": 2,
                      "dao22_kp_4": 4}


# ------------------------------------------------------------------------------
#  Netlists and platforms that cannot be read
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("positional_ports.v", r"netlist line 9: not a declaration"),
    ("no_endmodule.v",     r"no module \.\.\. endmodule"),
    ("twice.v",            r"netlist line 10: instance first twice"),
])
def test_unreadable_netlist(case, message):
    with pytest.raises(block.BlockError, match=message):
        block.instances((CASES / case).read_text())


def test_platform_without_fill_cells(netlist):
    with pytest.raises(block.BlockError, match="no FILL_CELLS"):
        block.unplaced(CELLS, netlist, "export TAP_CELL_NAME = tap_1\n")


def test_command_line_reports_a_missing_cell(tmp_path, written, capsys):
    netlist = tmp_path / "carry4.v"
    netlist.write_text(re.sub(r"^\s*buf_16 .*$", "", block.NETLIST.read_text(), flags=re.MULTILINE))
    config = tmp_path / "config.mk"
    config.write_text(written)
    assert block.main(["--netlist", str(netlist), "--platform", str(config)]) == 1
    assert "places no buf_16" in capsys.readouterr().err
