"""Small GDS fixtures for tests/test_lef.py, drawn with gdstk the way Magic writes usdyn cells.

Case.default() gives a four-site domino-like cell, lef_and3, with the layers of a real one: boundary
235/4, nwell with its pin and label, the VNB substrate pin 122/16 with text on 64/59, met1 rails
over li1 rails with one mcon per site, li1 signal pins with a pin rectangle and a label on a track
crossing, an L-shaped output, a probe label X on an inner li1 wire, an inner met1 wire, and an
li1 wire that runs under the VPWR met1 rail without touching its net. Tests change the lists
before Case.write() puts the GDS, cell.toml and a copy of the template under a root folder.
"""

from __future__ import annotations

import datetime
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

PROJECT = Path(__file__).resolve().parents[2]
TEMPLATE = PROJECT / "tech" / "template.toml"

LI1, LI1_PIN, LI1_TEXT = (67, 20), (67, 16), (67, 5)
MET1, MET1_PIN, MET1_TEXT = (68, 20), (68, 16), (68, 5)
MCON = (67, 44)
NWELL, NWELL_PIN, NWELL_TEXT = (64, 20), (64, 16), (64, 5)
PWELL_PIN, PWELL_TEXT = (122, 16), (64, 59)
BOUNDARY = (235, 4)
_EPOCH = datetime.datetime(2000, 1, 1)  # a fixed GDS timestamp


def template() -> dict:
    return tomllib.loads(TEMPLATE.read_text())


def crossing(i: int, j: int) -> tuple:
    """The track crossing (x, y) in um, from the template."""
    tracks = template()["tracks"]
    return (round(tracks["x_offset_um"] + i * tracks["x_pitch_um"], 6),
            round(tracks["y_offset_um"] + j * tracks["y_pitch_um"], 6))


def box(x0, y0, x1, y1) -> list:
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


