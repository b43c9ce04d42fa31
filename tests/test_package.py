"""The package's rooms: no module imports from a room above its own, and no import goes round in a circle."""
import ast
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PACKAGE = os.path.join(ROOT, "rfprimitives")
# each room and the rooms it may import from, lowest first; the top level holds records, which the
# cells read with, and build, netlist, lef and configuration, which use every room
ROOMS = {
    "layout": {"layout"},
    "records": {"layout", "records"},
    "models": {"layout", "records", "models"},
    "cells": {"layout", "records", "models", "cells"},
    "extraction": {"layout", "records", "models", "cells", "extraction"},
    "checks": {"layout", "records", "models", "cells", "checks"},
    "top": {"layout", "records", "models", "cells", "extraction", "checks", "top"},
}


def modules(package=PACKAGE):
    """Each module of the package by dotted name, with its file."""
    found = {}
    for folder, _, names in os.walk(package):
        for name in names:
            if name.endswith(".py"):
                path = os.path.join(folder, name)
                dotted = os.path.relpath(path, os.path.dirname(package))[:-3].replace(os.sep, ".")
                found[dotted.removesuffix(".__init__")] = path
    return found


def imports(path, known):
    """The package's modules that a file imports, at any depth of the file."""
    tree = ast.parse(open(path, encoding="utf-8").read(), path)
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name in known)
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            if node.module in known:
                found.add(node.module)
            for alias in node.names:
                if f"{node.module}.{alias.name}" in known:
                    found.add(f"{node.module}.{alias.name}")
    return found


def room(dotted):
    parts = dotted.split(".")
    if len(parts) == 1:
        return "top"
    if len(parts) == 2 and parts[1] == "records":
        return "records"
    if len(parts) == 2 and parts[1] not in ROOMS:
        return "top"
    return parts[1]


def graph(package=PACKAGE):
    """Each module's imports of the package; the package itself, which every import passes, holds nothing."""
    known = modules(package)
    top = os.path.basename(package)
    return {name: imports(path, known) - {name, top} for name, path in known.items()}


def upward(edges):
    """Each import from a room above the importer's, as (importer, imported)."""
    return sorted((name, other) for name, targets in edges.items() for other in targets
                  if room(other) not in ROOMS[room(name)])


def circle(edges):
    """One circle of imports, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(edges.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other] if other in trail else [name, other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_rooms_of_the_package():
    edges = graph()
    assert edges["rfprimitives"] == set()
    assert {room(name) for name in edges} == set(ROOMS)
    assert room("rfprimitives.cells.spiral") == "cells" and room("rfprimitives.records") == "records"
    assert room("rfprimitives.build") == "top" and room("rfprimitives.layout") == "layout"


def test_no_import_from_a_room_above():
    assert upward(graph()) == []


def test_no_import_circle():
    assert circle(graph()) is None


def test_every_record_kind_has_its_cell_module():
    from rfprimitives.cells import kinds
    for kind, module in kinds.KINDS.items():
        assert module.KIND == kind
        assert module.__name__.startswith("rfprimitives.cells.")
        for name in ("FIELDS", "check", "ports", "build"):
            assert hasattr(module, name), (kind, name)


@pytest.mark.parametrize("files, found", [
    ({"layout/kit.py": "from rfprimitives.cells import spiral\n", "cells/spiral.py": ""},
     [("rfprimitives.layout.kit", "rfprimitives.cells.spiral")]),
    ({"records.py": "def f():\n    from rfprimitives.cells import spiral\n", "cells/spiral.py": ""},
     [("rfprimitives.records", "rfprimitives.cells.spiral")]),
    ({"checks/ring_check.py": "from rfprimitives.extraction import coil_extraction\n",
      "extraction/coil_extraction.py": ""},
     [("rfprimitives.checks.ring_check", "rfprimitives.extraction.coil_extraction")]),
    ({"cells/spiral.py": "from rfprimitives.layout import kit\n", "layout/kit.py": ""}, []),
])
def test_upward_imports_found(tmp_path, files, found):
    for name, text in files.items():
        path = tmp_path / "rfprimitives" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    assert upward(graph(str(tmp_path / "rfprimitives"))) == found


def test_circle_found_in_both_orders():
    assert circle({"a": {"b"}, "b": {"a"}}) in (["a", "b", "a"], ["b", "a", "b"])
    assert circle({"b": {"a"}, "a": {"b"}}) in (["a", "b", "a"], ["b", "a", "b"])
    assert circle({"a": {"b"}, "b": {"c"}, "c": set()}) is None


def test_garbled_module_fails(tmp_path):
    path = tmp_path / "rfprimitives" / "records.py"
    path.parent.mkdir(parents=True)
    path.write_text("def (:\n")
    with pytest.raises(SyntaxError):
        graph(str(tmp_path / "rfprimitives"))
