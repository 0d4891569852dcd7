"""Import cycles in the package"""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "src" / "elm_drive"
CASES = Path(__file__).parent / "cases" / "imports"


def modules(top: Path) -> dict[str, Path]:
    """Every module of the package in folder top by its dotted name; a package is its __init__.py."""
    if not (top / "__init__.py").is_file():
        raise FileNotFoundError(f"{top} is no package: it has no __init__.py")
    found = {}
    for path in sorted(top.rglob("*.py")):
        parts = path.relative_to(top.parent).with_suffix("").parts
        found[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return found


def targets(node: ast.Import | ast.ImportFrom, name: str, path: Path, known: dict) -> list[str]:
    """The modules an import statement names, as dotted names."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]

    # Resolve a relative import from the module's own package
    base = node.module or ""
    if node.level:
        package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
        if node.level - 1 >= len(package):
            raise ImportError(f"{path}: a relative import beyond the top of the package")
        above = package[:len(package) - (node.level - 1)]
        base = ".".join(above + ([node.module] if node.module else []))

    # A name is a submodule where one exists, else something the base module defines
    return [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]


def import_graph(top: Path) -> dict[str, set[str]]:
    """Each module's imports of the package's own modules, at top level and inside functions alike.

    Importing a.b.c also runs a and a.b, so those count too, except the importer's own packages,
    which are loaded before it.
    """
    known = modules(top)
    graph = {}
    for name, path in known.items():
        tree = ast.parse(path.read_text(), str(path))
        own = {".".join(name.split(".")[:i]) for i in range(1, name.count(".") + 2)}
        edges = set()
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                for target in targets(node, name, path, known):
                    parts = target.split(".")
                    edges |= {".".join(parts[:i]) for i in range(1, len(parts) + 1)}
        graph[name] = {edge for edge in edges if edge in known and edge not in own}
    return graph


def cycle(graph: dict[str, set[str]]) -> list[str]:
    """One cycle of the graph as the path around it, or an empty list."""
    state: dict[str, str] = {}
    path: list[str] = []

    def visit(node: str) -> list[str]:
        state[node] = "open"
        path.append(node)
        for following in sorted(graph[node]):
            if state.get(following) == "open":
                return path[path.index(following):] + [following]
            if following not in state:
                found = visit(following)
                if found:
                    return found
        path.pop()
        state[node] = "done"
        return []

    for node in sorted(graph):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return []


def test_elm_drive_has_no_import_cycle():
    graph = import_graph(PACKAGE)
    print(f"elm_drive: {len(graph)} modules, {sum(map(len, graph.values()))} imports of its own modules")

    # Check that imports inside functions and through packages are seen
    assert "elm_drive.char" in graph["elm_drive.cli"]
    assert "elm_drive.pcells.library" in graph["elm_drive.pcells"]
    assert "elm_drive.views.liberty" in graph["elm_drive.char"]

    found = cycle(graph)
    assert not found, "import cycle: " + " -> ".join(found)


@pytest.mark.parametrize("package, expected", [
    ("tangled", ["tangled.a", "tangled.b", "tangled.a"]),
    ("shelf", ["shelf.catalogue", "shelf.parts", "shelf.catalogue"]),
])
def test_a_cycle_is_caught(package, expected):
    found = cycle(import_graph(CASES / package))
    print(f"{package}: {' -> '.join(found)}")
    assert found == expected


def test_a_layered_package_passes():
    graph = import_graph(CASES / "stack")
    print(f"stack: {dict(sorted(graph.items()))}")
    assert graph["stack.top"] == {"stack.middle", "stack.inner", "stack.inner.leaf", "stack.bottom"}
    assert graph["stack.inner.leaf"] == {"stack.inner.twin", "stack.bottom"}
    assert cycle(graph) == []


def test_a_module_that_does_not_parse_fails():
    with pytest.raises(SyntaxError):
        import_graph(CASES / "garbled")


def test_a_folder_that_is_no_package_fails():
    with pytest.raises(FileNotFoundError, match="no package"):
        import_graph(CASES)
