import ast
import re
from collections import deque
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "imsep"

# layers, lowest first
SHARED = 0
COMMAND = 6
RANKS = {
    "imsep": SHARED,
    "imsep.kit": SHARED,
    "imsep.spice": SHARED,
    "imsep.pool": SHARED,
    "imsep.config": SHARED,
    "imsep.stamp": SHARED,
    "imsep.corners": 1,
    "imsep.variation": 2,
    "imsep.cells": 3,
    "imsep.rings": 4,
    "imsep.paths": 5,
    "imsep.cli": COMMAND,
}
TOP_LIMIT = 9


class LayoutError(Exception):
    pass


# walker

def module_name(package_dir, path):
    parts = [package_dir.name, *path.relative_to(package_dir).with_suffix("").parts]
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def module_file(package_dir, module):
    """The file of a dotted module name, or None when it has none."""
    base = package_dir.joinpath(*module.split(".")[1:])
    for path in (base / "__init__.py", base.with_suffix(".py")):
        if path.is_file():
            return path
    return None


def imported_modules(package_dir, path, tree):
    """Modules of the package that one parsed file imports, and the imports that lead nowhere."""
    package = package_dir.name
    own = module_name(package_dir, path)
    home = own if path.name == "__init__.py" else own.rpartition(".")[0]
    targets, problems = set(), []

    def inside(name):
        return name == package or name.startswith(package + ".")

    def missing(node, name):
        problems.append(f"{path}, line {node.lineno}: {name} is no module of {package}")

    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if not inside(alias.name):
                    continue
                if module_file(package_dir, alias.name):
                    targets.add(alias.name)
                else:
                    missing(node, alias.name)

        elif isinstance(node, ast.ImportFrom):
            source = node.module or ""
            if node.level:
                steps = home.split(".")
                if node.level > len(steps):
                    problems.append(f"{path}, line {node.lineno}: relative import climbs above {package}")
                    continue
                source = ".".join(steps[: len(steps) - node.level + 1] + ([source] if source else []))
            if not inside(source):
                continue
            for alias in node.names:
                if alias.name != "*" and module_file(package_dir, f"{source}.{alias.name}"):
                    targets.add(f"{source}.{alias.name}")
                elif module_file(package_dir, source):
                    targets.add(source)
                else:
                    missing(node, source)

    targets.discard(own)
    return targets, problems


def import_graph(package_dir):
    """Module to the set of package modules it imports, anywhere in its text."""
    package_dir = Path(package_dir)
    graph, problems = {}, []
    for path in sorted(package_dir.rglob("*.py")):
        if "__pycache__" in path.parts:
            continue
        try:
            tree = ast.parse(path.read_bytes(), filename=str(path))
        except (SyntaxError, ValueError) as error:
            where = f", line {error.lineno}" if getattr(error, "lineno", None) else ""
            problems.append(f"{path}{where}: cannot be parsed ({error})")
            continue
        targets, found = imported_modules(package_dir, path, tree)
        graph[module_name(package_dir, path)] = targets
        problems += found
    if problems:
        raise LayoutError("\n".join(problems))
    return graph


# judges

def reachable(graph, start):
    seen, stack = set(), list(graph.get(start, ()))
    while stack:
        module = stack.pop()
        if module not in seen:
            seen.add(module)
            stack.extend(graph.get(module, ()))
    return seen


def shortest_loop(graph, start, group):
    queue, visited = deque([[start]]), {start}
    while queue:
        path = queue.popleft()
        for following in sorted(graph[path[-1]] & group):
            if following == start:
                return path
            if following not in visited:
                visited.add(following)
                queue.append(path + [following])
    return []


def circles(graph):
    """One shortest circle for every group of modules that import each other, from the first name in each group."""
    reach = {module: reachable(graph, module) for module in graph}
    found, covered = [], set()
    for module in sorted(graph):
        if module in covered or module not in reach[module]:
            continue
        group = {other for other in reach[module] if module in reach.get(other, ())}
        covered |= group
        found.append(shortest_loop(graph, module, group))
    return found


def layer(module, ranks):
    parts = module.split(".")
    for end in range(len(parts), 1, -1):
        name = ".".join(parts[:end])
        if name in ranks:
            return ranks[name]
    return ranks.get(module)


def layer_label(rank):
    return {SHARED: "shared layer", COMMAND: "command line"}.get(rank, f"stage {rank}")


def layout_faults(graph, ranks):
    """Modules outside the table, and every import of a higher layer than the importer's own."""
    faults = []
    for module in sorted(graph):
        rank = layer(module, ranks)
        if rank is None:
            faults.append(f"{module} belongs to no layer")
            continue
        for target in sorted(graph[module]):
            other = layer(target, ranks)
            if other is not None and other > rank:
                faults.append(f"{module} ({layer_label(rank)}) imports {target} ({layer_label(other)})")
    return faults


def top_faults(package_dir, limit=TOP_LIMIT):
    names = sorted(path.stem for path in Path(package_dir).glob("*.py") if path.name != "__init__.py")
    if len(names) <= limit:
        return []
    listing = ", ".join(names)
    return [f"{Path(package_dir).name}/ holds {len(names)} top-level modules against {limit} allowed ({listing})"]


# fake packages

def write_package(root, files):
    """Package imsep under root with the given files, and an empty __init__.py wherever one is missing."""
    package_dir = root / "imsep"
    package_dir.mkdir()
    for name, text in files.items():
        path = package_dir / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for folder in [package_dir, *(path for path in package_dir.rglob("*") if path.is_dir())]:
        (folder / "__init__.py").touch()
    return package_dir


def graph_of(tmp_path, files):
    return import_graph(write_package(tmp_path, files))


