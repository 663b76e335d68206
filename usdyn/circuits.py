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

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "usdyn/circuits.py"

# The kit's subcircuit for each device kind of tech/template.toml.
KIT_PREFIX = "sky130_fd_pr__"

# Per-finger sizes are written to 1 pm; a finger width such as 1.0 / 3 would otherwise
# carry 28 digits.
SIZE_QUANTUM = Decimal("0.000001")

NET_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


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
    inst: str  # instance name, DEVICE_F
    kind: str  # template kind, e.g. nfet_01v8
    nets: tuple[str, str, str, str]  # drain gate source body
    w: Decimal  # um, one finger
    l: Decimal  # um


@dataclass(frozen=True)
class Cell:
    name: str
    source: str  # cell.toml, relative to the root, for messages and headers
    function: str
    style: str
    ports: tuple[str, ...]
    split_nets: tuple[str, ...]
    transistors: tuple[Transistor, ...]


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------


def _rel(path: Path, root: Path) -> str:
    try:
        return path.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def _load_toml(path: Path, shown: str) -> dict:
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise CellError(f"{shown}: no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise CellError(f"{shown}: not valid TOML: {e}") from None
    except OSError as e:
        raise CellError(f"{shown}: cannot read: {e.strerror}") from None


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
        if not isinstance(item, str) or not NET_RE.match(item):
            raise CellError(f"{shown}: {where}.{key} holds {item!r}, which is not a net name")
    if len(set(value)) != len(value):
        dup = sorted({v for v in value if value.count(v) > 1})
        raise CellError(f"{shown}: {where}.{key} names {', '.join(dup)} more than once")
    return tuple(value)


def load_limits(root: Path) -> Limits:
    path = root / "tech" / "template.toml"
    shown = _rel(path, root)
    data = _load_toml(path, shown)
    dev = _table(data, "devices", shown)
    rails = _table(data, "rails", shown)
    kinds = _names(dev, "kinds", shown, "[devices]", required=True)
    for key in ("min_w_um", "min_l_um"):
        if key not in dev:
            raise CellError(f"{shown}: missing key [devices].{key}")
    return Limits(
        kinds=kinds,
        min_w=_number(dev["min_w_um"], shown, "[devices].min_w_um"),
        min_l=_number(dev["min_l_um"], shown, "[devices].min_l_um"),
        ground=_string(rails, "ground", shown, "[rails]"),
        power=_string(rails, "power", shown, "[rails]"),
    )


def _size(value: Decimal) -> Decimal:
    """Quantise to SIZE_QUANTUM and drop trailing zeros, without an exponent."""
    text = format(value.quantize(SIZE_QUANTUM), "f").rstrip("0").rstrip(".")
    return Decimal(text)


def load_cell(name: str, root: Path, limits: Limits) -> Cell:
    path = root / "cells" / name / "cell.toml"
    shown = _rel(path, root)
    if not NET_RE.match(name):
        raise CellError(f"{shown}: {name!r} is not a cell name")
    data = _load_toml(path, shown)

    cell = _table(data, "cell", shown)
    cname = _string(cell, "name", shown, "[cell]")
    if cname != name:
        raise CellError(f"{shown}: [cell].name is {cname!r}, but the folder is {name!r}")
    ports = _names(cell, "ports", shown, "[cell]", required=True)
    if not ports:
        raise CellError(f"{shown}: [cell].ports is empty")
    split = _names(cell, "split_nets", shown, "[cell]", required=False)
    for net in split:
        if net in ports:
            raise CellError(f"{shown}: [cell].split_nets names the port {net}; only inner nets split")
    function = cell.get("function", "")
    style = cell.get("style", "")

    devices = data.get("device", [])
    if not isinstance(devices, list) or not all(isinstance(d, dict) for d in devices):
        raise CellError(f"{shown}: device must be an array of tables, [[device]]")

    transistors: list[Transistor] = []
    dev_names: set[str] = set()
    split_fingers: dict[str, tuple[int, str]] = {}  # split net -> (fingers, first device)
    for i, dev in enumerate(devices, 1):
        label = f"[[device]] #{i}"
        dname = _string(dev, "name", shown, label)
        if not NET_RE.match(dname):
            raise CellError(f"{shown}: {label}.name {dname!r} is not a valid name")
        label = f"[[device]] {dname!r}"
        if dname in dev_names:
            raise CellError(f"{shown}: {label}: name used twice")
        dev_names.add(dname)
        kind = _string(dev, "kind", shown, label)
        if kind not in limits.kinds:
            raise CellError(
                f"{shown}: {label}.kind {kind!r} is not a known device kind"
                f" ({', '.join(limits.kinds)})"
            )
        if "pins" not in dev:
            raise CellError(f"{shown}: missing key {label}.pins")
        raw_pins = dev["pins"]
        if not isinstance(raw_pins, list) or len(raw_pins) != 4:
            raise CellError(
                f"{shown}: {label}.pins must list 4 nets (drain gate source body), not {raw_pins!r}"
            )
        for net in raw_pins:
            if not isinstance(net, str) or not NET_RE.match(net):
                raise CellError(f"{shown}: {label}.pins holds {net!r}, which is not a net name")
        for key in ("w_um", "l_um", "fingers"):
            if key not in dev:
                raise CellError(f"{shown}: missing key {label}.{key}")
        fingers = dev["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise CellError(f"{shown}: {label}.fingers must be a positive integer, not {fingers!r}")
        w_total = _number(dev["w_um"], shown, f"{label}.w_um")
        l = _number(dev["l_um"], shown, f"{label}.l_um")
        w = w_total / fingers
        if w < limits.min_w:
            per = f" ({w_total} / {fingers} fingers = {w} per finger)" if fingers > 1 else ""
            raise CellError(
                f"{shown}: {label}.w_um = {w_total}{per} is below the minimum width"
                f" {limits.min_w} um (tech/template.toml [devices].min_w_um)"
            )
        if l < limits.min_l:
            raise CellError(
                f"{shown}: {label}.l_um = {l} is below the minimum length"
                f" {limits.min_l} um (tech/template.toml [devices].min_l_um)"
            )
        for net in raw_pins:
            if net in split:
                seen = split_fingers.setdefault(net, (fingers, dname))
                if seen[0] != fingers:
                    raise CellError(
                        f"{shown}: split net {net} joins {label} ({fingers} fingers) and"
                        f" [[device]] {seen[1]!r} ({seen[0]} fingers); a split net needs"
                        " one finger count"
                    )
        for f in range(fingers):
            nets = tuple(f"{n}_{f}" if n in split else n for n in raw_pins)
            transistors.append(Transistor(f"{dname}_{f}", kind, nets, _size(w), _size(l)))

    for net in split:
        if net not in split_fingers:
            raise CellError(f"{shown}: [cell].split_nets names {net}, which no device uses")

    # Split copies and instance names must not collide with any other name.
    plain = {n for t in transistors for n in t.nets}
    raw_nets = {n for d in devices for n in d["pins"]} | set(ports)
    for net, (fingers, _) in split_fingers.items():
        for f in range(fingers):
            if f"{net}_{f}" in raw_nets:
                raise CellError(
                    f"{shown}: split net {net} makes {net}_{f}, which is also a net of its own"
                )
    for t in transistors:
        if t.inst in plain or t.inst in ports:
            raise CellError(f"{shown}: instance name {t.inst} is also a net name")
    # SPICE, Magic and netgen fold case: X and x would be one net.
    seen: dict[str, str] = {}
    for n in (*ports, *sorted(plain - set(ports)), *(t.inst for t in transistors)):
        other = seen.setdefault(n.lower(), n)
        if other != n:
            raise CellError(f"{shown}: names {other} and {n} differ only in case")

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
    """I or O for each port, as the kit's *.PININFO lines have them: supplies and bodies
    are I, a port on a drain or source is O, a port on gates only (or on nothing) is I."""
    bodies = {t.nets[3] for t in cell.transistors}
    channel = {n for t in cell.transistors for n in (t.nets[0], t.nets[2])}
    out = {}
    for p in cell.ports:
        supply = p in (limits.ground, limits.power) or p in bodies
        out[p] = "O" if (p in channel and not supply) else "I"
    return out


def build_module(cell: Cell, limits: Limits):
    """The cell as an Hdl21 module of sky130-hdl21 devices."""
    import hdl21 as h
    from sky130_hdl21.pdk_data import MosParams
    from sky130_hdl21.primitives import primitives as prims

    xtors = {
        "nfet_01v8": prims.NMOS_1p8V_STD,
        "pfet_01v8": prims.PMOS_1p8V_STD,
        "pfet_01v8_hvt": prims.PMOS_1p8V_HIGH,
    }
    module = h.Module(name=cell.name)
    nets = {}
    direction = pin_directions(cell, limits)
    for p in cell.ports:
        port = h.Output(name=p) if direction[p] == "O" else h.Input(name=p)
        nets[p] = module.add(port)
    for t in cell.transistors:
        if t.kind not in xtors:
            raise CellError(
                f"{cell.source}: device kind {t.kind!r} has no sky130-hdl21 device in"
                f" {GENERATOR} (it knows {', '.join(xtors)})"
            )
        for n in t.nets:
            if n not in nets:
                nets[n] = module.add(h.Signal(name=n))
        d, g, s, b = (nets[n] for n in t.nets)
        inst = xtors[t.kind](MosParams(w=t.w, l=t.l))(d=d, g=g, s=s, b=b)
        module.add(inst, name=t.inst)
    return module


def hdl21_spice(cell: Cell, limits: Limits) -> str:
    """vlsirtools' SPICE netlist of the Hdl21 module, unchanged."""
    import hdl21 as h

    buf = io.StringIO()
    h.netlist(build_module(cell, limits), dest=buf, fmt="spice")
    return buf.getvalue()


PARAM_RE = re.compile(r"(\w+)=(?:'([^']*)'|(\S+))")


@dataclass(frozen=True)
class Line:
    name: str
    nets: tuple[str, ...]
    model: str
    params: dict


def parse_spice(text: str, cell: Cell) -> tuple[tuple[str, ...], list[Line]]:
    """Subcircuit ports and instance lines of a vlsirtools SPICE netlist."""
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
    subckts = [i for i, s in enumerate(logical) if s.lower().startswith(".subckt")]
    if len(subckts) != 1 or not logical[-1].lower().startswith(".ends"):
        raise RuntimeError(f"Hdl21 netlist of {cell.name} is not one subcircuit:\n{text}")
    head = logical[subckts[0]].split()
    if head[1] != cell.name:
        raise RuntimeError(f"Hdl21 named the subcircuit {head[1]}, not {cell.name}")
    lines = []
    for s in logical[subckts[0] + 1 : -1]:
        m = re.search(r"\s\w+=", s)
        words = (s[: m.start()] if m else s).split()
        params = {}
        if m:
            for k, q, u in PARAM_RE.findall(s[m.start() :]):
                params[k] = q if q or not u else u
        lines.append(Line(words[0], tuple(words[1:-1]), words[-1], params))
    return tuple(head[2:]), lines


def netlist_lines(cell: Cell, limits: Limits) -> list[Line]:
    """Hdl21's instance lines, cut to w and l, after checking they are the cell's."""
    ports, lines = parse_spice(hdl21_spice(cell, limits), cell)
    if ports != cell.ports:
        raise RuntimeError(f"Hdl21 port order {ports} differs from cell.toml {cell.ports}")
    if len(lines) != len(cell.transistors):
        raise RuntimeError(f"Hdl21 wrote {len(lines)} instances for {len(cell.transistors)}")
    out = []
    for line, t in zip(lines, cell.transistors):
        for k in ("nf", "mult", "m"):
            if line.params.get(k, "1") != "1":
                raise RuntimeError(f"{line.name}: Hdl21 wrote {k}={line.params[k]}, not 1")
        want = (f"x{t.inst}", t.nets, KIT_PREFIX + t.kind)
        if (line.name.lower(), line.nets, line.model) != want or Decimal(
            line.params["w"]
        ) != t.w or Decimal(line.params["l"]) != t.l:
            raise RuntimeError(f"Hdl21 wrote {line}, expected {want} w={t.w} l={t.l}")
        out.append(Line(line.name, line.nets, line.model, {"w": line.params["w"], "l": line.params["l"]}))
    return out


# ------------------------------------------------------------------------------
#  Writing
# ------------------------------------------------------------------------------


def _header(cell: Cell, comment: str) -> list[str]:
    lines = [f"{comment} Generated by {GENERATOR} from {cell.source}; do not edit."]
    what = ", ".join(s for s in (cell.function, cell.style) if s)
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


def spice_text(cell: Cell, lines: list[Line]) -> str:
    out = _header(cell, "*")
    if not cell.transistors:
        out.append("* No devices.")
    out.append("")
    out.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for ln in lines:
        out.append(f"{ln.name} {' '.join(ln.nets)} {ln.model} w={ln.params['w']} l={ln.params['l']}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def cdl_text(cell: Cell, lines: list[Line], limits: Limits) -> str:
    direction = pin_directions(cell, limits)
    out = _header(cell, "*")
    out.append("")
    out.append(f".SUBCKT {cell.name} {' '.join(cell.ports)}")
    out.append("*.PININFO " + " ".join(f"{p}:{direction[p]}" for p in cell.ports))
    if not cell.transistors:
        out.append("* Notes: cell contains no devices")
    for ln, t in zip(lines, cell.transistors):
        model = ln.model[len(KIT_PREFIX) :]
        out.append(
            f"M{t.inst} {' '.join(ln.nets)} {model} m=1 w={ln.params['w']} l={ln.params['l']} mult=1"
        )
    out.append(f".ENDS {cell.name}")
    return "\n".join(out) + "\n"


def render(name: str, root: Path, limits: Limits, into: Path | None = None) -> dict[Path, str]:
    """The files of one cell, path -> text, without writing anything."""
    cell = load_cell(name, root, limits)
    try:
        lines = netlist_lines(cell, limits) if cell.transistors else []
    except CellError:
        raise
    except Exception as e:  # Hdl21, or a netlist this file cannot read back
        raise CellError(f"{cell.source}: netlisting failed: {type(e).__name__}: {e}") from e
    folder = (into or root) / "cells" / name
    return {
        folder / f"{name}.spice": spice_text(cell, lines),
        folder / f"{name}.cdl": cdl_text(cell, lines, limits),
    }


def write_all(files: dict[Path, str]) -> None:
    """Write each file to a temporary file beside it, then rename them all."""
    temps: list[tuple[str, Path]] = []
    umask = os.umask(0)
    os.umask(umask)
    try:
        for path, text in files.items():
            fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
            temps.append((tmp, path))
            with os.fdopen(fd, "w", encoding="utf-8", newline="\n") as f:
                f.write(text)
            os.chmod(tmp, 0o666 & ~umask)  # mkstemp makes 0600
        for tmp, path in temps:
            os.replace(tmp, path)
    finally:
        for tmp, _ in temps:
            if os.path.exists(tmp):
                os.unlink(tmp)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m usdyn.circuits",
        description="Write cells/CELL/CELL.spice and CELL.cdl from cells/CELL/cell.toml.",
    )
    ap.add_argument("cells", nargs="+", metavar="CELL")
    ap.add_argument("--root", type=Path, default=ROOT, help="repository root (default: %(default)s)")
    ap.add_argument("--into", type=Path, default=None,
                    help="folder under which cells/CELL/ is written (default: the root)")
    ap.add_argument(
        "--check",
        action="store_true",
        help="write nothing; exit 1 if a committed file differs from its rebuild",
    )
    args = ap.parse_args(argv)
    root = args.root
    try:
        limits = load_limits(root)
        files: dict[Path, str] = {}
        for name in args.cells:
            files.update(render(name, root, limits, args.into))
    except CellError as e:
        print(f"usdyn.circuits: error: {e}", file=sys.stderr)
        return 1
    if args.check:
        stale = [p for p, t in files.items() if not p.exists() or p.read_text() != t]
        for p in stale:
            print(f"usdyn.circuits: {_rel(p, root)} differs from its rebuild", file=sys.stderr)
        return 1 if stale else 0
    for p in files:
        p.parent.mkdir(parents=True, exist_ok=True)
    write_all(files)
    for p in files:
        print(f"wrote {_rel(p, root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
