# ==============================================================================
#  reader.py  ·  Liberty text into groups, attributes and tables
# ==============================================================================

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class LibertyError(Exception):
    """Liberty text that cannot be read, or that lacks what a caller needs."""


# ------------------------------------------------------------------------------
#  Structures
# ------------------------------------------------------------------------------
@dataclass
class Group:
    kind:       str                                   # library, cell, pin, timing, cell_rise ...
    names:      list[str]                             # the arguments in kind ( ... )
    source:     str                                   # file name, for messages
    line:       int
    attributes: dict[str, str]                        = field(default_factory=dict)
    complex:    list[tuple[str, list[str], int]]      = field(default_factory=list)
    groups:     list["Group"]                         = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.names[0] if self.names else ""

    def where(self) -> str:
        return f"{self.source}:{self.line}"

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def complex_values(self, name: str) -> list[tuple[list[str], int]]:
        return [(values, line) for key, values, line in self.complex if key == name]

    def number(self, name: str, default: float | None = None) -> float | None:
        """A simple attribute as a float, default when absent."""
        if name not in self.attributes:
            return default
        text = self.attributes[name]
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{self.where()}: {self.kind} {self.name!r}: "
                               f"{name} is {text!r}, not a number") from None


@dataclass
class Table:
    kind:     str                 # cell_rise, rise_transition, rise_power ...
    template: str
    index_1:  np.ndarray          # input transition, ns
    index_2:  np.ndarray | None   # output load, pF, or None for a one-axis table
    values:   np.ndarray          # shape (len(index_1), len(index_2)[, len(index_3)])
    where:    str
    index_3:  np.ndarray | None = None   # a third axis, such as the related output's load


@dataclass
class Arc:
    related_pin: str
    sense:       str              # positive_unate, negative_unate, non_unate, or ""
    type:        str              # combinational, combinational_rise, rising_edge ...
    when:        str
    tables:      dict[str, Table]
    where:       str


@dataclass
class PowerArc:
    related_pin: str              # "" for an input pin's own power
    when:        str
    tables:      dict[str, Table]
    where:       str


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint")
POWER_TABLES  = ("rise_power", "fall_power", "power")


# ------------------------------------------------------------------------------
#  Tokens
# ------------------------------------------------------------------------------
# Skip blanks, comments and backslash line continuations. An opening quote or
# comment that never closes falls through to the error alternatives.
TOKEN = re.compile(r"""
      (?P<skip>    \s+ | /\*.*?\*/ | //[^\n]* | \\[ \t]*\r?\n )
    | (?P<string>  "(?:[^"\\]|\\.)*" )
    | (?P<punct>   [{}():;,] )
    | (?P<word>    (?!/\*)[^\s{}():;,"\\]+ )
    | (?P<bad>     /\*|"|\\ )
""", re.VERBOSE | re.DOTALL)

CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


def tokens(text: str):
    """(kind, text, position) for every token, kind being s, w or the punctuation itself."""
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "skip":
            continue
        if kind == "string":
            value = match.group()[1:-1]
            if "\\" in value:
                value = CONTINUATION.sub("", value)
            yield "s", value, match.start()
        elif kind == "punct":
            yield match.group(), match.group(), match.start()
        elif kind == "word":
            yield "w", match.group(), match.start()
        else:
            yield "bad", match.group(), match.start()


# ------------------------------------------------------------------------------
#  Parser
# ------------------------------------------------------------------------------
class _Lines:
    """Line numbers of text positions, counted forward as the parser moves."""

    def __init__(self, text: str):
        self.text     = text
        self.position = 0
        self.line     = 1

    def at(self, position: int) -> int:
        if position < self.position:
            return self.text.count("\n", 0, position) + 1
        self.line    += self.text.count("\n", self.position, position)
        self.position = position
        return self.line


