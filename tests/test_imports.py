import ast
from pathlib import Path

import pytest

from hearthlay import route, structures, tech
from hearthlay.shapes import Canvas

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "imports_cycle"
BLOCKS = ("sar8", "sizing", "benches")


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports(root, package):
    """Each module of package under root and the modules its import statements name, those inside functions too."""
    paths = {module_name(path, root): path for path in sorted((root / package).rglob("*.py"))}
    if not paths:
        raise AssertionError(f"no modules under {root / package}")
    found = {}
    for name, path in paths.items():
        here = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    if node.level > len(here):
                        raise AssertionError(f"{path}:{node.lineno}: relative import above {package}")
                    base = here[:len(here) - node.level + 1]
                    source = ".".join(base + ([node.module] if node.module else []))
                else:
                    source = node.module
                for alias in node.names:
                    submodule = f"{source}.{alias.name}"
                    targets.add(submodule if submodule in paths else source)
        found[name] = targets
    return found


def block_imports(graph):
    return sorted((module, target) for module, targets in graph.items() for target in targets
                  if target.split(".")[0] in BLOCKS)


def cycle(graph):
    """One import cycle among the graph's own modules, as the modules along it, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        for target in sorted(graph[module]):
            if target not in graph:
                continue
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state and (found := visit(target, path + [target])):
                return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state and (found := visit(module, [module])):
            return found
    return None


@pytest.fixture(scope="module")
def library():
    return imports(ROOT, "hearthlay")


def test_every_library_module_is_read(library):
    assert {"hearthlay", "hearthlay.route", "hearthlay.structures", "hearthlay.xschem",
            "hearthlay.checks.rings"} <= set(library)
    assert "hearthlay.route" in library["hearthlay.structures"]
    assert "hearthlay.tech" in library["hearthlay.checks.rings"]


def test_library_imports_no_block(library):
    assert block_imports(library) == []


def test_library_has_no_import_cycle(library):
    assert cycle(library) is None


def test_route_does_not_import_structures(library):
    assert "hearthlay.structures" not in library["hearthlay.route"]


def test_block_draws_the_ring_it_is_handed():
    layout = tech.new_layout()
    drawn = []

    def ring(*arguments):
        drawn.append(arguments[1:4])
        return structures.ring(*arguments)

    unit = structures.Unit("M1", "nmos", 1.0, 0.13, 1, {"d": "d", "g": "g", "s": "s"})
    block = route.Block(Canvas(layout, "top"), ring, structures.RING_CLEARANCE)
    block.add_row("single", structures.draw_units(layout, [unit]), "p", "b")
    block.build(["d", "g", "s", "b"])
    assert [(kind, net) for kind, _, net in drawn] == [("p", "b")]
    device = unit.device.box.moved(unit.instance.trans.disp)
    assert drawn[0][1].left == device.left - structures.RING_CLEARANCE


def test_block_refuses_units_without_devices():
    layout = tech.new_layout()
    unit = structures.Unit("M1", "nmos", 1.0, 0.13, 1, {"d": "d", "g": "g", "s": "s"})
    block = route.Block(Canvas(layout, "top"), structures.ring, structures.RING_CLEARANCE)
    block.add_row("single", [unit], "p", "b")
    with pytest.raises(tech.RuleError, match=r"row single: no drawn device for M1"):
        block.build(["d", "g", "s", "b"])


def test_cycle_through_a_late_import_is_found():
    graph = imports(CASE, "lib")
    assert cycle(graph) == ["lib.first", "lib.inner.second", "lib.first"]


def test_block_imports_are_found_at_any_depth():
    graph = imports(CASE, "lib")
    assert block_imports(graph) == [("lib.inner.second", "sar8"), ("lib.inner.second", "sar8.cdac")]


def test_graph_without_a_cycle_passes():
    graph = imports(CASE, "lib")
    graph["lib.inner.second"].discard("lib.first")
    assert cycle(graph) is None


def test_missing_package_fails():
    with pytest.raises(AssertionError, match=r"no modules under .*nopackage"):
        imports(CASE, "nopackage")
