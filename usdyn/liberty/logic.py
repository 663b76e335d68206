# ==============================================================================
#  logic.py  ·  cell functions and their sensitising states
# ==============================================================================

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from usdyn.sources import SUPPLIES

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(Exception):
    """A function that cannot be read or a cell with no logic to characterise."""


# ------------------------------------------------------------------------------
#  Expressions
# ------------------------------------------------------------------------------
def tokens(text: str) -> list[str]:
    found = []
    for match in TOKEN.finditer(text):
        name, constant, other = match.groups()
        if name or constant:
            found.append(name or constant)
        elif other and other.strip():
            if other not in "&|!()":
                raise LogicError(f"function '{text}': unexpected '{other}'")
            found.append(other)
    return found


class Expression:
    """Boolean expression over &, |, ! and parentheses, with 0 and 1."""

    def __init__(self, text: str):
        self.text = text
        self.items = tokens(text)
        self.position = 0
        if not self.items:
            raise LogicError(f"function '{text}' is empty")
        self.tree = self._either()
        if self.position != len(self.items):
            raise LogicError(f"function '{text}': unexpected '{self.items[self.position]}'")

    def _peek(self) -> str | None:
        return self.items[self.position] if self.position < len(self.items) else None

    def _take(self) -> str:
        item = self._peek()
        if item is None:
            raise LogicError(f"function '{self.text}' ends early")
        self.position += 1
        return item

    def _either(self):
        terms = [self._both()]
        while self._peek() == "|":
            self._take()
            terms.append(self._both())
        return ("|", terms) if len(terms) > 1 else terms[0]

    def _both(self):
        factors = [self._factor()]
        while self._peek() == "&":
            self._take()
            factors.append(self._factor())
        return ("&", factors) if len(factors) > 1 else factors[0]

    def _factor(self):
        item = self._take()
        if item == "!":
            return ("!", [self._factor()])
        if item == "(":
            inner = self._either()
            if self._take() != ")":
                raise LogicError(f"function '{self.text}': unbalanced parenthesis")
            return inner
        if item in ("&", "|", ")"):
            raise LogicError(f"function '{self.text}': '{item}' where a name belongs")
        return item

    def names(self) -> list[str]:
        found: list[str] = []

        def walk(node) -> None:
            if isinstance(node, str):
                if node not in ("0", "1") and node not in found:
                    found.append(node)
            else:
                for child in node[1]:
                    walk(child)
        walk(self.tree)
        return found

    def value(self, state: dict[str, int]) -> int:
        def walk(node) -> int:
            if isinstance(node, str):
                if node in ("0", "1"):
                    return int(node)
                if node not in state:
                    raise LogicError(f"function '{self.text}': no value for {node}")
                return 1 if state[node] else 0
            operator, children = node
            if operator == "!":
                return 1 - walk(children[0])
            values = [walk(child) for child in children]
            return int(all(values)) if operator == "&" else int(any(values))
        return walk(self.tree)


# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------
@dataclass
class CellLogic:
    name: str
    inputs: list[str]
    outputs: dict[str, Expression]
    clock: str | None                  # the precharge clock of a domino cell

    @property
    def data(self) -> list[str]:
        return [pin for pin in self.inputs if pin != self.clock]

    def states(self) -> list[dict[str, int]]:
        return [dict(zip(self.inputs, bits))
                for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def sensitising(self, output: str, pin: str) -> list[dict[str, int]]:
        """Side states of the other inputs under which pin alone moves output."""
        expression = self.outputs[output]
        others = [name for name in self.inputs if name != pin]
        found = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if self.clock and pin != self.clock and side[self.clock] != 1:
                continue
            low = expression.value({**side, pin: 0})
            high = expression.value({**side, pin: 1})
            if low != high:
                found.append(side)
        return found

    def sense(self, output: str, pin: str) -> str:
        expression = self.outputs[output]
        rising = falling = False
        for side in self.sensitising(output, pin):
            low = expression.value({**side, pin: 0})
            high = expression.value({**side, pin: 1})
            rising |= high > low
            falling |= high < low
        if rising and falling:
            return "non_unate"
        return "positive_unate" if rising else "negative_unate"


def cell_logic(cell: dict) -> CellLogic | None:
    """Logic of a cell.toml, or None for a cell with no output (tap, fill)."""
    header = cell.get("cell", {})
    name = header.get("name", "?")
    function = header.get("function")
    ports = header.get("ports")
    if not isinstance(function, str) or not isinstance(ports, (list, tuple)):
        raise LogicError(f"{name}: cell.toml needs [cell] function and ports")
    if function.strip() == "none":
        return None
    outputs: dict[str, Expression] = {}
    for part in function.split(","):
        if "=" not in part:
            raise LogicError(f"{name}: function part '{part.strip()}' has no '='")
        left, right = part.split("=", 1)
        outputs[left.strip()] = Expression(right.strip())
    inputs = [port for port in ports if port not in SUPPLIES and port not in outputs]
    for output, expression in outputs.items():
        if output not in ports:
            raise LogicError(f"{name}: output {output} is not a port")
        for used in expression.names():
            if used not in inputs:
                raise LogicError(f"{name}: function of {output} reads {used}, not an input")
    clock = None
    precharge = header.get("precharge")
    if precharge is not None:
        match = re.fullmatch(r"!\s*([A-Za-z_][A-Za-z0-9_]*)", str(precharge))
        if not match or match.group(1) not in inputs:
            raise LogicError(f"{name}: precharge '{precharge}' is not '!' and an input")
        clock = match.group(1)
    return CellLogic(name, inputs, outputs, clock)
