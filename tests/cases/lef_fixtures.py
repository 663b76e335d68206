# ==============================================================================
#  lef_fixtures.py  ·  small GDS cells for the LEF tests
# ==============================================================================

from __future__ import annotations

import datetime
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from usdyn.sources import TEMPLATE, load_template

LI1,   LI1_PIN,   LI1_TEXT   = (67, 20), (67, 16), (67, 5)
MET1,  MET1_PIN,  MET1_TEXT  = (68, 20), (68, 16), (68, 5)
NWELL, NWELL_PIN, NWELL_TEXT = (64, 20), (64, 16), (64, 5)
PWELL_PIN, PWELL_TEXT        = (122, 16), (64, 59)
MCON                         = (67, 44)
BOUNDARY                     = (235, 4)
_EPOCH = datetime.datetime(2000, 1, 1)  # fixed GDS timestamp


def crossing(i: int, j: int) -> tuple:
    """The track crossing (x, y) in um, from the template."""
    tracks = load_template().tracks
    return (round(tracks.x_offset_um + i * tracks.x_pitch_um, 6),
            round(tracks.y_offset_um + j * tracks.y_pitch_um, 6))


def box(x0, y0, x1, y1) -> list:
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


# A cell drawn with gdstk on the layers Magic writes; a test edits its shape and
# label lists before write().
@dataclass
class Case:
    name: str
    ports: list
    function: str
    width: float
    height: float
    shapes: list = field(default_factory=list)    # ((layer, datatype), [points in um])
    labels: list = field(default_factory=list)    # (text, (layer, texttype), x, y)
    extra_toml: str = ""

    # Drawing
    def add(self, layer, points):
        self.shapes.append((layer, [tuple(point) for point in points]))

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
        self.labels = [(name, layer, round(x + dx, 4), round(y + dy, 4)) if name == text else (name, layer, x, y)
                       for name, layer, x, y in self.labels]

    # Standard cases
    @classmethod
    def rails_and_wells(cls, name, sites, ports, function, extra_toml=""):
        """A cell of whole sites with its boundary, wells, well pins and rails only (a fill cell)."""
        numbers = load_template()
        site_width, height = numbers.site.width_um, numbers.site.height_um
        rails = numbers.rails
        width = round(sites * site_width, 3)
        case = cls(name, ports, function, width, height, extra_toml=extra_toml)
        case.add(BOUNDARY, box(0, 0, width, height))
        # Wells and well pins
        nwell_y = numbers.wells.nwell_y_um
        case.add(NWELL, box(-0.19, nwell_y, round(width + 0.19, 3), round(height + 0.19, 3)))
        x, _ = crossing(0, 0)
        case.add(NWELL_PIN, box(round(x - 0.1, 3), 4.0, round(x + 0.1, 3), 4.2))
        case.label("VPB", NWELL_TEXT, x, 4.1)
        case.add(PWELL_PIN, box(round(x - 0.085, 3), -0.085, round(x + 0.085, 3), 0.085))
        case.label("VNB", PWELL_TEXT, x, 0.0)
        # Rails: met1 over li1, one mcon a site
        half_met1, half_li1 = rails.met1_width_um / 2, rails.li1_width_um / 2
        for y, net in ((0.0, rails.ground), (height, rails.power)):
            case.add(MET1, box(0, round(y - half_met1, 3), width, round(y + half_met1, 3)))
            case.add(LI1,  box(0, round(y - half_li1, 3),  width, round(y + half_li1, 3)))
            for i in range(sites):
                x, _ = crossing(i, 0)
                case.add(MCON, box(round(x - 0.085, 3), round(y - 0.085, 3), round(x + 0.085, 3), round(y + 0.085, 3)))
            case.add(MET1_PIN, box(0, round(y - half_met1, 3), width, round(y + half_met1, 3)))
            case.label(net, MET1_TEXT, round(width / 2, 3), y)
        return case

    @classmethod
    def fill(cls, name="lef_fill", sites=1):
        return cls.rails_and_wells(name, sites, ["VGND", "VNB", "VPB", "VPWR"], "none")

    @classmethod
    def default(cls, name="lef_and3", sites=4):
        """A four-site domino-like cell, lef_and3, on the layers of a real one."""
        case = cls.rails_and_wells(name, sites, ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"],
                                   "Y = CLK&A&B", extra_toml='dynamic_node = "X"\n')
        half_li1 = load_template().rails.li1_width_um / 2
        # Ground strap: a second li1 rectangle on VGND's net
        x, _ = crossing(3, 0)
        case.add(LI1, box(round(x - 0.085, 3), round(half_li1, 3), round(x + 0.085, 3), 0.6))
        # Inputs; A's pad has a second rectangle on one edge
        a_x, a_y = case.signal_pin("A", 0, 4)
        case.add(LI1, box(round(a_x - 0.085, 3), round(a_y + 0.25, 3),
                          round(a_x + 0.085, 3), round(a_y + 0.6, 3)))
        case.signal_pin("B", 1, 4)
        case.signal_pin("CLK", 2, 4)
        # Output Y: an L-shaped li1 polygon
        output_x, output_y = crossing(3, 8)
        case.add(LI1, [(round(output_x - 0.085, 3), round(output_y - 0.25, 3)),
                       (round(output_x + 0.085, 3), round(output_y - 0.25, 3)),
                       (round(output_x + 0.085, 3), round(output_y + 0.6, 3)),
                       (round(output_x - 0.3, 3),   round(output_y + 0.6, 3)),
                       (round(output_x - 0.3, 3),   round(output_y + 0.43, 3)),
                       (round(output_x - 0.085, 3), round(output_y + 0.43, 3))])
        pin = box(round(output_x - 0.085, 3), round(output_y - 0.25, 3),
                  round(output_x + 0.085, 3), round(output_y + 0.25, 3))
        case.add(LI1_PIN, pin)
        case.label("Y", LI1_TEXT, output_x, output_y)
        # Inner metal: probe label X on li1, a met1 wire
        node_x, node_y = crossing(1, 10)
        case.add(LI1, box(round(node_x - 0.085, 3), round(node_y - 0.3, 3),
                          round(node_x + 0.085, 3), round(node_y + 0.3, 3)))
        case.label("X", LI1_TEXT, node_x, node_y)
        case.add(MET1, box(0.3, 3.0, 1.3, 3.2))
        # li1 under VPWR's met1, off the rail's net
        case.add(LI1, box(0.3, 5.0, 1.5, 5.17))
        return case

    # Writing
    def toml(self) -> str:
        ports = ", ".join(f'"{port}"' for port in self.ports)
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

