# ==============================================================================
#  circuits.py  ·  Hdl21 schematics and CDL from cell.toml
# ==============================================================================
# Keep only w and l on each transistor line: sky130-hdl21 writes every MOS
# parameter as a quoted expression, while the kit's netlists carry w and l alone
# and the sign-off's LVS multiplies by m only. nf, mult and m are checked to be
# 1 before they are dropped.
#
# Write the CDL here from the parsed Hdl21 netlist: vlsirtools 7.0.0 has no CDL
# netlister (its CdlNetlister raises NotImplementedError).

from __future__ import annotations

import argparse
import io
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
GENERATOR  = "usdyn/circuits.py"
KIT_PREFIX = "sky130_fd_pr__"    # kit subcircuit of each template device kind

# Write per-finger sizes to 1 pm: a finger width such as 1.0 / 3 would
# otherwise carry 28 digits.
SIZE_QUANTUM = Decimal("0.000001")

NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class CellError(Exception):
    """Bad input: the message names the file and the key."""


@dataclass(frozen=True)
class Limits:
    kinds: tuple[str, ...]
    min_w: Decimal
    min_l: Decimal
    ground: str
    power: str


@dataclass(frozen=True)
class Transistor:
    instance: str                     # DEVICE_FINGER
    kind: str                         # template kind, e.g. nfet_01v8
    nets: tuple[str, str, str, str]   # drain gate source body
    w: Decimal                        # um, one finger
    l: Decimal                        # um


@dataclass(frozen=True)
class Cell:
    name: str
    source: str                       # cell.toml, relative to the root
    function: str
    style: str
    ports: tuple[str, ...]
    split_nets: tuple[str, ...]
    transistors: tuple[Transistor, ...]


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------
def _relative(path: Path, root: Path) -> str:
    try:
        return path.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def _load_toml(path: Path, shown: str) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CellError(f"{shown}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{shown}: not valid TOML: {error}") from None
    except OSError as error:
        raise CellError(f"{shown}: cannot read: {error.strerror}") from None


def _number(value, shown: str, key: str) -> Decimal:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CellError(f"{shown}: {key} must be a number, not {value!r}")
    if isinstance(value, float):
        return Decimal(repr(value))
    return Decimal(value)


def _table(data: dict, key: str, shown: str) -> dict:
    if key not in data:
        raise CellError(f"{shown}: missing table [{key}]")
    if not isinstance(data[key], dict):
        raise CellError(f"{shown}: [{key}] must be a table")
    return data[key]


def _string(table: dict, key: str, shown: str, where: str) -> str:
    if key not in table:
        raise CellError(f"{shown}: missing key {where}.{key}")
    value = table[key]
    if not isinstance(value, str) or not value:
        raise CellError(f"{shown}: {where}.{key} must be a non-empty string, not {value!r}")
    return value


def _names(table: dict, key: str, shown: str, where: str, required: bool) -> tuple[str, ...]:
    if key not in table:
        if required:
            raise CellError(f"{shown}: missing key {where}.{key}")
        return ()
    value = table[key]
    if not isinstance(value, list):
        raise CellError(f"{shown}: {where}.{key} must be a list of net names")
    for item in value:
        if not isinstance(item, str) or not NET_NAME.match(item):
            raise CellError(f"{shown}: {where}.{key} holds {item!r}, which is not a net name")
    if len(set(value)) != len(value):
        repeated = sorted({name for name in value if value.count(name) > 1})
        raise CellError(f"{shown}: {where}.{key} names {', '.join(repeated)} more than once")
    return tuple(value)


