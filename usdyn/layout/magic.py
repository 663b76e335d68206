# ==============================================================================
#  magic.py  ·  stick diagrams to Magic layout and GDS
# ==============================================================================

from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from usdyn.layout.stick import Stick, StickError, check, parse
from usdyn.sources import ROOT, Cell, SourceError, Template, load_cell, load_kit, load_template

MAGICRC      = "sky130A/libs.tech/magic/sky130A.magicrc"
MAGIC_LAMBDA = 0.01        # um, the scalefactor of the kit's Magic technology file

# ------------------------------------------------------------------------------
#  Kit rules the compiler draws to (um)
# ------------------------------------------------------------------------------
LICON            = 0.17    # licon.1
DIFF_OVER_LICON  = 0.06    # licon.5a, two opposite sides
TAP_OVER_LICON   = 0.12    # licon.7, along the tap
LI_OVER_LICON    = 0.08    # li.5, two opposite sides
POLY_ENDCAP      = 0.13    # poly.8
POLY_PAD         = 0.33    # licon 0.17 with 0.08 of poly round it (licon.8a)
LI_WIDTH         = 0.17    # li.1
MET1_WIDTH       = 0.17    # above met.1 (0.14), to match li1
MCON             = 0.17    # ct.1
MET1_OVER_MCON_X = 0.03    # ct.4
MET1_OVER_MCON_Y = 0.06    # ct.4, two opposite sides
LICON_TO_GATE    = 0.055   # licon.11
POLY_SPACING     = 0.21    # poly.2
POLY_TO_DIFF     = 0.075   # poly.4
DIFF_PAST_GATE   = 0.25    # poly.7
CONTACTED_PITCH  = 0.43    # gate, licon and licon.11 either side, as the kit's cells draw
MAXIMUM_MOVE     = 0.2     # farthest a gate column moves off the grid
HVTP_OVER_GATE   = 0.18    # hvtp.3
HVTP_WIDTH       = 0.38    # hvtp.1
HVTP_SPACING     = 0.38    # hvtp.2
NWELL_WIDTH      = 0.84    # nwell.1

# Device kinds drawn as a Magic device type over the gate, not plain poly on diff.
FLAVOURS = {"pfet_01v8_hvt": "pfethvt"}


@dataclass(frozen=True)
class Shape:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float


@dataclass(frozen=True)
class Text:
    name: str
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    port: bool
    use: str