@dataclass
class Case:
    name: str
    ports: list
    function: str
    width: float
    height: float
    shapes: list = field(default_factory=list)  # ((layer, datatype), [points in um])
    labels: list = field(default_factory=list)  # (text, (layer, texttype), x, y)
    extra_toml: str = ""

    # -- drawing helpers -----------------------------------------------------
    def add(self, layer, points):
        self.shapes.append((layer, [tuple(p) for p in points]))

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, x, y))

    def signal_pin(self, text, i, j, half=0.25, dx=0.0, dy=0.0):
        """An li1 pad over crossing (i, j), its pin rectangle, and its label moved by (dx, dy)."""
        x, y = crossing(i, j)
        pad = box(round(x - 0.085, 3), round(y - half, 3), round(x + 0.085, 3), round(y + half, 3))
        self.add(LI1, pad)
        self.add(LI1_PIN, pad)
        self.label(text, LI1_TEXT, round(x + dx, 4), round(y + dy, 4))
        return x, y

    def drop_label(self, text):
        self.labels = [one for one in self.labels if one[0] != text]

    def move_label(self, text, dx, dy):
        self.labels = [(t, layer, round(x + dx, 4), round(y + dy, 4)) if t == text else (t, layer, x, y)
                       for t, layer, x, y in self.labels]

    # -- the standard case ---------------------------------------------------
    @classmethod
    def rails_and_wells(cls, name, sites, ports, function, extra_toml=""):
        """A cell of whole sites with its boundary, wells, well pins and rails only (a fill cell)."""
        tmpl = template()
        site_w, height = tmpl["site"]["width_um"], tmpl["site"]["height_um"]
        rails = tmpl["rails"]
        width = round(sites * site_w, 3)
        case = cls(name, ports, function, width, height, extra_toml=extra_toml)
        case.add(BOUNDARY, box(0, 0, width, height))
        # Wells: nwell above the template's edge, with its pin; the substrate pin at the bottom.
        nwell_y = tmpl["wells"]["nwell_y_um"]
        case.add(NWELL, box(-0.19, nwell_y, round(width + 0.19, 3), round(height + 0.19, 3)))
        x, _ = crossing(0, 0)
        case.add(NWELL_PIN, box(round(x - 0.1, 3), 4.0, round(x + 0.1, 3), 4.2))
        case.label("VPB", NWELL_TEXT, x, 4.1)
        case.add(PWELL_PIN, box(round(x - 0.085, 3), -0.085, round(x + 0.085, 3), 0.085))
        case.label("VNB", PWELL_TEXT, x, 0.0)
        # Rails: met1 over li1, one mcon per site on the track line.
        half_m, half_l = rails["met1_width_um"] / 2, rails["li1_width_um"] / 2
        for y, net in ((0.0, rails["ground"]), (height, rails["power"])):
            case.add(MET1, box(0, round(y - half_m, 3), width, round(y + half_m, 3)))
            case.add(LI1, box(0, round(y - half_l, 3), width, round(y + half_l, 3)))
            for i in range(sites):
                x, _ = crossing(i, 0)
                case.add(MCON, box(round(x - 0.085, 3), round(y - 0.085, 3), round(x + 0.085, 3), round(y + 0.085, 3)))
            case.add(MET1_PIN, box(0, round(y - half_m, 3), width, round(y + half_m, 3)))
            case.label(net, MET1_TEXT, round(width / 2, 3), y)
        return case

    @classmethod
    def fill(cls, name="lef_fill", sites=1):
        return cls.rails_and_wells(name, sites, ["VGND", "VNB", "VPB", "VPWR"], "none")

    @classmethod
    def default(cls, name="lef_and3", sites=4):
        case = cls.rails_and_wells(name, sites, ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"],
                                   "Y = CLK&A&B", extra_toml='dynamic_node = "X"\n')
        half_l = template()["rails"]["li1_width_um"] / 2
        # A strap from the ground rail up, drawn as a second li1 rectangle (VGND's net, under its met1).
        x, _ = crossing(3, 0)
        case.add(LI1, box(round(x - 0.085, 3), round(half_l, 3), round(x + 0.085, 3), 0.6))
        # Inputs on li1 at track crossings; A has a second rectangle sharing an edge with its pad.
        ax, ay = case.signal_pin("A", 0, 4)
        case.add(LI1, box(round(ax - 0.085, 3), round(ay + 0.25, 3), round(ax + 0.085, 3), round(ay + 0.6, 3)))
        case.signal_pin("B", 1, 4)
        case.signal_pin("CLK", 2, 4)
        # The output: an L-shaped li1 polygon with its pin rectangle and label.
        yx, yy = crossing(3, 8)
        case.add(LI1, [(round(yx - 0.085, 3), round(yy - 0.25, 3)), (round(yx + 0.085, 3), round(yy - 0.25, 3)),
                       (round(yx + 0.085, 3), round(yy + 0.6, 3)), (round(yx - 0.3, 3), round(yy + 0.6, 3)),
                       (round(yx - 0.3, 3), round(yy + 0.43, 3)), (round(yx - 0.085, 3), round(yy + 0.43, 3))])
        pin = box(round(yx - 0.085, 3), round(yy - 0.25, 3), round(yx + 0.085, 3), round(yy + 0.25, 3))
        case.add(LI1_PIN, pin)
        case.label("Y", LI1_TEXT, yx, yy)
        # Inner metal: the probed dynamic node X on li1, and a met1 wire.
        xx, xy = crossing(1, 10)
        case.add(LI1, box(round(xx - 0.085, 3), round(xy - 0.3, 3), round(xx + 0.085, 3), round(xy + 0.3, 3)))
        case.label("X", LI1_TEXT, xx, xy)
        case.add(MET1, box(0.3, 3.0, 1.3, 3.2))
        # An li1 wire under the VPWR met1 rail that does not touch the rail's net.
        case.add(LI1, box(0.3, 5.0, 1.5, 5.17))
        return case

    # -- writing -------------------------------------------------------------
    def toml(self) -> str:
        ports = ", ".join(f'"{p}"' for p in self.ports)
        return (f'# test case for tests/test_lef.py\n[cell]\nname = "{self.name}"\nfunction = "{self.function}"\n'
                f'ports = [{ports}]\n{self.extra_toml}')

    def gds(self) -> gdstk.Library:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for (layer, datatype), points in self.shapes:
            cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
        for text, (layer, texttype), x, y in self.labels:
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
        return library

    def write(self, root: Path, gds=True, toml=True, template_copy=True) -> Path:
        root = Path(root)
        if template_copy:
            (root / "tech").mkdir(parents=True, exist_ok=True)
            shutil.copyfile(TEMPLATE, root / "tech" / "template.toml")
        if toml:
            (root / "cells" / self.name).mkdir(parents=True, exist_ok=True)
            (root / "cells" / self.name / "cell.toml").write_text(self.toml())
        if gds:
            (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
            self.gds().write_gds(str(root / "build" / "gds" / f"{self.name}.gds"), timestamp=_EPOCH)
        return root

