# ==============================================================================
#  stick.py  ·  text stick diagrams and their checks
# ==============================================================================

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from usdyn.sources import Cell, Template


class StickError(Exception):
    """A stick diagram that cannot be compiled with its cell and template."""


# ------------------------------------------------------------------------------
#  Parsed form
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    column: int
    row: int


@dataclass
class Strip:
    kind: str                 # "n" or "p"
    column: int               # column of the first token
    tokens: list[str]
    line: int


@dataclass
class Tap:
    kind: str                 # "n" (ntap to VPWR) or "p" (ptap to VGND)
    column: int
    row_low: int
    row_high: int
    line: int


@dataclass
class Path_:
    layer: str                # "poly", "li1" or "met1"
    points: list[Point]
    line: int


@dataclass
class Marker:
    kind: str                 # "pcon", "mcon", "pin" or "label"
    point: Point
    name: str
    line: int


@dataclass
class Dense:
    first: int                # first column of the span
    last: int                 # last column of the span
    line: int


@dataclass
class Stick:
    source: Path
    cell: str = ""
    sites: int = 0
    dense: list[Dense] = field(default_factory=list)
    strips: list[Strip] = field(default_factory=list)
    taps: list[Tap] = field(default_factory=list)
    paths: list[Path_] = field(default_factory=list)
    markers: list[Marker] = field(default_factory=list)


# ------------------------------------------------------------------------------
#  Parser
# ------------------------------------------------------------------------------
POINT = re.compile(r"^(-?\d+),(-?\d+)$")
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
PATH_LAYERS = {"poly": "poly", "li1": "li1", "met1": "met1"}


def _point(text: str, where: str) -> Point:
    match = POINT.match(text)
    if not match:
        raise StickError(f"{where}: '{text}' is not a COLUMN,ROW point")
    return Point(int(match.group(1)), int(match.group(2)))


def _integer(text: str, where: str, what: str) -> int:
    if not re.fullmatch(r"-?\d+", text):
        raise StickError(f"{where}: {what} '{text}' is not a whole number")
    return int(text)


def _name(text: str, where: str) -> str:
    if not NAME.match(text):
        raise StickError(f"{where}: '{text}' is not a net or device name")
    return text


def parse(path: Path) -> Stick:
    """Statements of the Stick diagram format, sections 1 to 4; widths come from cell.toml."""
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: no such stick diagram")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise StickError(f"{path}: not a text file ({error})") from None
    stick = Stick(source=path)
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        words = line.split()
        keyword, arguments = words[0], words[1:]
        if keyword == "cell":
            if len(arguments) != 1:
                raise StickError(f"{where}: 'cell' takes one name")
            stick.cell = _name(arguments[0], where)
        elif keyword == "sites":
            if len(arguments) != 1:
                raise StickError(f"{where}: 'sites' takes one number")
            stick.sites = _integer(arguments[0], where, "site count")
        elif keyword == "dense":
            if len(arguments) != 2:
                raise StickError(f"{where}: expected 'dense FIRST LAST'")
            first = _integer(arguments[0], where, "column")
            last = _integer(arguments[1], where, "column")
            if last <= first:
                raise StickError(f"{where}: dense columns must rise, {first} to {last}")
            stick.dense.append(Dense(first, last, number))
        elif keyword == "strip":
            if len(arguments) < 4 or arguments[2] != ":":
                raise StickError(f"{where}: expected 'strip n|p COLUMN : TOKENS'")
            kind = arguments[0]
            if kind not in ("n", "p"):
                raise StickError(f"{where}: strip kind '{kind}' is not n or p")
            column = _integer(arguments[1], where, "column")
            tokens = arguments[3:]
            for token in tokens:
                if token != "-":
                    _name(token, where)
            stick.strips.append(Strip(kind, column, tokens, number))
        elif keyword == "tap":
            if len(arguments) != 4:
                raise StickError(f"{where}: expected 'tap n|p COLUMN ROW_LOW ROW_HIGH'")
            kind = arguments[0]
            if kind not in ("n", "p"):
                raise StickError(f"{where}: tap kind '{kind}' is not n or p")
            column = _integer(arguments[1], where, "column")
            low = _integer(arguments[2], where, "row")
            high = _integer(arguments[3], where, "row")
            if high <= low:
                raise StickError(f"{where}: tap rows must rise, {low} to {high}")
            stick.taps.append(Tap(kind, column, low, high, number))
        elif keyword in PATH_LAYERS:
            if len(arguments) < 2:
                raise StickError(f"{where}: a {keyword} path needs two points or more")
            points = [_point(argument, where) for argument in arguments]
            for first, second in zip(points, points[1:]):
                if first.column != second.column and first.row != second.row:
                    raise StickError(f"{where}: segment {first.column},{first.row} to "
                                     f"{second.column},{second.row} is not straight")
            stick.paths.append(Path_(PATH_LAYERS[keyword], points, number))
        elif keyword in ("pcon", "mcon"):
            if len(arguments) != 1:
                raise StickError(f"{where}: '{keyword}' takes one point")
            stick.markers.append(Marker(keyword, _point(arguments[0], where), "", number))
        elif keyword in ("pin", "label"):
            if len(arguments) != 2:
                raise StickError(f"{where}: expected '{keyword} NAME COLUMN,ROW'")
            stick.markers.append(Marker(keyword, _point(arguments[1], where),
                                        _name(arguments[0], where), number))
        else:
            raise StickError(f"{where}: unknown statement '{keyword}'")
    if not stick.cell:
        raise StickError(f"{path}: no 'cell' statement")
    if stick.sites <= 0:
        raise StickError(f"{path}: no positive 'sites' statement")
    return stick