# ------------------------------------------------------------------------------
#  Geometry
# ------------------------------------------------------------------------------
class Geometry:
    def __init__(self, stick: Stick, cell: Cell, template: Template):
        self.stick = stick
        self.cell = cell
        self.template = template
        self.devices = check(stick, cell, template)
        tracks, wells, rails = template.tracks, template.wells, template.rails
        self.grid        = template.devices.grid_um
        self.pitch_x     = tracks.x_pitch_um / 2
        self.pitch_y     = tracks.y_pitch_um / 2
        self.width       = stick.sites * template.site.width_um
        self.height      = template.site.height_um
        self.nwell_y     = wells.nwell_y_um
        self.n_bottom    = wells.n_diff_bottom_um
        self.p_top       = wells.p_diff_top_um
        self.ground      = rails.ground
        self.power       = rails.power
        self.rail_met1   = rails.met1_width_um
        self.rail_li1    = rails.li1_width_um
        self.track_x0    = tracks.x_offset_um
        self.track_pitch = tracks.x_pitch_um
        self.shapes: list[Shape] = []
        self.texts: list[Text] = []
        self.is_tap = bool(stick.taps)
        # column, y1, y2, L, Magic device type of a flavoured gate
        self._gates: list[tuple[int, float, float, float, str | None]] = []
        self.offsets: dict[int, float] = self.place_columns()
        self.check_placement()

    # ---- columns ------------------------------------------------------------
    def grid_x(self, column: int) -> float:
        """A column on the stick grid, or at the contacted pitch inside a dense span."""
        for span in self.stick.dense:
            if span.first <= column <= span.last:
                return span.first * self.pitch_x + (column - span.first) * CONTACTED_PITCH / 2
        return column * self.pitch_x

    def x(self, column: int) -> float:
        return self.grid_x(column) + self.offsets.get(column, 0.0)

    def y(self, row: int) -> float:
        return row * self.pitch_y

    def add(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.shapes.append(Shape(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer: str, x: float, y: float, width: float, height: float) -> None:
        self.add(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # ---- rails, wells, implants ---------------------------------------------
    def frame(self) -> None:
        width, height = self.width, self.height
        self.add("nwell", 0, self.nwell_y, width, height)
        self.add("pwell", 0, 0, width, self.nwell_y)
        for y in (0.0, height):
            self.add("metal1", 0, y - self.rail_met1 / 2, width, y + self.rail_met1 / 2)
            self.add("locali", 0, y - self.rail_li1 / 2, width, y + self.rail_li1 / 2)
        count = round(width / self.track_pitch)
        for index in range(count):
            x = self.track_x0 + index * self.track_pitch
            for y in (0.0, height):
                self.centred("viali", x, y, MCON, MCON)
        self.texts.append(Text(self.ground, "metal1", 0, -self.rail_met1 / 2, width,
                               self.rail_met1 / 2, True, "ground"))
        self.texts.append(Text(self.power, "metal1", 0, height - self.rail_met1 / 2, width,
                               height + self.rail_met1 / 2, True, "power"))
        ports = self.cell.ports
        if "VPB" in ports:
            self.texts.append(Text("VPB", "nwell", 0, self.nwell_y, width, height, True, "power"))
        if "VNB" in ports:
            self.texts.append(Text("VNB", "pwell", 0, 0, width, self.nwell_y, True, "ground"))

    def implants(self) -> dict[str, list[tuple[float, float, float, float]]]:
        width, height, edge = self.width, self.height, self.nwell_y
        strip = self.template.tap_implants.rail_strip_um
        gap = self.template.tap_implants.well_gap_um
        if not self.is_tap:
            found = {"NSDM": [(0.0, -strip, width, edge)],
                     "PSDM": [(0.0, edge, width, height + strip)]}
            # Carry HVTP to the cell's top edge, where the flipped row above meets
            # its own copy instead of leaving a gap under the spacing rule.
            hvtp = [self.hvtp_box(column, y1, length)
                    for column, y1, y2, length, flavour in self._gates if flavour == "pfethvt"]
            if hvtp:
                found["HVTP"] = hvtp
            return found
        return {"NSDM": [(0.0, -strip, width, strip), (0.0, edge + gap, width, height - strip)],
                "PSDM": [(0.0, strip, width, edge - gap), (0.0, height - strip, width, height + strip)]}

    def hvtp_box(self, column: int, bottom: float, length: float) -> tuple[float, ...]:
        """HVTP over a gate, reaching any line that a flipped or mirrored copy meets."""
        x = self.x(column)
        reach = max(HVTP_WIDTH / 2, length / 2 + HVTP_OVER_GATE)
        x1, x2 = x - reach, x + reach
        # Carry HVTP across the cell's centre line when it stops short of it: the
        # mirrored copy in the row above then overlaps it instead of meeting it at
        # a corner or leaving a gap under hvtp.2.
        half, centre = HVTP_SPACING / 2, self.width / 2
        if 0 < x1 - centre < half:
            x1 = centre - half
        if 0 < centre - x2 < half:
            x2 = centre + half
        if x1 < half or self.width - x2 < half:
            raise StickError(f"{self.stick.source}: the HVTP of the gate on column {column} "
                             f"comes within {half} um of the cell's side")
        for other, y1, y2, other_length, flavour in self._gates:
            ox = self.x(other)
            if flavour != "pfethvt" and y2 > bottom and ox + other_length / 2 > x1 \
                    and ox - other_length / 2 < x2:
                raise StickError(f"{self.stick.source}: the HVTP of the gate on column {column} "
                                 f"would cover the gate on column {other}")
        return (x1, bottom - HVTP_OVER_GATE, x2, self.height)

    # ---- steps and placement ------------------------------------------------
    def snap_up(self, value: float) -> float:
        return math.ceil(value / self.grid - 1e-6) * self.grid

    def step_gap(self, left: str, right: str) -> float:
        """Least centre distance of two gates across a step in the diffusion's height."""
        first, second = self.devices[left], self.devices[right]
        return (first.length_um + second.length_um) / 2 + DIFF_PAST_GATE + POLY_TO_DIFF

    def gate_gap(self, strip, node: int) -> float:
        """Least centre distance of the two gates beside an inner node of a strip."""
        left, right = strip.tokens[node - 1], strip.tokens[node + 1]
        first, second = self.devices[left], self.devices[right]
        if strip.tokens[node] == "-":
            need = (first.length_um + second.length_um) / 2 + POLY_SPACING
        else:
            need = sum(self.snap_up(device.length_um / 2 + LICON / 2 + LICON_TO_GATE)
                       for device in (first, second))
        if abs(first.width_um - second.width_um) > 1e-9:
            need = max(need, self.step_gap(left, right))
        return self.snap_up(need)

    def place_columns(self) -> dict[int, float]:
        """Move gate columns off the grid by the least total that every gap needs."""
        # Consecutive gates of a strip always stand two columns apart, so the gaps
        # form one chain over the odd columns and a dynamic programme finds the
        # least total move exactly. A pinned column stays on its track.
        needs: dict[int, tuple[int, int]] = {}
        for strip in self.stick.strips:
            for node in range(2, len(strip.tokens) - 1, 2):
                column = strip.column + node - 1
                base = self.grid_x(column + 2) - self.grid_x(column)
                steps = round((self.gate_gap(strip, node) - base) / self.grid)
                if steps > needs.get(column, (-10 ** 6, 0))[0]:
                    needs[column] = (steps, strip.line)
        pinned = {marker.point.column for marker in self.stick.markers if marker.kind == "pin"}
        reach = round(MAXIMUM_MOVE / self.grid)
        moves = range(-reach, reach + 1)
        # Weigh a move by the column's narrowest finger, so that among equal totals
        # the gate of the shorter finger beside a step is the one that moves.
        narrowest: dict[int, float] = {}
        for strip in self.stick.strips:
            for index in range(1, len(strip.tokens), 2):
                column = strip.column + index
                width = self.devices[strip.tokens[index]].width_um
                narrowest[column] = min(width, narrowest.get(column, width))
        weight = lambda column, move: abs(move) * (1000 + round(100 * narrowest[column]))
        offsets: dict[int, float] = {}
        for chain in self.chains(needs):
            costs = [{move: weight(chain[0], move) for move in moves
                      if chain[0] not in pinned or move == 0}]
            for column in chain[1:]:
                least, line = needs[column - 2]
                before = costs[-1]
                here = {}
                for move in moves:
                    if column in pinned and move != 0:
                        continue
                    allowed = [cost for previous, cost in before.items() if move - previous >= least]
                    if allowed:
                        here[move] = weight(column, move) + min(allowed)
                if not here:
                    raise StickError(f"{self.stick.source}:{line}: the gates on columns "
                                     f"{chain[0]} to {column} cannot keep their spacing within "
                                     f"{MAXIMUM_MOVE} um of the grid with the pins on columns "
                                     f"{sorted(pinned & set(chain))}")
                costs.append(here)
            # Walk back from the cheapest end, preferring the smaller move, then rightwards.
            order = lambda move: (abs(move), -move)
            move = min(costs[-1], key=lambda m: (costs[-1][m], order(m)))
            chosen = [move]
            for index in range(len(chain) - 1, 0, -1):
                least = needs[chain[index] - 2][0]
                before = costs[index - 1]
                move = min((m for m in before if chosen[-1] - m >= least),
                           key=lambda m: (before[m], order(m)))
                chosen.append(move)
            for column, move in zip(chain, reversed(chosen)):
                if move:
                    offsets[column] = move * self.grid
        return offsets

    @staticmethod
    def chains(needs: dict[int, tuple[int, int]]) -> list[list[int]]:
        """Runs of gate columns, two apart, that a gap joins."""
        found: list[list[int]] = []
        for column in sorted(needs):
            if found and found[-1][-1] == column:
                found[-1].append(column + 2)
            else:
                found.append([column, column + 2])
        return found

    def check_placement(self) -> None:
        """Refuse columns that moved a pin off its track or a gate onto its neighbour."""
        for marker in self.stick.markers:
            column = marker.point.column
            if marker.kind == "pin" and abs(self.x(column) - column * self.pitch_x) > 1e-9:
                raise StickError(f"{self.stick.source}:{marker.line}: pin {marker.name} on "
                                 f"column {column} lies {self.x(column) - column * self.pitch_x:+.3f}"
                                 " um off its track")
        for strip in self.stick.strips:
            at = f"{self.stick.source}:{strip.line}"
            tokens = strip.tokens
            for index in range(1, len(tokens), 2):
                gate = self.devices[tokens[index]]
                column = strip.column + index
                for side in (-1, 1):
                    node = index + side
                    if tokens[node] != "-":
                        distance = abs(self.contact_x(strip, node) - self.x(column))
                        need = gate.length_um / 2 + LICON / 2 + LICON_TO_GATE
                        if distance < need - 1e-9:
                            raise StickError(f"{at}: the contact on column {strip.column + node} "
                                             f"lies {distance:.3f} um from the gate on column "
                                             f"{column}, under the {need:.3f} um of licon.11")
                    other = index + 2 * side
                    if side < 0 or other >= len(tokens):
                        continue
                    distance = self.x(strip.column + other) - self.x(column)
                    need = self.gate_gap(strip, node)
                    if distance < need - 1e-9:
                        raise StickError(f"{at}: the gates on columns {column} and "
                                         f"{strip.column + other} are {distance:.3f} um apart, "
                                         f"under the {need:.3f} um they need")

    # ---- diffusion strips ---------------------------------------------------
    def contact_x(self, strip, index: int) -> float:
        """A node's contact, moved off its column by any longer gate beside it."""
        x = self.x(strip.column + index)
        push = []
        for side in (-1, 1):
            gate = index + side
            if 0 < gate < len(strip.tokens):
                length = self.devices[strip.tokens[gate]].length_um
                room = (abs(self.x(strip.column + gate) - x) - length / 2 - LICON / 2
                        - LICON_TO_GATE)
                if room < -1e-9:
                    push.append((side, -room))
        if len(push) > 1:
            raise StickError(f"{self.stick.source}:{strip.line}: contact {index} sits between "
                             "two long gates; give one a column of its own")
        for side, distance in push:
            x -= side * round(distance / self.grid + 0.4999) * self.grid
        return x

    def finger(self, strip, width: float) -> tuple[float, float]:
        if strip.kind == "n":
            return self.n_bottom, self.n_bottom + width
        return self.p_top - width, self.p_top

    def diffusion_edge(self, strip, index: int, side: int) -> float:
        """Where a finger's diffusion ends on one side: a contact, its neighbour or a step."""
        tokens = strip.tokens
        node = index + side
        if node in (0, len(tokens) - 1):
            return self.contact_x(strip, node) + side * (LICON / 2 + DIFF_OVER_LICON)
        gate, other = self.devices[tokens[index]], self.devices[tokens[node + side]]
        if gate.width_um <= other.width_um + 1e-9:
            return self.x(strip.column + node + side)
        left, right = self.gate_edges(strip.column + index, gate.length_um)
        return right + DIFF_PAST_GATE if side > 0 else left - DIFF_PAST_GATE

    def strips(self) -> None:
        for strip in self.stick.strips:
            diffusion, contact = ("ndiff", "ndc") if strip.kind == "n" else ("pdiff", "pdc")
            tokens = strip.tokens
            for index in range(1, len(tokens), 2):
                device = self.devices[tokens[index]]
                y1, y2 = self.finger(strip, device.width_um)
                self.add(diffusion, self.diffusion_edge(strip, index, -1), y1,
                         self.diffusion_edge(strip, index, 1), y2)
                self._gates.append((strip.column + index, y1, y2, device.length_um,
                                    FLAVOURS.get(device.kind)))
            for index in range(0, len(tokens), 2):
                if tokens[index] == "-":
                    continue
                # A contact on a step spans the shorter finger only.
                width = min(self.devices[tokens[gate]].width_um for gate in (index - 1, index + 1)
                            if 0 < gate < len(tokens))
                y1, y2 = self.finger(strip, width)
                x = self.contact_x(strip, index)
                cy1, cy2 = y1 + DIFF_OVER_LICON, y2 - DIFF_OVER_LICON
                self.add(contact, x - LICON / 2, cy1, x + LICON / 2, cy2)
                self._stripe(x, cy1 - LI_OVER_LICON, cy2 + LI_OVER_LICON, tokens[index])

    def _stripe(self, x: float, y1: float, y2: float, net: str) -> None:
        if net == self.ground:
            y1 = 0.0
        elif net == self.power:
            y2 = self.height
        self.add("locali", x - LI_WIDTH / 2, y1, x + LI_WIDTH / 2, y2)

    def taps(self) -> None:
        for tap in self.stick.taps:
            x = self.x(tap.column)
            y1, y2 = self.y(tap.row_low), self.y(tap.row_high)
            diffusion, contact, net = (("nsd", "nsc", self.power) if tap.kind == "n"
                                       else ("psd", "psc", self.ground))
            self.add(diffusion, x - LICON / 2, y1, x + LICON / 2, y2)
            if tap.kind == "n":
                # Widen the well past the cell's sides to its minimum width, so the
                # ntap is enclosed; every neighbour has well there too.
                self.add("nwell", x - NWELL_WIDTH / 2, self.nwell_y, x + NWELL_WIDTH / 2,
                         self.height)
            cy1, cy2 = y1 + TAP_OVER_LICON, y2 - TAP_OVER_LICON
            self.add(contact, x - LICON / 2, cy1, x + LICON / 2, cy2)
            self._stripe(x, cy1 - LI_OVER_LICON, cy2 + LI_OVER_LICON, net)

    # ---- poly, contacts, wires ----------------------------------------------
    def gate_edges(self, column: int, length: float) -> tuple[float, float]:
        """A gate's left and right edges on the manufacturing grid."""
        # Snap the left edge down and keep L whole: an odd L in grid steps would
        # otherwise round both edges inward and draw the gate one step short.
        left = math.floor((self.x(column) - length / 2) / self.grid + 1e-6) * self.grid
        return left, left + length

    def gates(self) -> None:
        for column, y1, y2, length, flavour in self._gates:
            left, right = self.gate_edges(column, length)
            self.add("poly", left, y1 - POLY_ENDCAP, right, y2 + POLY_ENDCAP)
            if flavour:
                self.add(flavour, left, y1, right, y2)

    def on_poly(self, column: int, row: int) -> bool:
        x, y = self.x(column), self.y(row)
        for shape in self.shapes:
            if shape.layer == "poly" and shape.x1 <= x <= shape.x2 and shape.y1 <= y <= shape.y2:
                return True
        return False

    def wires(self) -> None:
        widths = {"poly": self.template.devices.min_l_um,
                  "li1": LI_WIDTH, "met1": MET1_WIDTH}
        layers = {"poly": "poly", "li1": "locali", "met1": "metal1"}
        for path in self.stick.paths:
            half = widths[path.layer] / 2
            for first, second in zip(path.points, path.points[1:]):
                x1, y1 = self.x(first.column), self.y(first.row)
                x2, y2 = self.x(second.column), self.y(second.row)
                self.add(layers[path.layer], min(x1, x2) - half, min(y1, y2) - half,
                         max(x1, x2) + half, max(y1, y2) + half)

    def markers(self) -> None:
        for marker in self.stick.markers:
            x, y = self.x(marker.point.column), self.y(marker.point.row)
            if marker.kind == "pcon":
                if not self.on_poly(marker.point.column, marker.point.row):
                    raise StickError(f"{self.stick.source}:{marker.line}: pcon at "
                                     f"{marker.point.column},{marker.point.row} is on no poly")
                self.centred("poly", x, y, POLY_PAD, POLY_PAD)
                self.centred("locali", x, y, LI_WIDTH, LICON + 2 * LI_OVER_LICON)
                self.centred("pc", x, y, LICON, LICON)
            elif marker.kind == "mcon":
                self.centred("locali", x, y, LI_WIDTH, LI_WIDTH)
                self.centred("metal1", x, y, MCON + 2 * MET1_OVER_MCON_X,
                             MCON + 2 * MET1_OVER_MCON_Y)
                self.centred("viali", x, y, MCON, MCON)
            elif marker.kind in ("pin", "label"):
                self.centred("locali", x, y, LI_WIDTH, LI_WIDTH)
                half = LI_WIDTH / 2
                use = "signal"
                self.texts.append(Text(marker.name, "locali", x - half, y - half, x + half,
                                       y + half, marker.kind == "pin", use))

    def build(self) -> None:
        self.frame()
        self.strips()
        self.taps()
        self.gates()
        self.wires()
        self.markers()


# ------------------------------------------------------------------------------
#  Magic Tcl
# ------------------------------------------------------------------------------
PAINT_ORDER = ["nwell", "pwell", "ndiff", "pdiff", "nsd", "psd", "poly", "pfethvt", "locali",
               "metal1", "ndc", "pdc", "nsc", "psc", "pc", "viali"]


def units(value: float, grid: float) -> int:
    """Magic's internal units, the manufacturing grid under the kit's scalegrid 1 2."""
    return int(round(value / grid))


def box(x1: float, y1: float, x2: float, y2: float, grid: float) -> str:
    return f"box values {units(x1, grid)} {units(y1, grid)} {units(x2, grid)} {units(y2, grid)}"


def draw_script(geometry: Geometry, cell: str) -> str:
    grid = geometry.grid
    lines = ["drc off", "snap internal", f"cellname create {cell}", f"load {cell}"]
    for layer in PAINT_ORDER:
        for shape in geometry.shapes:
            if shape.layer == layer:
                lines.append(box(shape.x1, shape.y1, shape.x2, shape.y2, grid))
                lines.append(f"paint {layer}")
    ports = geometry.cell.ports
    ordered = sorted(geometry.texts, key=lambda t: (not t.port, ports.index(t.name)
                                                   if t.name in ports else 0, t.name))
    index = 0
    for text in ordered:
        lines.append(box(text.x1, text.y1, text.x2, text.y2, grid))
        lines.append(f"label {text.name} FreeSans 0 0 0 0 c {text.layer}")
        if text.port:
            index += 1
            lines.append(f"port make {index}")
            if text.use in ("power", "ground"):
                lines.append(f"port use {text.use}")
    lines.append(box(0, 0, geometry.width, geometry.height, grid))
    lines.append(f"property FIXED_BBOX \"0 0 {units(geometry.width, grid)} "
                 f"{units(geometry.height, grid)}\"")
    lines += [f"save {cell}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def gds_script(mag: Path, gds: Path, cell: str) -> str:
    return "\n".join(["drc off", f"load {mag.parent / cell}",
                      "gds readonly false", f"gds write {gds}", "quit -noprompt"]) + "\n"


# ------------------------------------------------------------------------------
#  .mag clean-up
# ------------------------------------------------------------------------------
def fix_mag(text: str, geometry: Geometry, source: str) -> str:
    scale = 1
    match = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    if match:
        scale = int(match.group(2)) // int(match.group(1))
    step = MAGIC_LAMBDA / scale

    def lam(value: float) -> int:
        return int(round(value / step))

    # Stamp a fixed time so that a rebuild gives the same bytes; Magic asks for
    # a zero stamp to be written out again, so the stamp is 1.
    text = re.sub(r"^timestamp \d+$", "timestamp 1", text, count=1, flags=re.M)
    text = re.sub(r"^string (GENERATOR|MASKHINTS_\w+).*\n", "", text, flags=re.M)
    extra = [f"string GENERATOR usdyn/layout/magic.py from {source}"]
    for name, boxes in sorted(geometry.implants().items()):
        values = " ".join(f"{lam(x1)} {lam(y1)} {lam(x2)} {lam(y2)}" for x1, y1, x2, y2 in boxes)
        extra.append(f"string MASKHINTS_{name} {values}")
    if "<< properties >>\n" not in text:
        text = text.replace("<< end >>\n", "<< properties >>\n<< end >>\n")
    return text.replace("<< end >>\n", "\n".join(extra) + "\n<< end >>\n")


# ------------------------------------------------------------------------------
#  Driver
# ------------------------------------------------------------------------------
def magicrc() -> Path:
    return load_kit().file(MAGICRC)


def run_magic(script: Path, folder: Path) -> None:
    if shutil.which("magic") is None:
        raise StickError("magic is not on PATH")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
                             str(script)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / (script.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise StickError(f"{script}: Magic exited {result.returncode}; see its log")


def compile_cell(cell_name: str, root: Path = ROOT, build: Path | None = None,
                 into: Path | None = None) -> Path:
    """Draw CELL; write build/gds/CELL.gds and cells/CELL/CELL.mag under into."""
    build = build or root / "build"
    into = into or root
    folder = root / "cells" / cell_name
    stick = parse(folder / f"{cell_name}.stick")
    geometry = Geometry(stick, load_cell(cell_name, root),
                        load_template(root / "tech" / "template.toml"))
    geometry.build()
    work = build / "layout" / cell_name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    draw = work / "draw.tcl"
    draw.write_text(draw_script(geometry, cell_name))
    # Check DRC while drawing with `signoff run signoff/usdyn.toml --only drc`.
    run_magic(draw, work)
    saved = work / f"{cell_name}.mag"
    if not saved.is_file():
        raise StickError(f"{cell_name}: Magic wrote no .mag")
    source = f"cells/{cell_name}/{cell_name}.stick"
    fixed = work / "fixed" / f"{cell_name}.mag"
    fixed.parent.mkdir()
    fixed.write_text(fix_mag(saved.read_text(), geometry, source))
    gds = work / f"{cell_name}.gds"
    script = fixed.parent / "gds.tcl"
    script.write_text(gds_script(fixed, gds, cell_name))
    run_magic(script, fixed.parent)
    if not gds.is_file():
        raise StickError(f"{cell_name}: Magic wrote no GDS")
    (build / "gds").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(gds, build / "gds" / f"{cell_name}.gds")
    view = into / "cells" / cell_name / f"{cell_name}.mag"
    view.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(fixed, view)
    return build / "gds" / f"{cell_name}.gds"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m usdyn.layout")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--into", type=Path, default=None,
                        help="folder under which cells/CELL/CELL.mag is written (default: the root)")
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        try:
            path = compile_cell(name, into=arguments.into.resolve() if arguments.into else None)
        except (StickError, SourceError) as error:
            print(f"usdyn.layout: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