def load_limits(root: Path) -> Limits:
    path = root / "tech" / "template.toml"
    shown = _relative(path, root)
    data = _load_toml(path, shown)
    devices = _table(data, "devices", shown)
    rails = _table(data, "rails", shown)
    kinds = _names(devices, "kinds", shown, "[devices]", required=True)
    for key in ("min_w_um", "min_l_um"):
        if key not in devices:
            raise CellError(f"{shown}: missing key [devices].{key}")
    return Limits(
        kinds=kinds,
        min_w=_number(devices["min_w_um"], shown, "[devices].min_w_um"),
        min_l=_number(devices["min_l_um"], shown, "[devices].min_l_um"),
        ground=_string(rails, "ground", shown, "[rails]"),
        power=_string(rails, "power", shown, "[rails]"),
    )


def _size(value: Decimal) -> Decimal:
    """Quantise to SIZE_QUANTUM and drop trailing zeros, without an exponent."""
    text = format(value.quantize(SIZE_QUANTUM), "f").rstrip("0").rstrip(".")
    return Decimal(text)


def load_cell(name: str, root: Path, limits: Limits) -> Cell:
    path = root / "cells" / name / "cell.toml"
    shown = _relative(path, root)
    if not NET_NAME.match(name):
        raise CellError(f"{shown}: {name!r} is not a cell name")
    data = _load_toml(path, shown)

    # [cell]
    cell = _table(data, "cell", shown)
    given_name = _string(cell, "name", shown, "[cell]")
    if given_name != name:
        raise CellError(f"{shown}: [cell].name is {given_name!r}, but the folder is {name!r}")
    ports = _names(cell, "ports", shown, "[cell]", required=True)
    if not ports:
        raise CellError(f"{shown}: [cell].ports is empty")
    split = _names(cell, "split_nets", shown, "[cell]", required=False)
    for net in split:
        if net in ports:
            raise CellError(f"{shown}: [cell].split_nets names the port {net}; only inner nets split")
    function = cell.get("function", "")
    style = cell.get("style", "")

    # [[device]]
    devices = data.get("device", [])
    if not isinstance(devices, list) or not all(isinstance(device, dict) for device in devices):
        raise CellError(f"{shown}: device must be an array of tables, [[device]]")

    transistors: list[Transistor] = []
    device_names: set[str] = set()
    split_fingers: dict[str, tuple[int, str]] = {}  # split net -> (fingers, first device)
    for number, device in enumerate(devices, 1):
        label = f"[[device]] #{number}"
        device_name = _string(device, "name", shown, label)
        if not NET_NAME.match(device_name):
            raise CellError(f"{shown}: {label}.name {device_name!r} is not a valid name")
        label = f"[[device]] {device_name!r}"
        if device_name in device_names:
            raise CellError(f"{shown}: {label}: name used twice")
        device_names.add(device_name)
        kind = _string(device, "kind", shown, label)
        if kind not in limits.kinds:
            raise CellError(
                f"{shown}: {label}.kind {kind!r} is not a known device kind"
                f" ({', '.join(limits.kinds)})"
            )
        if "pins" not in device:
            raise CellError(f"{shown}: missing key {label}.pins")
        raw_pins = device["pins"]
        if not isinstance(raw_pins, list) or len(raw_pins) != 4:
            raise CellError(
                f"{shown}: {label}.pins must list 4 nets (drain gate source body), not {raw_pins!r}"
            )
        for net in raw_pins:
            if not isinstance(net, str) or not NET_NAME.match(net):
                raise CellError(f"{shown}: {label}.pins holds {net!r}, which is not a net name")
        for key in ("w_um", "l_um", "fingers"):
            if key not in device:
                raise CellError(f"{shown}: missing key {label}.{key}")
        fingers = device["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise CellError(f"{shown}: {label}.fingers must be a positive integer, not {fingers!r}")
        w_total = _number(device["w_um"], shown, f"{label}.w_um")
        l = _number(device["l_um"], shown, f"{label}.l_um")
        w = w_total / fingers
        if w < limits.min_w:
            per_finger = f" ({w_total} / {fingers} fingers = {w} per finger)" if fingers > 1 else ""
            raise CellError(
                f"{shown}: {label}.w_um = {w_total}{per_finger} is below the minimum width"
                f" {limits.min_w} um (tech/template.toml [devices].min_w_um)"
            )
        if l < limits.min_l:
            raise CellError(
                f"{shown}: {label}.l_um = {l} is below the minimum length"
                f" {limits.min_l} um (tech/template.toml [devices].min_l_um)"
            )
        for net in raw_pins:
            if net in split:
                first = split_fingers.setdefault(net, (fingers, device_name))
                if first[0] != fingers:
                    raise CellError(
                        f"{shown}: split net {net} joins {label} ({fingers} fingers) and"
                        f" [[device]] {first[1]!r} ({first[0]} fingers); a split net needs"
                        " one finger count"
                    )
        for finger in range(fingers):
            nets = tuple(f"{net}_{finger}" if net in split else net for net in raw_pins)
            transistors.append(
                Transistor(f"{device_name}_{finger}", kind, nets, _size(w), _size(l))
            )

    for net in split:
        if net not in split_fingers:
            raise CellError(f"{shown}: [cell].split_nets names {net}, which no device uses")

    # Name collisions
    plain = {net for transistor in transistors for net in transistor.nets}
    raw_nets = {net for device in devices for net in device["pins"]} | set(ports)
    for net, (fingers, _) in split_fingers.items():
        for finger in range(fingers):
            if f"{net}_{finger}" in raw_nets:
                raise CellError(
                    f"{shown}: split net {net} makes {net}_{finger}, which is also a net of its own"
                )
    for transistor in transistors:
        if transistor.instance in plain or transistor.instance in ports:
            raise CellError(f"{shown}: instance name {transistor.instance} is also a net name")
    # Refuse names that differ only in case: SPICE, Magic and netgen fold case.
    seen: dict[str, str] = {}
    instances = (transistor.instance for transistor in transistors)
    for candidate in (*ports, *sorted(plain - set(ports)), *instances):
        other = seen.setdefault(candidate.lower(), candidate)
        if other != candidate:
            raise CellError(f"{shown}: names {other} and {candidate} differ only in case")

    return Cell(
        name=name,
        source=shown,
        function=str(function),
        style=str(style),
        ports=ports,
        split_nets=split,
        transistors=tuple(transistors),
    )


# ------------------------------------------------------------------------------
#  Hdl21
# ------------------------------------------------------------------------------
def pin_directions(cell: Cell, limits: Limits) -> dict[str, str]:
    """I or O for each port, as the kit's *.PININFO lines have them."""
    bodies = {transistor.nets[3] for transistor in cell.transistors}
    channel = {net for transistor in cell.transistors for net in (transistor.nets[0], transistor.nets[2])}
    directions = {}
    for port in cell.ports:
        supply = port in (limits.ground, limits.power) or port in bodies
        directions[port] = "O" if (port in channel and not supply) else "I"
    return directions


def build_module(cell: Cell, limits: Limits):
    import hdl21 as h
    from sky130_hdl21.pdk_data import MosParams
    from sky130_hdl21.primitives import primitives

    devices = {
        "nfet_01v8":     primitives.NMOS_1p8V_STD,
        "pfet_01v8":     primitives.PMOS_1p8V_STD,
        "pfet_01v8_hvt": primitives.PMOS_1p8V_HIGH,
    }
    module = h.Module(name=cell.name)
    nets = {}
    direction = pin_directions(cell, limits)
    for port in cell.ports:
        signal = h.Output(name=port) if direction[port] == "O" else h.Input(name=port)
        nets[port] = module.add(signal)
    for transistor in cell.transistors:
        if transistor.kind not in devices:
            raise CellError(
                f"{cell.source}: device kind {transistor.kind!r} has no sky130-hdl21 device in"
                f" {GENERATOR} (it knows {', '.join(devices)})"
            )
        for net in transistor.nets:
            if net not in nets:
                nets[net] = module.add(h.Signal(name=net))
        drain, gate, source, body = (nets[net] for net in transistor.nets)
        device = devices[transistor.kind](MosParams(w=transistor.w, l=transistor.l))
        module.add(device(d=drain, g=gate, s=source, b=body), name=transistor.instance)
    return module


def hdl21_spice(cell: Cell, limits: Limits) -> str:
    """vlsirtools' SPICE netlist of the Hdl21 module, unchanged."""
    import hdl21 as h

    buffer = io.StringIO()
    h.netlist(build_module(cell, limits), dest=buffer, fmt="spice")
    return buffer.getvalue()


PARAMETER = re.compile(r"(\w+)=(?:'([^']*)'|(\S+))")


@dataclass(frozen=True)
class Line:
    name: str
    nets: tuple[str, ...]
    model: str
    parameters: dict


def parse_spice(text: str, cell: Cell) -> tuple[tuple[str, ...], list[Line]]:
    """Subcircuit ports and instance lines of a vlsirtools SPICE netlist."""
    # Join continuation lines
    logical: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise RuntimeError("Hdl21 netlist starts with a continuation line")
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    subcircuits = [index for index, line in enumerate(logical) if line.lower().startswith(".subckt")]
    if len(subcircuits) != 1 or not logical[-1].lower().startswith(".ends"):
        raise RuntimeError(f"Hdl21 netlist of {cell.name} is not one subcircuit:\n{text}")
    head = logical[subcircuits[0]].split()
    if head[1] != cell.name:
        raise RuntimeError(f"Hdl21 named the subcircuit {head[1]}, not {cell.name}")

    # Instances
    lines = []
    for line in logical[subcircuits[0] + 1 : -1]:
        match = re.search(r"\s\w+=", line)
        words = (line[: match.start()] if match else line).split()
        parameters = {}
        if match:
            for key, quoted, unquoted in PARAMETER.findall(line[match.start() :]):
                parameters[key] = quoted if quoted or not unquoted else unquoted
        lines.append(Line(words[0], tuple(words[1:-1]), words[-1], parameters))
    return tuple(head[2:]), lines


def netlist_lines(cell: Cell, limits: Limits) -> list[Line]:
    """Hdl21's instance lines, cut to w and l, after checking they are the cell's."""
    ports, lines = parse_spice(hdl21_spice(cell, limits), cell)
    if ports != cell.ports:
        raise RuntimeError(f"Hdl21 port order {ports} differs from cell.toml {cell.ports}")
    if len(lines) != len(cell.transistors):
        raise RuntimeError(f"Hdl21 wrote {len(lines)} instances for {len(cell.transistors)}")
    kept = []
    for line, transistor in zip(lines, cell.transistors):
        for key in ("nf", "mult", "m"):
            if line.parameters.get(key, "1") != "1":
                raise RuntimeError(f"{line.name}: Hdl21 wrote {key}={line.parameters[key]}, not 1")
        expected = (f"x{transistor.instance}", transistor.nets, KIT_PREFIX + transistor.kind)
        if (line.name.lower(), line.nets, line.model) != expected or Decimal(
            line.parameters["w"]
        ) != transistor.w or Decimal(line.parameters["l"]) != transistor.l:
            raise RuntimeError(
                f"Hdl21 wrote {line}, expected {expected} w={transistor.w} l={transistor.l}"
            )
        kept.append(Line(line.name, line.nets, line.model, {"w": line.parameters["w"], "l": line.parameters["l"]}))
    return kept


# ------------------------------------------------------------------------------
#  Writing
# ------------------------------------------------------------------------------
def _header(cell: Cell, comment: str) -> list[str]:
    lines = [f"{comment} Generated by {GENERATOR} from {cell.source}; do not edit."]
    what = ", ".join(part for part in (cell.function, cell.style) if part)
    if what:
        lines.append(f"{comment} {cell.name}: {what}")
    if cell.transistors:
        lines.append(
            f"{comment} Netlisted by Hdl21 with sky130-hdl21 devices: one transistor a finger,"
            " pins d g s b, w and l in um."
        )
    if cell.split_nets:
        lines.append(
            f"{comment} Split nets, one copy a finger (NET_0, NET_1, ...): "
            + " ".join(cell.split_nets)
        )
    return lines


def spice_text(cell: Cell, instances: list[Line]) -> str:
    lines = _header(cell, "*")
    if not cell.transistors:
        lines.append("* No devices.")
    lines.append("")
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for line in instances:
        lines.append(
            f"{line.name} {' '.join(line.nets)} {line.model} w={line.parameters['w']} l={line.parameters['l']}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def cdl_text(cell: Cell, instances: list[Line], limits: Limits) -> str:
    direction = pin_directions(cell, limits)
    lines = _header(cell, "*")
    lines.append("")
    lines.append(f".SUBCKT {cell.name} {' '.join(cell.ports)}")
    lines.append("*.PININFO " + " ".join(f"{port}:{direction[port]}" for port in cell.ports))
    if not cell.transistors:
        lines.append("* Notes: cell contains no devices")
    for line, transistor in zip(instances, cell.transistors):
        model = line.model[len(KIT_PREFIX) :]
        lines.append(
            f"M{transistor.instance} {' '.join(line.nets)} {model} m=1"
            f" w={line.parameters['w']} l={line.parameters['l']} mult=1"
        )
    lines.append(f".ENDS {cell.name}")
    return "\n".join(lines) + "\n"


def render(name: str, root: Path, limits: Limits, into: Path | None = None) -> dict[Path, str]:
    """The files of one cell, path -> text, without writing anything."""
    cell = load_cell(name, root, limits)
    try:
        instances = netlist_lines(cell, limits) if cell.transistors else []
    except CellError:
        raise
    except Exception as error:  # Hdl21, or a netlist this file cannot read back
        raise CellError(f"{cell.source}: netlisting failed: {type(error).__name__}: {error}") from error
    folder = (into or root) / "cells" / name
    return {
        folder / f"{name}.spice": spice_text(cell, instances),
        folder / f"{name}.cdl":   cdl_text(cell, instances, limits),
    }


def write_all(files: dict[Path, str]) -> None:
    """Write each file to a temporary file beside it, then rename them all."""
    temporaries: list[tuple[str, Path]] = []
    umask = os.umask(0)
    os.umask(umask)
    try:
        for path, text in files.items():
            fd, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
            temporaries.append((temporary, path))
            with os.fdopen(fd, "w", encoding="utf-8", newline="\n") as handle:
                handle.write(text)
            os.chmod(temporary, 0o666 & ~umask)  # mkstemp makes 0600
        for temporary, path in temporaries:
            os.replace(temporary, path)
    finally:
        for temporary, _ in temporaries:
            if os.path.exists(temporary):
                os.unlink(temporary)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m usdyn.circuits",
        description="Write cells/CELL/CELL.spice and CELL.cdl from cells/CELL/cell.toml.",
    )
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--root", type=Path, default=ROOT, help="repository root (default: %(default)s)")
    parser.add_argument("--into", type=Path, default=None,
                        help="folder under which cells/CELL/ is written (default: the root)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; exit 1 if a committed file differs from its rebuild")
    args = parser.parse_args(argv)
    root = args.root
    try:
        limits = load_limits(root)
        files: dict[Path, str] = {}
        for name in args.cells:
            files.update(render(name, root, limits, args.into))
    except CellError as error:
        print(f"usdyn.circuits: error: {error}", file=sys.stderr)
        return 1
    if args.check:
        stale = [path for path, text in files.items() if not path.exists() or path.read_text() != text]
        for path in stale:
            print(f"usdyn.circuits: {_relative(path, root)} differs from its rebuild", file=sys.stderr)
        return 1 if stale else 0
    for path in files:
        path.parent.mkdir(parents=True, exist_ok=True)
    write_all(files)
    for path in files:
        print(f"wrote {_relative(path, root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