class _Parser:
    """One pass over the tokens, with the stack of open groups."""

    def __init__(self, text: str, source: str):
        self.source = source
        self.lines  = _Lines(text)
        self.stream = tokens(text)
        self.stack: list[Group] = []
        self.top: Group | None  = None

    def fail(self, position: int, message: str) -> LibertyError:
        return LibertyError(f"{self.source}:{self.lines.at(position)}: {message}")

    def take(self):
        for token in self.stream:
            if token[0] == "bad":
                what = {"/*": "a comment that never closes", '"': "a quote that never closes"}
                raise self.fail(token[2], what.get(token[1], f"a stray {token[1]!r}"))
            return token
        return None

    def parse(self) -> Group:
        while (token := self.take()) is not None:
            self.statement(*token)
        if self.stack:
            group = self.stack[-1]
            raise LibertyError(f"{self.source}:{group.line}: {group.kind} {group.name!r} "
                               f"is never closed (unbalanced braces)")
        if self.top is None:
            raise LibertyError(f"{self.source}:1: no Liberty group")
        return self.top

    def statement(self, kind: str, text: str, position: int) -> None:
        if kind == "}":
            if not self.stack:
                raise self.fail(position, "'}' closes no group")
            self.stack.pop()
            return
        if kind == ";":
            return
        if kind != "w":
            raise self.fail(position, f"expected an attribute or group name, found {text!r}")
        name = text
        if self.top is not None and not self.stack:
            raise self.fail(position, f"text after the closed {self.top.kind} group")
        following = self.take()
        if following is None:
            raise self.fail(position, f"{name!r} ends the file")
        if following[0] == ":":
            self.simple(name, position)
        elif following[0] == "(":
            self.bracketed(name, position)
        else:
            raise self.fail(following[2], f"expected ':' or '(' after {name!r}, found {following[1]!r}")

    def simple(self, name: str, position: int) -> None:
        """The rest of a simple attribute, name : value ;"""
        parts = []
        while True:
            part = self.take()
            if part is None:
                raise self.fail(position, f"attribute {name!r} ends the file")
            if part[0] == ";":
                break
            if part[0] not in ("s", "w"):
                raise self.fail(part[2], f"attribute {name!r}: expected ';', found {part[1]!r}")
            parts.append(part[1])
        if not parts:
            raise self.fail(position, f"attribute {name!r} has no value")
        if not self.stack:
            raise self.fail(position, f"attribute {name!r} outside any group")
        self.stack[-1].attributes[name] = " ".join(parts)

    def bracketed(self, name: str, position: int) -> None:
        """The rest of a complex attribute, name ( values ) ;, or the opening of a group."""
        values = self.arguments(name, position)
        after  = self.take()
        if after is not None and after[0] == "{":
            group = Group(name, values, self.source, self.lines.at(position))
            if self.stack:
                self.stack[-1].groups.append(group)
            elif self.top is None:
                self.top = group
            self.stack.append(group)
            return
        if not self.stack:
            raise self.fail(position, f"{name!r} outside any group")
        self.stack[-1].complex.append((name, values, self.lines.at(position)))
        # at the end of the text the next take() finds nothing and parse() ends
        if after is None or after[0] == ";":
            return
        if after[0] == "}":
            self.stack.pop()
            return
        raise self.fail(after[2], f"{name!r}: expected ';' or '{{' after ')', found {after[1]!r}")

    def arguments(self, name: str, position: int) -> list[str]:
        """Comma-separated values up to ')', words between two commas joined by a blank."""
        values: list[str] = []
        expect_value = True
        while True:
            part = self.take()
            if part is None:
                raise self.fail(position, f"{name!r}: '(' never closes")
            if part[0] == ")":
                return values
            if part[0] == ",":
                if expect_value:
                    values.append("")
                expect_value = True
                continue
            if part[0] not in ("s", "w"):
                raise self.fail(part[2], f"{name!r}: unexpected {part[1]!r} inside ( )")
            if expect_value:
                values.append(part[1])
                expect_value = False
            else:
                values[-1] += " " + part[1]


def parse_text(text: str, source: str = "<text>") -> Group:
    """The top group (normally library) of a Liberty text."""
    return _Parser(text, source).parse()


