# ==============================================================================
#  test_imports.py  ·  no import circle inside usdyn
# ==============================================================================

from __future__ import annotations

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def module_name(path: Path, top: Path) -> str:
    parts = list(path.relative_to(top.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path: Path, top: Path, known: set[str]) -> set[str]:
    """Modules of the package that a file imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        found.update(name for name in names if name in known)
    return found - {module_name(path, top)}


def graph(top: Path) -> dict[str, set[str]]:
    files = {module_name(path, top): path for path in top.rglob("*.py")}
    return {name: imports(path, top, set(files)) for name, path in files.items()}


def circle(edges: dict[str, set[str]]) -> list[str]:
    """One import circle as a list of modules, or none."""
    state: dict[str, int] = {}
    stack: list[str] = []

    def visit(name: str) -> list[str]:
        state[name] = 1
        stack.append(name)
        for target in sorted(edges.get(name, ())):
            if state.get(target) == 1:
                return stack[stack.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        stack.pop()
        state[name] = 2
        return []

    for name in sorted(edges):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return []


def write(top: Path, files: dict[str, str]) -> Path:
    for name, text in files.items():
        (top / name).parent.mkdir(parents=True, exist_ok=True)
        (top / name).write_text(text)
    return top


# ------------------------------------------------------------------------------
#  The package
# ------------------------------------------------------------------------------
def test_usdyn_has_no_import_circle():
    edges = graph(ROOT / "usdyn")
    assert "usdyn.liberty.characterise" in edges and "usdyn.liberty.writer" in edges
    assert circle(edges) == [], " imports ".join(circle(edges))


# ------------------------------------------------------------------------------
#  The search itself
# ------------------------------------------------------------------------------
def test_circle_inside_a_function_is_found(tmp_path):
    top = write(tmp_path / "usdyn", {
        "__init__.py": "",
        "liberty/__init__.py": "",
        "liberty/characterise.py": "def main():\n    from usdyn.liberty import writer\n",
        "liberty/writer.py": "from usdyn.liberty.characterise import Corner\n",
    })
    assert circle(graph(top)) == ["usdyn.liberty.characterise", "usdyn.liberty.writer",
                                  "usdyn.liberty.characterise"]


def test_longer_circle_is_found_in_any_order(tmp_path):
    top = write(tmp_path / "usdyn", {
        "__init__.py": "", "c.py": "import usdyn.a\n",
        "a.py": "from usdyn import b\n", "b.py": "from usdyn.c import thing\n",
    })
    assert sorted(set(circle(graph(top)))) == ["usdyn.a", "usdyn.b", "usdyn.c"]


def test_chain_without_circle_passes(tmp_path):
    top = write(tmp_path / "usdyn", {
        "__init__.py": "", "a.py": "from usdyn import b\nimport os\n", "b.py": "import usdyn.c\n",
        "c.py": "from usdyn import sources\n", "sources.py": "",
    })
    assert circle(graph(top)) == []


def test_garbled_module_fails(tmp_path):
    top = write(tmp_path / "usdyn", {"__init__.py": "", "a.py": "def (:\n"})
    with pytest.raises(SyntaxError):
        graph(top)