# the real package

def test_package_keeps_its_layout():
    graph = import_graph(PACKAGE)
    problems = [" -> ".join(loop + loop[:1]) for loop in circles(graph)]
    problems += layout_faults(graph, RANKS) + top_faults(PACKAGE)
    assert not problems, "\n".join(problems)


# circles

def test_two_module_circle_is_found(tmp_path):
    graph = graph_of(tmp_path, {"kit.py": "from imsep import spice\n", "spice.py": "import imsep.kit\n"})
    assert circles(graph) == [["imsep.kit", "imsep.spice"]]


def test_three_module_circle_is_found(tmp_path):
    graph = graph_of(tmp_path, {
        "kit.py": "from imsep.spice import run\n",
        "spice.py": "from imsep import pool\n",
        "pool.py": "import imsep.kit as kit\n",
    })
    assert circles(graph) == [["imsep.kit", "imsep.spice", "imsep.pool"]]


def test_circle_through_an_import_inside_a_function_is_found(tmp_path):
    graph = graph_of(tmp_path, {
        "kit.py": "def load():\n    from imsep import spice\n    return spice\n",
        "spice.py": "from imsep.kit import load\n",
    })
    assert circles(graph) == [["imsep.kit", "imsep.spice"]]


def test_chain_is_no_circle(tmp_path):
    graph = graph_of(tmp_path, {"kit.py": "from imsep import spice\n", "spice.py": "from imsep import pool\n"})
    assert circles(graph) == []


# layers

FILES = {
    "corners": "corners/fit.py",
    "variation": "variation/spread.py",
    "cells": "cells/table.py",
    "rings": "rings.py",
    "paths": "paths.py",
    "cli": "cli.py",
}
ORDERED = [
    ("corners", "variation"),
    ("variation", "cells"),
    ("corners", "cells"),
    ("cells", "rings"),
    ("rings", "paths"),
    ("paths", "cli"),
]


def dotted(stage):
    return "imsep." + FILES[stage].removesuffix(".py").replace("/", ".")


def importing(importer, imported):
    return {FILES[importer]: f"from {dotted(imported)} import run\n", FILES[imported]: ""}


@pytest.mark.parametrize("earlier, later", ORDERED)
def test_stage_importing_a_later_one_is_a_fault(tmp_path, earlier, later):
    graph = graph_of(tmp_path, importing(earlier, later))
    faults = layout_faults(graph, RANKS)
    assert len(faults) == 1 and faults[0].startswith(f"{dotted(earlier)} (") and f"imports {dotted(later)}" in faults[0]


@pytest.mark.parametrize("earlier, later", ORDERED)
def test_stage_importing_an_earlier_one_is_fine(tmp_path, earlier, later):
    assert layout_faults(graph_of(tmp_path, importing(later, earlier)), RANKS) == []


@pytest.mark.parametrize("target", ["imsep.cells.table", "imsep.rings", "imsep.cli"])
def test_shared_module_importing_a_stage_or_the_command_line_is_a_fault(tmp_path, target):
    target_file = target.removeprefix("imsep.").replace(".", "/") + ".py"
    graph = graph_of(tmp_path, {"kit.py": f"import {target}\n", target_file: ""})
    label = layer_label(layer(target, RANKS))
    assert layout_faults(graph, RANKS) == [f"imsep.kit (shared layer) imports {target} ({label})"]


def test_module_outside_the_table_is_a_fault(tmp_path):
    assert layout_faults(graph_of(tmp_path, {"matching.py": ""}), RANKS) == ["imsep.matching belongs to no layer"]


@pytest.mark.parametrize("count, faults", [(TOP_LIMIT, 0), (TOP_LIMIT + 1, 1)])
def test_top_level_module_count(tmp_path, count, faults):
    package_dir = write_package(tmp_path, {f"part{index}.py": "" for index in range(count)})
    assert len(top_faults(package_dir)) == faults


# broken sources

@pytest.mark.parametrize("text", ["def run(:\n", "if True:\nrun()\n", "x = '\0'\n"])
def test_garbled_file_fails_by_its_path(tmp_path, text):
    package_dir = write_package(tmp_path, {"kit.py": "", "spice.py": text})
    with pytest.raises(LayoutError, match=re.escape(str(package_dir / "spice.py"))):
        import_graph(package_dir)


@pytest.mark.parametrize("line, name", [
    ("import imsep.gone\n", "imsep.gone"),
    ("from imsep.gone import run\n", "imsep.gone"),
    ("from imsep.corners.gone import run\n", "imsep.corners.gone"),
    ("from .gone import run\n", "imsep.gone"),
])
def test_import_of_a_missing_module_fails_by_name(tmp_path, line, name):
    package_dir = write_package(tmp_path, {"kit.py": line, "corners/fit.py": ""})
    with pytest.raises(LayoutError, match=re.escape(f"{name} is no module")):
        import_graph(package_dir)


def test_relative_imports_are_resolved(tmp_path):
    graph = graph_of(tmp_path, {
        "__init__.py": "from .kit import load\n",
        "kit.py": "",
        "spice.py": "",
        "corners/__init__.py": "from . import fit\n",
        "corners/fit.py": "from .. import kit\nfrom .shape import curve\n",
        "corners/shape.py": "from ..spice import run\n",
    })
    assert graph == {
        "imsep": {"imsep.kit"},
        "imsep.kit": set(),
        "imsep.spice": set(),
        "imsep.corners": {"imsep.corners.fit"},
        "imsep.corners.fit": {"imsep.kit", "imsep.corners.shape"},
        "imsep.corners.shape": {"imsep.spice"},
    }
