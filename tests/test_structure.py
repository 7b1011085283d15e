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


def bound_names(source):
    """Names that a source binds: arguments, assignment and loop targets."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.arg):
            found.add(node.arg)
        elif isinstance(node, ast.Name) and isinstance(node.ctx, ast.Store):
            found.add(node.id)
    return found


def test_build_names_cells_and_configurations_apart():
    """name and names could mean a cell or a configuration, and cfgs stood beside
    configs for the same list."""
    source = (PACKAGE / "build.py").read_text()
    assert not bound_names(source) & {"name", "names", "cfgs"}
    assert bound_names("def f(name, cfgs):\n    for names in x:\n        pass\n") == \
        {"name", "cfgs", "names"}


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
# One home for each idea
# ----------------------------------------------------------------------------
PROBE_NAMES = {"held_states", "fighting_changes", "probe_walk", "_toward", "_label", "_probe",
               "_width_echo", "template_text", "probe_widths", "step_times", "flip_probe", "_dc",
               "hold_probe", "restore", "FIGHT_STEP", "WALK_STEP", "DIGITS"}


def definitions(source):
    """(qualified name, node) of every function and class, and the names that the
    module assigns at its top level."""
    tree = ast.parse(source)
    found, assigned = [], set()

    def visit(node, prefix):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.FunctionDef, ast.ClassDef)):
                name = f"{prefix}{child.name}"
                found.append((name, child))
                visit(child, f"{name}.")
    visit(tree, "")
    for node in tree.body:
        targets = node.targets if isinstance(node, ast.Assign) else \
            [node.target] if isinstance(node, ast.AnnAssign) else []
        assigned |= {t.id for t in targets if isinstance(t, ast.Name)}
    return found, assigned


def pwl_writers(source):
    """Functions holding an f-string that starts a PWL list ("0 LEVEL") or alters a
    source's [pwl]."""
    found = set()
    for name, node in definitions(source)[0]:
        for inner in ast.walk(node):
            if isinstance(inner, ast.JoinedStr):
                text = "".join(v.value for v in inner.values
                               if isinstance(v, ast.Constant) and isinstance(v.value, str))
                first = inner.values[0] if inner.values else None
                starts = isinstance(first, ast.Constant) and str(first.value).startswith("0 ")
                if starts or "[pwl]" in text:
                    found.add(name)
    # a method's f-string also lies in its class: keep the innermost name
    return sorted(n for n in found if not any(m.startswith(f"{n}.") for m in found))


def test_definitions_and_pwl_writers_of_a_sample():
    source = ('X = 1\nclass S:\n    def pwl(self, v):\n        return f"0 {v}"\n'
              'def alter(pin, text):\n    return f"alter @v{pin}[pwl] = [ {text} ]"\n'
              'def other(v):\n    return f"{v} 0 "\n')
    found, assigned = definitions(source)
    assert [name for name, _ in found] == ["S", "S.pwl", "alter", "other"]
    assert assigned == {"X"}
    assert pwl_writers(source) == ["S.pwl", "alter"]
    with pytest.raises(SyntaxError):
        pwl_writers("def pwl(:\n")


def test_keeper_holds_no_probe_text_or_held_state_theory():
    found, assigned = definitions((PACKAGE / "keeper.py").read_text())
    defined = {name for name, _ in found} | assigned
    assert defined & PROBE_NAMES == set()


def test_only_the_stimulus_type_writes_pwl_text():
    writers = [f"{path.stem}.{name}" for path in sources()
               for name in pwl_writers(path.read_text())]
    assert writers == ["decks.Stimulus.pwl"]


def test_screening_has_no_slowest_pick_of_its_own():
    found, _ = definitions((PACKAGE / "screening.py").read_text())
    assert [name for name, _ in found if "slowest" in name.lower()] == []
    _, names = imports((PACKAGE / "screening.py").read_text())
    assert ("tables", "slowest_side") in names


def test_one_cell_centre_function():
    found = [f"{path.stem}.{name}" for path in sources()
             for name, _ in definitions(path.read_text())[0] if "centres" in name]
    assert found == ["decks.cell_centres"]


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
