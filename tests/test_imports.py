"""Import graph of the package."""

import ast
from pathlib import Path

import pytest

from conftest import ROOT


def module_name(path, package_root):
    parts = list(path.relative_to(package_root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imported(path, name, modules):
    """Modules of MODULES that the file at PATH imports, at any depth, relative imports included."""
    tree = ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                source = ".".join(base + ([node.module] if node.module else []))
            else:
                source = node.module
            targets = [source] + [f"{source}.{alias.name}" for alias in node.names]
        else:
            continue
        found.update(target for target in targets if target in modules and target != name)
    return found


def import_graph(package_root):
    """Each module of the package under PACKAGE_ROOT, with the modules of the package it imports."""
    files = {module_name(path, package_root): path for path in sorted(package_root.rglob("*.py"))}
    return {name: imported(path, name, files) for name, path in files.items()}


def cycles(graph):
    """Every import cycle, each as the list of its modules, found by a depth-first walk."""
    found, state = [], {}

    def walk(name, trail):
        state[name] = "open"
        trail.append(name)
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                found.append(trail[trail.index(target):] + [target])
            elif target not in state:
                walk(target, trail)
        trail.pop()
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            walk(name, [])
    return found


def write_package(root, files):
    for relative, text in files.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


# The checker on small packages

def test_a_pair_that_imports_each_other_is_found(tmp_path):
    package = write_package(tmp_path / "demo", {
        "__init__.py": "",
        "step/__init__.py": "",
        "step/run.py": "from demo.step.report import write\n",
        "step/report.py": "def write():\n    from demo.step.run import figures\n",
    })
    print(f"imports: {import_graph(package)}")
    assert cycles(import_graph(package)) == [["demo.step.report", "demo.step.run", "demo.step.report"]]


def test_a_relative_import_counts(tmp_path):
    package = write_package(tmp_path / "demo", {
        "__init__.py": "",
        "cli.py": "from . import upstream\n",
        "upstream.py": "from .cli import parser\n",
    })
    assert cycles(import_graph(package)) == [["demo.cli", "demo.upstream", "demo.cli"]]


def test_a_longer_cycle_is_found(tmp_path):
    package = write_package(tmp_path / "demo", {
        "__init__.py": "",
        "a.py": "import demo.b\n",
        "b.py": "from demo import c\n",
        "c.py": "from demo.a import name\n",
    })
    assert cycles(import_graph(package)) == [["demo.a", "demo.b", "demo.c", "demo.a"]]


def test_one_way_imports_pass(tmp_path):
    package = write_package(tmp_path / "demo", {
        "__init__.py": "",
        "step/__init__.py": "ORDER = 2\n",
        "step/run.py": "from demo.step import ORDER\nfrom demo.step.report import write\n",
        "step/report.py": "from demo.step import ORDER\n",
    })
    assert cycles(import_graph(package)) == []


def test_a_file_that_does_not_parse_fails(tmp_path):
    package = write_package(tmp_path / "demo", {"__init__.py": "", "broken.py": "from demo import (\n"})
    with pytest.raises(SyntaxError):
        import_graph(package)


# The package itself

def test_no_module_of_the_package_imports_one_that_imports_it_back():
    graph = import_graph(ROOT / "suvira")
    print(f"imports: {len(graph)} modules, {sum(len(targets) for targets in graph.values())} imports")
    assert len(graph) > 40
    assert cycles(graph) == []


def test_every_step_has_a_folder_of_its_own():
    package = ROOT / "suvira"
    for step in ("stack", "fit", "mc", "spice", "drive", "kit"):
        assert (package / step / "__init__.py").is_file(), step
    top = sorted(path.stem for path in package.glob("*.py"))
    print(f"imports: top-level modules {', '.join(top)}")
    assert set(top) <= {"__init__", "__main__", "arguments", "cli", "config", "errors", "folders", "pending",
                        "provenance", "upstream", "values"}
