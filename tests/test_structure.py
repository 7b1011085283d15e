# ----------------------------------------------------------------------------
# test_structure.py: stage boundaries of the package
# ----------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
PACKAGE  = ROOT / "tethra"
MAX_LINES_BUILD = 200

# The command line is the one place that starts a build.
BUILD_IMPORTERS = {"cli"}


def imports(source):
    """Tethra modules that a source imports, and the names it takes from each."""
    tree = ast.parse(source)
    modules, names, aliases = set(), [], {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.startswith("tethra."):
                    module = alias.name.split(".")[1]
                    modules.add(module)
                    aliases[alias.asname or alias.name] = module
        elif isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "tethra":
                for alias in node.names:
                    modules.add(alias.name)
                    aliases[alias.asname or alias.name] = alias.name
            elif node.module.startswith("tethra."):
                module = node.module.split(".")[1]
                modules.add(module)
                names += [(module, alias.name) for alias in node.names]
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) \
                and node.value.id in aliases:
            names.append((aliases[node.value.id], node.attr))
    return modules, names


def private(names):
    return sorted({f"{module}.{name}" for module, name in names
                   if name.startswith("_") and not name.startswith("__")})


def sources():
    return sorted(PACKAGE.glob("*.py"))


# ----------------------------------------------------------------------------
# The checker itself
# ----------------------------------------------------------------------------
def test_checker_finds_both_kinds_of_private_use():
    source = ("from tethra import decks\nfrom tethra.tables import _grid\n"
              "import tethra.refine as refine\nx = decks._point(1)\ny = refine.MAX_ADDED\n")
    modules, names = imports(source)
    assert modules == {"decks", "tables", "refine"}
    assert private(names) == ["decks._point", "tables._grid"]


def test_checker_refuses_garbled_source():
    with pytest.raises(SyntaxError):
        imports("from tethra import (decks\n")


# ----------------------------------------------------------------------------
# The package
# ----------------------------------------------------------------------------
def test_build_only_orchestrates():
    lines = (PACKAGE / "build.py").read_text().splitlines()
    assert len(lines) < MAX_LINES_BUILD, f"build.py has {len(lines)} lines"


@pytest.mark.parametrize("path", sources(), ids=lambda p: p.name)
def test_no_stage_imports_build(path):
    modules, _ = imports(path.read_text())
    if path.stem not in BUILD_IMPORTERS:
        assert "build" not in modules, f"{path.name} imports tethra.build"


@pytest.mark.parametrize("path", sources() + sorted((ROOT / "bench").glob("*.py"))
                         + sorted((ROOT / "tests").glob("test_*.py")), ids=lambda p: p.name)
def test_no_module_uses_another_modules_private_names(path):
    _, names = imports(path.read_text())
    foreign = [n for n in private(names) if n.split(".")[0] != path.stem]
    assert foreign == [], f"{path.name} uses {', '.join(foreign)}"


def test_import_lists_of_the_stages():
    """The imports of every stage module, so that a new edge shows in review."""
    graph = {path.stem: sorted(imports(path.read_text())[0]) for path in sources()}
    assert graph["tables"] == ["decks"]
    assert graph["refine"] == ["decks", "ngspice", "tables"]
    assert graph["pending"] == []
    assert graph["walk"] == ["gates"]
    assert "build" in graph["cli"]
    assert [name for name, modules in graph.items() if "build" in modules] == ["cli"]


@pytest.mark.parametrize("path", sorted((ROOT / "bench").glob("*.py")), ids=lambda p: p.name)
def test_bench_scripts_name_only_what_the_package_has(path):
    """Every tethra.MODULE.NAME a bench script uses exists, so a split cannot strand it."""
    import importlib
    _, names = imports(path.read_text())
    absent = [f"{module}.{name}" for module, name in names
              if not hasattr(importlib.import_module(f"tethra.{module}"), name)]
    assert absent == [], f"{path.name} uses {', '.join(absent)}"


# ----------------------------------------------------------------------------
# Continuous integration
# ----------------------------------------------------------------------------
def test_ci_installs_every_debian_tool_that_the_tests_run():
    """patch applies the planted faults and iverilog runs the Verilog views."""
    script = (ROOT / ".ci" / "run").read_text()
    loop = next(line for line in script.splitlines() if line.startswith("for tool in make"))
    tools = loop.split(" in ", 1)[1].split(";")[0].split()
    assert {"make", "git", "iverilog", "patch"} <= set(tools), loop
    readme = (ROOT / "README.md").read_text()
    for tool in ("patch", "iverilog"):
        assert f"Debian ({tool})" in readme, tool