# ------------------------------------------------------------------------------
#  Devices of cell.toml
# ------------------------------------------------------------------------------
@dataclass
class Device:
    name:      str
    kind:      str
    drain:     str
    gate:      str
    source:    str
    width_um:  float          # per finger
    length_um: float
    fingers:   int


def devices(cell: Cell, where: str) -> dict[str, Device]:
    found: dict[str, Device] = {}
    for device in cell.devices:
        if len(device.pins) != 4:
            raise StickError(f"{where}: device {device.name} needs drain, gate, source and body")
        if device.fingers < 1:
            raise StickError(f"{where}: device {device.name} fingers must be a positive whole number")
        drain, gate, source, _ = device.pins
        found[device.name] = Device(device.name, device.kind, drain, gate, source,
                                    device.w_um / device.fingers, device.l_um, device.fingers)
    return found


# ------------------------------------------------------------------------------
#  Topology checks
# ------------------------------------------------------------------------------
def check(stick: Stick, cell: Cell, template: Template) -> dict[str, Device]:
    """Check the diagram against cell.toml; return the devices by name."""
    where = str(stick.source)
    if cell.name != stick.cell:
        raise StickError(f"{where}: cell '{stick.cell}' but cell.toml names '{cell.name}'")
    table = devices(cell, "cell.toml")
    used: dict[str, int] = {name: 0 for name in table}
    for strip in stick.strips:
        check_strip(stick, strip, cell, template, table, used)
    for name, count in used.items():
        if count != table[name].fingers:
            raise StickError(f"{where}: device {name} has {table[name].fingers} fingers in "
                             f"cell.toml but {count} in the diagram")
    columns = 2 * stick.sites
    spans = sorted(stick.dense, key=lambda span: span.first)
    for span in spans:
        if span.first < 0 or span.last > columns:
            raise StickError(f"{where}:{span.line}: dense span {span.first} to {span.last} "
                             f"runs outside columns 0 to {columns}")
    for before, after in zip(spans, spans[1:]):
        if after.first < before.last:
            raise StickError(f"{where}:{after.line}: dense span {after.first} to {after.last} "
                             f"overlaps the span of line {before.line}")
    for marker in stick.markers:
        at = f"{where}:{marker.line}"
        point = marker.point
        if not (0 <= point.column <= columns):
            raise StickError(f"{at}: column {point.column} outside the cell")
        if marker.kind == "pin":
            if point.column % 2 != 1 or point.row % 2 != 1:
                raise StickError(f"{at}: pin {marker.name} at {point.column},{point.row} "
                                 "is not on a track crossing (odd column, odd row)")
            if marker.name not in cell.ports:
                raise StickError(f"{at}: pin {marker.name} is not a port of cell.toml")
    return table


def check_strip(stick: Stick, strip: Strip, cell: Cell, template: Template,
                table: dict[str, Device], used: dict[str, int]) -> None:
    """Check one strip's placement and gates; count each gate's fingers in used."""
    at = f"{stick.source}:{strip.line}"
    columns = 2 * stick.sites
    if len(strip.tokens) % 2 == 0:
        raise StickError(f"{at}: a strip starts and ends on a node, so its token count is odd")
    if strip.column % 2 != 0:
        raise StickError(f"{at}: a strip starts on a contact column, which is even")
    if strip.column < 2 or strip.column + len(strip.tokens) - 1 > columns - 2:
        raise StickError(f"{at}: strip runs outside columns 2 to {columns - 2}")
    if strip.tokens[0] == "-" or strip.tokens[-1] == "-":
        raise StickError(f"{at}: a strip must end on contacted nodes")
    split = set(cell.get("split_nets", ()))
    minimum_l, grid = template.devices.min_l_um, template.devices.grid_um
    for index in range(1, len(strip.tokens), 2):
        gate = strip.tokens[index]
        if gate not in table:
            raise StickError(f"{at}: '{gate}' is not a device of cell.toml")
        device = table[gate]
        expected = "n" if device.kind.startswith("nfet") else "p"
        if expected != strip.kind:
            raise StickError(f"{at}: {device.kind} '{gate}' drawn in a {strip.kind} strip")
        if device.length_um < minimum_l - 1e-9:
            raise StickError(f"{at}: '{gate}' has L {device.length_um} um, under the "
                             f"least {minimum_l} um")
        used[gate] += 1
        steps = device.width_um / grid
        if abs(steps - round(steps)) > 1e-6:
            raise StickError(f"{at}: '{gate}' finger width {device.width_um:.6g} um is off "
                             f"the {grid} um manufacturing grid")
        left, right = strip.tokens[index - 1], strip.tokens[index + 1]
        for node in (left, right):
            if node == "-":
                continue
            if node not in (device.drain, device.source):
                raise StickError(f"{at}: node '{node}' beside '{gate}' is neither its "
                                 f"drain nor its source")
            if node in split:
                raise StickError(f"{at}: split net '{node}' must stay uncontacted ('-')")
        if left == right != "-" and device.drain != device.source:
            raise StickError(f"{at}: '{gate}' has the same node on both sides")
