# ==============================================================================
#  netlists.py  ·  Hdl21 schematics and CDL from cell.toml
# ==============================================================================

from __future__ import annotations

import argparse
import io
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from usdyn import sources
from usdyn.sources import ROOT, Cell, Device, SourceError, Template

GENERATOR  = "usdyn/netlists.py"
KIT_PREFIX = "sky130_fd_pr__"    # kit subcircuit of each template device kind

# Write per-finger sizes to 1 pm: a finger width such as 1.0 / 3 would
# otherwise carry 28 digits.
SIZE_QUANTUM = Decimal("0.000001")

NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class CellError(Exception):
    """Bad input: the message names the file and the key."""


@dataclass(frozen=True)
class Transistor:
    instance: str                     # DEVICE_FINGER
    kind: str                         # template kind, e.g. nfet_01v8
    nets: tuple[str, str, str, str]   # drain gate source body
    w: Decimal                        # um, one finger
    l: Decimal                        # um


@dataclass(frozen=True)
class Schematic:
    cell:        Cell
    split_nets:  tuple[str, ...]
    transistors: tuple[Transistor, ...]       # one a finger


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------
def _relative(path: Path, root: Path) -> str:
    try:
        return path.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def _decimal(value: float) -> Decimal:
    """The number as written in the TOML file, not its binary float."""
    return Decimal(repr(value))


def _names(value, shown: str, where: str) -> tuple[str, ...]:
    if not isinstance(value, (list, tuple)):
        raise CellError(f"{shown}: {where} must be a list of net names")
    for item in value:
        if not isinstance(item, str) or not NET_NAME.match(item):
            raise CellError(f"{shown}: {where} holds {item!r}, which is not a net name")
    if len(set(value)) != len(value):
        repeated = sorted({name for name in value if value.count(name) > 1})
        raise CellError(f"{shown}: {where} names {', '.join(repeated)} more than once")
    return tuple(value)


def _size(value: Decimal) -> Decimal:
    """Quantise to SIZE_QUANTUM and drop trailing zeros, without an exponent."""
    text = format(value.quantize(SIZE_QUANTUM), "f").rstrip("0").rstrip(".")
    return Decimal(text)


def check_device(device: Device, label: str, template: Template,
                 shown: str) -> tuple[Decimal, Decimal]:
    """Kind, pins and sizes of one [[device]]; its finger width and length."""
    kinds = template.devices.kinds
    if device.kind not in kinds:
        raise CellError(
            f"{shown}: {label}.kind {device.kind!r} is not a known device kind ({', '.join(kinds)})"
        )
    if len(device.pins) != 4:
        raise CellError(
            f"{shown}: {label}.pins must list 4 nets (drain gate source body), not {list(device.pins)!r}"
        )
    for net in device.pins:
        if not NET_NAME.match(net):
            raise CellError(f"{shown}: {label}.pins holds {net!r}, which is not a net name")
    fingers = device.fingers
    w_total, l = _decimal(device.w_um), _decimal(device.l_um)
    min_w, min_l = _decimal(template.devices.min_w_um), _decimal(template.devices.min_l_um)
    w = w_total / fingers
    if w < min_w:
        per_finger = f" ({w_total} / {fingers} fingers = {w} per finger)" if fingers > 1 else ""
        raise CellError(
            f"{shown}: {label}.w_um = {w_total}{per_finger} is below the minimum width"
            f" {min_w} um (tech/template.toml [devices].min_w_um)"
        )
    if l < min_l:
        raise CellError(
            f"{shown}: {label}.l_um = {l} is below the minimum length"
            f" {min_l} um (tech/template.toml [devices].min_l_um)"
        )
    return w, l


def finger_transistors(device: Device, label: str, w: Decimal, l: Decimal, split: tuple[str, ...],
                       split_fingers: dict[str, tuple[int, str]], shown: str) -> list[Transistor]:
    """One transistor a finger; each split net takes one copy a finger."""
    for net in device.pins:
        if net in split:
            first = split_fingers.setdefault(net, (device.fingers, device.name))
            if first[0] != device.fingers:
                raise CellError(
                    f"{shown}: split net {net} joins {label} ({device.fingers} fingers) and"
                    f" [[device]] {first[1]!r} ({first[0]} fingers); a split net needs"
                    " one finger count"
                )
    return [Transistor(f"{device.name}_{finger}", device.kind,
                       tuple(f"{net}_{finger}" if net in split else net for net in device.pins),
                       _size(w), _size(l))
            for finger in range(device.fingers)]