def read(path: str | Path) -> Group:
    """The library group of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="strict")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read: {error}") from None
    library = parse_text(text, str(path))
    if library.kind != "library":
        raise LibertyError(f"{library.where()}: the top group is {library.kind}, not library")
    return library


# ------------------------------------------------------------------------------
#  Cells and pins
# ------------------------------------------------------------------------------
def cells(library: Group) -> dict[str, Group]:
    return {group.name: group for group in library.children("cell")}


def cell(library: Group, name: str) -> Group:
    for group in library.children("cell"):
        if group.name == name:
            return group
    raise LibertyError(f"{library.source}: library {library.name!r} has no cell {name!r}")


def pins(cell_group: Group) -> dict[str, Group]:
    """Signal pins by name, in file order, where a pin group may name several pins."""
    found = {}
    for group in cell_group.children("pin"):
        for name in group.names:
            found[name] = group
    return found


def pin(cell_group: Group, name: str) -> Group:
    found = pins(cell_group)
    if name not in found:
        raise LibertyError(f"{cell_group.where()}: cell {cell_group.name!r} has no pin {name!r}")
    return found[name]


def pg_pins(cell_group: Group) -> dict[str, str]:
    """Supply pin name to its pg_type."""
    return {group.name: group.attributes.get("pg_type", "")
            for group in cell_group.children("pg_pin")}


def capacitance(pin_group: Group) -> dict[str, float]:
    """capacitance, rise_capacitance and fall_capacitance, those present, in pF."""
    return {key: pin_group.number(key)
            for key in ("capacitance", "rise_capacitance", "fall_capacitance")
            if key in pin_group.attributes}


def area(cell_group: Group) -> float:
    value = cell_group.number("area")
    if value is None:
        raise LibertyError(f"{cell_group.where()}: cell {cell_group.name!r} has no area")
    return value


def leakage(cell_group: Group) -> tuple[float | None, list[tuple[str, float]]]:
    """cell_leakage_power and each leakage_power state as (when, value)."""
    states = []
    for group in cell_group.children("leakage_power"):
        value = group.number("value")
        if value is None:
            raise LibertyError(f"{group.where()}: leakage_power has no value")
        states.append((group.attributes.get("when", ""), value))
    return cell_group.number("cell_leakage_power"), states


def unit(library: Group, name: str) -> tuple[float, str]:
    """A unit attribute such as time_unit "1ns" as (1.0, "ns")."""
    text = library.attributes.get(name)
    if text is None:
        raise LibertyError(f"{library.where()}: library has no {name}")
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", text)
    if not match:
        raise LibertyError(f"{library.where()}: {name} {text!r} is not a number and a unit")
    return float(match.group(1)), match.group(2)


# ------------------------------------------------------------------------------
#  Tables and arcs
# ------------------------------------------------------------------------------
def _numbers(text: str, where: str, what: str) -> list[float]:
    try:
        return [float(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise LibertyError(f"{where}: {what} holds {text!r}, which is not a list of numbers") from None


def templates(library: Group) -> dict[str, Group]:
    found = {}
    for kind in ("lu_table_template", "power_lut_template", "output_current_template"):
        for group in library.children(kind):
            found[group.name] = group
    return found


def table(group: Group, library: Group | None = None) -> Table:
    """A lookup table group as numpy arrays, with indices missing here from its template."""
    where    = group.where()
    template = group.name
    known    = templates(library) if library is not None else {}

    def index(name: str) -> np.ndarray | None:
        entries = group.complex_values(name)
        if not entries and template in known:
            entries = known[template].complex_values(name)
        if not entries:
            return None
        values, line = entries[0]
        return np.array(_numbers(",".join(values), f"{group.source}:{line}", name))

    index_1 = index("index_1")
    index_2 = index("index_2")
    entries = group.complex_values("values")
    if not entries:
        raise LibertyError(f"{where}: {group.kind} has no values")
    rows, line = entries[0]
    rows = [_numbers(row, f"{group.source}:{line}", "values") for row in rows]
    if template == "scalar" or index_1 is None:
        if sum(len(row) for row in rows) != 1:
            raise LibertyError(f"{where}: {group.kind} has no index_1 but "
                               f"{sum(len(row) for row in rows)} values")
        return Table(group.kind, template, np.array([]), None, np.array(rows[0]), where)
    if index_2 is None:
        flat = [value for row in rows for value in row]
        if len(flat) != len(index_1):
            raise LibertyError(f"{where}: {group.kind} has {len(flat)} values "
                               f"for {len(index_1)} index_1 entries")
        return Table(group.kind, template, index_1, None, np.array(flat), where)
    index_3 = index("index_3")
    if index_3 is not None:
        # a row of index_3 values for each (index_1, index_2) pair
        if len(rows) != len(index_1) * len(index_2) or any(len(row) != len(index_3)
                                                          for row in rows):
            shape = "/".join(str(len(row)) for row in rows)
            raise LibertyError(f"{where}: {group.kind} has {len(rows)} rows of {shape} values "
                               f"for an index of {len(index_1)} x {len(index_2)} x {len(index_3)}")
        values = np.array(rows).reshape(len(index_1), len(index_2), len(index_3))
        return Table(group.kind, template, index_1, index_2, values, where, index_3)
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        shape = "/".join(str(len(row)) for row in rows)
        raise LibertyError(f"{where}: {group.kind} has {len(rows)} rows of {shape} values "
                           f"for an index of {len(index_1)} x {len(index_2)}")
    return Table(group.kind, template, index_1, index_2, np.array(rows), where)


def _tables(group: Group, kinds: tuple[str, ...], library: Group | None) -> dict[str, Table]:
    return {child.kind: table(child, library) for child in group.groups if child.kind in kinds}


def arcs(pin_group: Group, library: Group | None = None) -> list[Arc]:
    """Every timing group of a pin, in file order."""
    return [Arc(related_pin=group.attributes.get("related_pin", ""),
                sense=group.attributes.get("timing_sense", ""),
                type=group.attributes.get("timing_type", "combinational"),
                when=group.attributes.get("when", ""),
                tables=_tables(group, TIMING_TABLES, library),
                where=group.where())
            for group in pin_group.children("timing")]


def power_arcs(pin_group: Group, library: Group | None = None) -> list[PowerArc]:
    """Every internal_power group of a pin, in file order."""
    return [PowerArc(related_pin=group.attributes.get("related_pin", ""),
                     when=group.attributes.get("when", ""),
                     tables=_tables(group, POWER_TABLES, library),
                     where=group.where())
            for group in pin_group.children("internal_power")]


def operating_point(library: Group) -> tuple[float, float]:
    """(voltage, temperature) of the library, from nom_voltage and nom_temperature or
    else the default operating conditions."""
    voltage     = library.number("nom_voltage")
    temperature = library.number("nom_temperature")
    if voltage is None or temperature is None:
        default = library.attributes.get("default_operating_conditions")
        for group in library.children("operating_conditions"):
            if default is None or group.name == default:
                voltage     = group.number("voltage") if voltage is None else voltage
                temperature = group.number("temperature") if temperature is None else temperature
                break
    if voltage is None or temperature is None:
        raise LibertyError(f"{library.where()}: library states no voltage or temperature")
    return voltage, temperature
