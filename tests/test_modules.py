# Package modules

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "abode"


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path):
    """The package's modules that one module imports, at its top or inside a function."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if not isinstance(node, ast.ImportFrom) or not node.level:
            continue
        base = package.split(".")[:len(package.split(".")) - node.level + 1]
        module = ".".join(base + ([node.module] if node.module else []))
        for alias in node.names:
            inner = f"{module}.{alias.name}"
            known = (PACKAGE.parent / f"{inner.replace('.', '/')}.py").is_file() or \
                (PACKAGE.parent / inner.replace(".", "/")).is_dir()
            found.add(inner if known else module)
    return found - {name}


def cycle(graph):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for other in sorted(graph.get(node, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_no_import_cycle():
    graph = {module_name(path): imports(path) for path in PACKAGE.rglob("*.py")}
    for name in sorted(graph):
        print(f"{name} imports {', '.join(sorted(graph[name])) or 'nothing of the package'}")
    assert "abode.char" in graph and "abode.spice" in graph["abode.char"]
    assert cycle(graph) is None


@pytest.mark.parametrize("graph, expected", [
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"b"}, "b": set(), "c": {"a"}}, None),
])
def test_cycle_finder(graph, expected):
    print(f"{graph}: {cycle(graph)}")
    assert cycle(graph) == expected