def check_names(cell: Cell, transistors: list[Transistor],
                split_fingers: dict[str, tuple[int, str]], shown: str) -> None:
    """No split copy, instance or net that collides with another name."""
    plain = {net for transistor in transistors for net in transistor.nets}
    raw_nets = {net for device in cell.devices for net in device.pins} | set(cell.ports)
    for net, (fingers, _) in split_fingers.items():
        for finger in range(fingers):
            if f"{net}_{finger}" in raw_nets:
                raise CellError(
                    f"{shown}: split net {net} makes {net}_{finger}, which is also a net of its own"
                )
    for transistor in transistors:
        if transistor.instance in plain or transistor.instance in cell.ports:
            raise CellError(f"{shown}: instance name {transistor.instance} is also a net name")
    # Refuse names that differ only in case: SPICE, Magic and netgen fold case.
    seen: dict[str, str] = {}
    instances = (transistor.instance for transistor in transistors)
    for candidate in (*cell.ports, *sorted(plain - set(cell.ports)), *instances):
        other = seen.setdefault(candidate.lower(), candidate)
        if other != candidate:
            raise CellError(f"{shown}: names {other} and {candidate} differ only in case")


def load_cell(name: str, root: Path, template: Template) -> Schematic:
    if not NET_NAME.match(name):
        raise CellError(f"cells/{name}/cell.toml: {name!r} is not a cell name")
    cell = sources.load_cell(name, root)
    shown = cell.source
    ports = _names(cell.ports, shown, "[cell].ports")
    split = _names(cell.get("split_nets", ()), shown, "[cell].split_nets")
    for net in split:
        if net in ports:
            raise CellError(f"{shown}: [cell].split_nets names the port {net}; only inner nets split")

    # Devices
    transistors: list[Transistor] = []
    device_names: set[str] = set()
    split_fingers: dict[str, tuple[int, str]] = {}  # split net -> (fingers, first device)
    for number, device in enumerate(cell.devices, 1):
        if not NET_NAME.match(device.name):
            raise CellError(f"{shown}: [[device]] #{number}.name {device.name!r} is not a valid name")
        label = f"[[device]] {device.name!r}"
        if device.name in device_names:
            raise CellError(f"{shown}: {label}: name used twice")
        device_names.add(device.name)
        w, l = check_device(device, label, template, shown)
        transistors += finger_transistors(device, label, w, l, split, split_fingers, shown)
    for net in split:
        if net not in split_fingers:
            raise CellError(f"{shown}: [cell].split_nets names {net}, which no device uses")

    check_names(cell, transistors, split_fingers, shown)
    return Schematic(cell, split, tuple(transistors))


# ------------------------------------------------------------------------------
#  Hdl21
# ------------------------------------------------------------------------------
def pin_directions(schematic: Schematic, template: Template) -> dict[str, str]:
    """I or O for each port, as the kit's *.PININFO lines have them."""
    transistors = schematic.transistors
    bodies = {transistor.nets[3] for transistor in transistors}
    channel = {net for transistor in transistors for net in (transistor.nets[0], transistor.nets[2])}
    directions = {}
    for port in schematic.cell.ports:
        supply = port in (template.rails.ground, template.rails.power) or port in bodies
        directions[port] = "O" if (port in channel and not supply) else "I"
    return directions


def build_module(schematic: Schematic, template: Template):
    import hdl21 as h
    from sky130_hdl21.pdk_data import MosParams
    from sky130_hdl21.primitives import primitives

    devices = {
        "nfet_01v8":     primitives.NMOS_1p8V_STD,
        "pfet_01v8":     primitives.PMOS_1p8V_STD,
        "pfet_01v8_hvt": primitives.PMOS_1p8V_HIGH,
    }
    cell = schematic.cell
    module = h.Module(name=cell.name)
    nets = {}
    direction = pin_directions(schematic, template)
    for port in cell.ports:
        signal = h.Output(name=port) if direction[port] == "O" else h.Input(name=port)
        nets[port] = module.add(signal)
    for transistor in schematic.transistors:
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


def hdl21_spice(schematic: Schematic, template: Template) -> str:
    """vlsirtools' SPICE netlist of the Hdl21 module, unchanged."""
    import hdl21 as h

    buffer = io.StringIO()
    h.netlist(build_module(schematic, template), dest=buffer, fmt="spice")
    return buffer.getvalue()


PARAMETER = re.compile(r"(\w+)=(?:'([^']*)'|(\S+))")


@dataclass(frozen=True)
class Line:
    name: str
    nets: tuple[str, ...]
    model: str
    parameters: dict


def parse_spice(text: str, name: str) -> tuple[tuple[str, ...], list[Line]]:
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
        raise RuntimeError(f"Hdl21 netlist of {name} is not one subcircuit:\n{text}")
    head = logical[subcircuits[0]].split()
    if head[1] != name:
        raise RuntimeError(f"Hdl21 named the subcircuit {head[1]}, not {name}")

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


