# ==============================================================================
#  sources.py  ·  the project's sources read once into typed objects
# ==============================================================================

from __future__ import annotations

import math
import os
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path
from types import MappingProxyType
from typing import Any, Mapping

ROOT     = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
LIMITS   = ROOT / "signoff" / "usdyn.limits.toml"
CONFIG   = ROOT / "signoff" / "usdyn.toml"
MODELS   = "sky130A/libs.tech/combined/sky130.lib.spice"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")              # the kit's supply ports, in its order


class SourceError(Exception):
    """A source file that is missing, garbled or short of a value."""


# ------------------------------------------------------------------------------
#  TOML files
# ------------------------------------------------------------------------------
def read_toml(path: Path, what: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SourceError(f"{path}: not valid TOML ({error})") from None


def value(table: Mapping, section: str, key: str, kind: type, where: str) -> Any:
    """One typed value of a section; a number is a float, never a bool."""
    try:
        found = table[section][key]
    except (KeyError, TypeError):
        raise SourceError(f"{where}: missing [{section}] {key}") from None
    if kind is float:
        if isinstance(found, bool) or not isinstance(found, (int, float)) \
                or not math.isfinite(found):
            raise SourceError(f"{where}: [{section}] {key} is not a number")
        return float(found)
    if kind is int:
        if isinstance(found, bool) or not isinstance(found, int):
            raise SourceError(f"{where}: [{section}] {key} is not a whole number")
        return found
    if kind is str:
        if not isinstance(found, str) or not found:
            raise SourceError(f"{where}: [{section}] {key} is not a name")
        return found
    if not isinstance(found, (list, tuple)) or not all(isinstance(item, str) for item in found):
        raise SourceError(f"{where}: [{section}] {key} is not a list of names")
    return tuple(found)


def section(cls: type, table: Mapping, name: str, where: str):
    """A frozen dataclass of one TOML section; field metadata 'key' renames a field."""
    return cls(**{item.name: value(table, name, item.metadata.get("key", item.name),
                                   item.type if isinstance(item.type, type) else
                                   {"float": float, "int": int, "str": str}.get(item.type, tuple),
                                   where)
                  for item in fields(cls)})


# ------------------------------------------------------------------------------
#  Row template
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Site:
    name:       str
    width_um:   float
    height_um:  float
    site_class: str = field(metadata={"key": "class"})
    symmetry:   str


@dataclass(frozen=True)
class Tracks:
    count:       int
    x_offset_um: float
    x_pitch_um:  float
    y_offset_um: float
    y_pitch_um:  float


@dataclass(frozen=True)
class Rails:
    met1_width_um: float
    li1_width_um:  float
    ground:        str
    power:         str


@dataclass(frozen=True)
class Wells:
    nwell_y_um:       float
    n_diff_bottom_um: float
    p_diff_top_um:    float


@dataclass(frozen=True)
class TapImplants:
    rail_strip_um: float
    well_gap_um:   float


@dataclass(frozen=True)
class Taps:
    latchup_distance_um: float
    tap_pitch_um:        float


@dataclass(frozen=True)
class Devices:
    kinds:    tuple
    min_w_um: float
    min_l_um: float
    grid_um:  float


@dataclass(frozen=True)
class Grid:
    stripe_layer:     str
    stripe_width_um:  float
    stripe_pitch_um:  float
    stripe_offset_um: float


@dataclass(frozen=True)
class Routing:
    bottom_layer:       str
    top_layer:          str
    clock_bottom_layer: str
    pin_layer_across:   str
    pin_layer_along:    str
    signal_rc_layer:    str
    clock_rc_layer:     str


@dataclass(frozen=True)
class Template:
    site:         Site
    tracks:       Tracks
    rails:        Rails
    wells:        Wells
    tap_implants: TapImplants
    taps:         Taps
    devices:      Devices
    grid:         Grid
    routing:      Routing
    source:       str


SECTIONS = {"site": Site, "tracks": Tracks, "rails": Rails, "wells": Wells,
            "tap_implants": TapImplants, "taps": Taps, "devices": Devices, "grid": Grid,
            "routing": Routing}


def template_of(table: Mapping, where: str = "template") -> Template:
    return Template(**{name: section(cls, table, name, where) for name, cls in SECTIONS.items()},
                    source=where)


def load_template(path: Path = TEMPLATE) -> Template:
    return template_of(read_toml(path, "template"), "template")


# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name:    str
    kind:    str
    pins:    tuple
    w_um:    float
    l_um:    float
    fingers: int


@dataclass(frozen=True)
class Cell:
    name:      str
    function:  str
    ports:     tuple
    precharge: str | None
    devices:   tuple
    table:     Mapping = field(repr=False)     # the whole file, read-only
    source:    str     = ""

    @property
    def header(self) -> Mapping:
        return self.table["cell"]

    def get(self, key: str, default: Any = None) -> Any:
        """A [cell] key that not every cell carries."""
        return self.header.get(key, default)


def frozen(data: Any) -> Any:
    if isinstance(data, dict):
        return MappingProxyType({key: frozen(item) for key, item in data.items()})
    if isinstance(data, list):
        return tuple(frozen(item) for item in data)
    return data


def cell_of(table: Mapping, where: str) -> Cell:
    name = value(table, "cell", "name", str, where)
    devices = []
    for index, entry in enumerate(table.get("device", [])):
        label = f"{where} [[device]] {index + 1}"
        holder = {"device": {"fingers": 1, **entry}}
        fingers = value(holder, "device", "fingers", int, label)
        if fingers < 1:
            raise SourceError(f"{label}: fingers is {fingers}, not 1 or more")
        devices.append(Device(value(holder, "device", "name", str, label),
                              value(holder, "device", "kind", str, label),
                              value(holder, "device", "pins", tuple, label),
                              value(holder, "device", "w_um", float, label),
                              value(holder, "device", "l_um", float, label), fingers))
    ports = value(table, "cell", "ports", tuple, where)
    if not ports:
        raise SourceError(f"{where}: [cell] ports is empty")
    precharge = table["cell"].get("precharge")
    if precharge is not None and not isinstance(precharge, str):
        raise SourceError(f"{where}: [cell] precharge is not an expression")
    return Cell(name, value(table, "cell", "function", str, where), ports, precharge,
                tuple(devices), frozen(table), where)


def load_cell(name: str, root: Path = ROOT) -> Cell:
    where = f"cells/{name}/cell.toml"
    found = cell_of(read_toml(root / where, "cell description"), where)
    if found.name != name:
        raise SourceError(f"{where}: [cell] name is {found.name}, not {name}")
    return found


# ------------------------------------------------------------------------------
#  Corners and the sign-off configuration
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


def load_corners(path: Path = LIMITS) -> list[Corner]:
    table = read_toml(path, "specification")
    found = []
    for index, entry in enumerate(table.get("corner", [])):
        holder, label = {"corner": entry}, f"{path.name} [[corner]] {index + 1}"
        found.append(Corner(value(holder, "corner", "name", str, label),
                            value(holder, "corner", "process", str, label),
                            value(holder, "corner", "vdd", float, label),
                            value(holder, "corner", "temp", float, label)))
    if not found:
        raise SourceError(f"{path}: no [[corner]]")
    return found


@dataclass(frozen=True)
class Config:
    cells:           tuple
    spice_options:   str
    liberty_corners: tuple = ()


def load_config(path: Path = CONFIG) -> Config:
    table = read_toml(path, "sign-off configuration")
    options = table.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise SourceError(f"{path}: [spice] options is not a line of options")
    libraries = []
    for index, entry in enumerate(table.get("corner", [])):
        holder, label = {"corner": entry}, f"{path.name} [[corner]] {index + 1}"
        libraries.append(value(holder, "corner", "name", str, label))
    return Config(value(table, "library", "cells", tuple, str(path)), options, tuple(libraries))


def load_liberty_corners(limits: Path = LIMITS, config: Path = CONFIG) -> list[Corner]:
    """The corners that the sign-off configuration gives a Liberty, in its order.

    The specification's other corners hold bench rows only, so no Liberty is
    written for them.
    """
    every = {corner.name: corner for corner in load_corners(limits)}
    names = load_config(config).liberty_corners
    if not names:
        raise SourceError(f"{config}: no [[corner]] with a Liberty")
    unknown = [name for name in names if name not in every]
    if unknown:
        raise SourceError(f"{config}: corner {', '.join(unknown)} is not in {Path(limits).name}")
    return [every[name] for name in names]


# ------------------------------------------------------------------------------
#  Kit
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def models(self) -> Path:
        """The combined model library, which loads several times faster than ngspice's."""
        return self.root / MODELS

    def relative(self, path: Path) -> str:
        return "PDK_ROOT/" + str(Path(path).relative_to(self.root))

    def file(self, relative: str) -> Path:
        path = self.root / relative
        if not path.is_file():
            raise SourceError(f"{path}: not in the kit (is PDK_ROOT right?)")
        return path


def load_kit() -> Kit:
    kit = Kit(Path(os.environ.get("PDK_ROOT") or "/opt/pdk"))
    if not kit.models.is_file():
        raise SourceError(f"no sky130A models under {kit.root} (set PDK_ROOT)")
    return kit