def netlist_lines(schematic: Schematic, template: Template) -> list[Line]:
    """Hdl21's instance lines, cut to w and l, after checking they are the cell's."""
    cell, transistors = schematic.cell, schematic.transistors
    ports, lines = parse_spice(hdl21_spice(schematic, template), cell.name)
    if ports != cell.ports:
        raise RuntimeError(f"Hdl21 port order {ports} differs from cell.toml {cell.ports}")
    if len(lines) != len(transistors):
        raise RuntimeError(f"Hdl21 wrote {len(lines)} instances for {len(transistors)}")
    kept = []
    for line, transistor in zip(lines, transistors):
        # Keep only w and l: sky130-hdl21 writes every MOS parameter as a quoted
        # expression, while the kit's netlists carry w and l alone and the
        # sign-off's LVS multiplies by m only. Drop nf, mult and m once each is 1.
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
def _header(schematic: Schematic, comment: str) -> list[str]:
    cell = schematic.cell
    lines = [f"{comment} Generated by {GENERATOR} from {cell.source}; do not edit."]
    what = ", ".join(part for part in (cell.function, str(cell.get("style", ""))) if part)
    if what:
        lines.append(f"{comment} {cell.name}: {what}")
    if schematic.transistors:
        lines.append(
            f"{comment} Netlisted by Hdl21 with sky130-hdl21 devices: one transistor a finger,"
            " pins d g s b, w and l in um."
        )
    if schematic.split_nets:
        lines.append(
            f"{comment} Split nets, one copy a finger (NET_0, NET_1, ...): "
            + " ".join(schematic.split_nets)
        )
    return lines


def spice_text(schematic: Schematic, instances: list[Line]) -> str:
    cell = schematic.cell
    lines = _header(schematic, "*")
    if not schematic.transistors:
        lines.append("* No devices.")
    lines.append("")
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for line in instances:
        lines.append(
            f"{line.name} {' '.join(line.nets)} {line.model} w={line.parameters['w']} l={line.parameters['l']}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# Write the CDL here from the parsed Hdl21 netlist: vlsirtools 7.0.0 has no CDL
# netlister (its CdlNetlister raises NotImplementedError).
def cdl_text(schematic: Schematic, instances: list[Line], template: Template) -> str:
    cell = schematic.cell
    direction = pin_directions(schematic, template)
    lines = _header(schematic, "*")
    lines.append("")
    lines.append(f".SUBCKT {cell.name} {' '.join(cell.ports)}")
    lines.append("*.PININFO " + " ".join(f"{port}:{direction[port]}" for port in cell.ports))
    if not schematic.transistors:
        lines.append("* Notes: cell contains no devices")
    for line, transistor in zip(instances, schematic.transistors):
        model = line.model[len(KIT_PREFIX) :]
        lines.append(
            f"M{transistor.instance} {' '.join(line.nets)} {model} m=1"
            f" w={line.parameters['w']} l={line.parameters['l']} mult=1"
        )
    lines.append(f".ENDS {cell.name}")
    return "\n".join(lines) + "\n"


def render(name: str, root: Path, template: Template, into: Path | None = None) -> dict[Path, str]:
    """The files of one cell, path -> text, without writing anything."""
    schematic = load_cell(name, root, template)
    try:
        instances = netlist_lines(schematic, template) if schematic.transistors else []
    except CellError:
        raise
    except Exception as error:  # Hdl21, or a netlist this file cannot read back
        raise CellError(
            f"{schematic.cell.source}: netlisting failed: {type(error).__name__}: {error}"
        ) from error
    folder = (into or root) / "cells" / name
    return {
        folder / f"{name}.spice": spice_text(schematic, instances),
        folder / f"{name}.cdl":   cdl_text(schematic, instances, template),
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
        prog="python -m usdyn.netlists",
        description="Write cells/CELL/CELL.spice and CELL.cdl from cells/CELL/cell.toml.",
    )
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--root", type=Path, default=ROOT, help="repository root (default: %(default)s)")
    parser.add_argument("--into", type=Path, default=None,
                        help="folder under which cells/CELL/ is written (default: the root)")
    args = parser.parse_args(argv)
    root = args.root
    try:
        template = sources.load_template(root / "tech" / "template.toml")
        files: dict[Path, str] = {}
        for name in args.cells:
            files.update(render(name, root, template, args.into))
    except (CellError, SourceError) as error:
        print(f"usdyn.netlists: error: {error}", file=sys.stderr)
        return 1
    for path in files:
        path.parent.mkdir(parents=True, exist_ok=True)
    write_all(files)
    for path in files:
        print(f"wrote {_relative(path, root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
