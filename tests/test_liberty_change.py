# ----------------------------------------------------------------------------
# test_liberty_change.py: Liberty tree comparison on small written libraries
# ----------------------------------------------------------------------------

import pytest

from conftest import bench_module

CORNER = "tt_025C_1v80"
SLEWS  = (0.01, 0.1, 0.5)
LOADS  = (0.0014, 0.01, 0.05)
KINDS  = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


liberty_change = bench_module("liberty_change.py", "liberty_change")


# ----------------------------------------------------------------------------
# Written libraries
# ----------------------------------------------------------------------------
def grid(base, slews=SLEWS, loads=LOADS, moved=None):
    """Table in ns whose values all differ; moved adds ns at (row, column)."""
    values = [[base + 0.01 * i + 0.001 * j for j in range(len(loads))]
              for i in range(len(slews))]
    for (i, j), step in (moved or {}).items():
        values[i][j] += step
    return slews, loads, values


def tables(**changed):
    """Tables of th22 pins A and B by (pin, kind), with changed ones replaced."""
    found = {(pin, kind): grid(0.1 * (n + 1) + 0.5 * m)
             for m, pin in enumerate("AB") for n, kind in enumerate(KINDS)}
    for name, table in changed.items():
        pin, kind = name.split("_", 1)
        found[(pin, kind)] = table
    return {name: table for name, table in found.items() if table is not None}


def numbers(values):
    return ", ".join(f"{v:.12g}" for v in values)


def library_text(cell, found):
    lines = [f'library ("tethra_{cell}") {{', '  time_unit : "1ns" ;',
             "  capacitive_load_unit (1, pf) ;", f'  cell ("{cell}") {{']
    for pin in "AB":
        lines.append(f'    pin ("{pin}") {{ direction : "input" ; }}')
    lines.append('    pin ("Z") { direction : "output" ;')
    for pin in "AB":
        lines += ["      timing () {", f'        related_pin : "{pin}" ;']
        for kind in KINDS:
            if (pin, kind) not in found:
                continue
            slews, loads, values = found[(pin, kind)]
            rows = ", ".join(f'"{numbers(row)}"' for row in values)
            lines += [f'        {kind} ("t") {{', f'          index_1 ("{numbers(slews)}") ;',
                      f'          index_2 ("{numbers(loads)}") ;',
                      f"          values ({rows}) ;", "        }"]
        lines.append("      }")
    return "\n".join(lines + ["    }", "  }", "}", ""])


def write(root, found, cell="th22", corner=CORNER):
    path = root / corner / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(cell, found))
    return path


def rows(tmp_path, **changed):
    write(tmp_path / "old", tables())
    write(tmp_path / "new", tables(**changed))
    return liberty_change.compare_trees(tmp_path / "old", tmp_path / "new")


def row(found, pin, edge):
    return next(r for r in found if (r.pin, r.edge) == (pin, edge))


def fails(tmp_path, capsys, *extra):
    code = liberty_change.main(["--old", str(tmp_path / "old"), "--new", str(tmp_path / "new"),
                                *extra])
    err = capsys.readouterr().err.strip().splitlines()
    assert code == 2 and len(err) == 1
    return err[0]


# ----------------------------------------------------------------------------
# Largest change
# ----------------------------------------------------------------------------
def test_identical_trees_change_nothing(tmp_path, capsys):
    found = rows(tmp_path)
    assert [(r.pin, r.edge) for r in found] == [("A", "rise"), ("A", "fall"),
                                                ("B", "rise"), ("B", "fall")]
    assert all(c.ps == 0 and c.points == 9 for r in found for c in r.changes().values())
    assert liberty_change.main(["--old", str(tmp_path / "old"),
                                "--new", str(tmp_path / "old")]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith(
        f"Largest change per corner: {CORNER} +0.000 ps (+0.00 %")


@pytest.mark.parametrize("larger, smaller", [("A", "B"), ("B", "A")])
def test_largest_arc_in_either_order(tmp_path, capsys, larger, smaller):
    base = {pin: 0.3 + 0.5 * "AB".index(pin) for pin in "AB"}
    changed = {f"{larger}_cell_fall": grid(base[larger], moved={(1, 1): -0.003}),
               f"{smaller}_cell_fall": grid(base[smaller], moved={(1, 1): 0.002})}
    found = rows(tmp_path, **changed)
    assert row(found, larger, "fall").delay.ps == pytest.approx(-3)
    assert row(found, smaller, "fall").delay.ps == pytest.approx(2)

    old_ps = (base[larger] + 0.011) * 1000
    assert liberty_change.main(["--old", str(tmp_path / "old"),
                                "--new", str(tmp_path / "new")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == (
        f"Largest change per corner: {CORNER} -3.000 ps (-{300 / old_ps:.2f} %, "
        f"th22 {larger} fall delay)")


@pytest.mark.parametrize("moved, where", [({(0, 0): 0.001, (2, 2): -0.0015}, (0.5, 0.05)),
                                          ({(0, 0): -0.0015, (2, 2): 0.001}, (0.01, 0.0014))])
def test_largest_point_in_either_order(tmp_path, moved, where):
    change = row(rows(tmp_path, A_rise_transition=grid(0.2, moved=moved)), "A", "rise").transition
    assert (change.ps, (change.slew, change.load)) == (pytest.approx(-1.5), where)


# ----------------------------------------------------------------------------
# Unequal grids
# ----------------------------------------------------------------------------
def test_refined_table_is_compared_at_common_points_only(tmp_path):
    old = grid(0.1, moved={(0, 2): 0.0005})[2]
    refined = ((0.01, 0.05, 0.1000000001, 0.5), LOADS, [old[0], [5.0] * 3, old[1], old[2]])
    change = row(rows(tmp_path, A_cell_rise=refined), "A", "rise").delay
    assert (change.points, change.ps, change.slew, change.load) == (
        9, pytest.approx(0.5), 0.01, 0.05)


def test_off_grid_values_are_never_interpolated(tmp_path):
    shifted = grid(0.1, slews=(0.01, 0.11, 0.5), moved={(1, 0): 0.05, (2, 1): 0.001})
    change = row(rows(tmp_path, A_cell_rise=shifted), "A", "rise").delay
    assert (change.points, change.ps, change.slew, change.load) == (
        6, pytest.approx(1), 0.5, 0.01)


def test_tables_without_a_common_point_fail(tmp_path, capsys):
    write(tmp_path / "old", tables())
    write(tmp_path / "new", tables(B_fall_transition=grid(0.8, loads=(0.002, 0.02))))
    assert fails(tmp_path, capsys).endswith(
        f"new/{CORNER}/th22.lib: cell th22, pin B, fall_transition: no index point in common "
        f"with {tmp_path}/old/{CORNER}/th22.lib")


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("side, other", [("new", "old"), ("old", "new")])
def test_missing_table_fails(tmp_path, capsys, side, other):
    write(tmp_path / other, tables())
    write(tmp_path / side, tables(B_cell_fall=None, B_fall_transition=None))
    assert fails(tmp_path, capsys) == (
        f"liberty_change: {tmp_path}/{side}/{CORNER}/th22.lib: cell th22, pin B, cell_fall: "
        f"absent, although {tmp_path}/{other}/{CORNER}/th22.lib holds it")


def test_half_an_arc_fails(tmp_path, capsys):
    write(tmp_path / "old", tables(A_rise_transition=None))
    write(tmp_path / "new", tables())
    assert fails(tmp_path, capsys).endswith(
        "th22.lib: cell th22, pin A, rise_transition: absent, although cell_rise is present")


def test_missing_cell_file_fails(tmp_path, capsys):
    write(tmp_path / "old", tables())
    write(tmp_path / "new", tables())
    write(tmp_path / "old", tables(), cell="th12")
    assert fails(tmp_path, capsys) == (
        f"liberty_change: {tmp_path}/new/{CORNER}/th12.lib: cell th12: no such file, "
        f"although {tmp_path}/old/{CORNER}/th12.lib exists")
    assert fails(tmp_path, capsys, "--cells", "th33") == (
        f"liberty_change: cell th33: no th33.lib under {tmp_path}/old or {tmp_path}/new")


@pytest.mark.parametrize("garble, problem", [
    (lambda text: text[:len(text) // 2],         "cell th22: does not parse"),
    (lambda text: text.replace("0.111", "0.1x1", 1), "cell th22, pin A, cell_rise: values holds"),
    (lambda text: text.replace("0.101, ", "", 1),    "cell th22, pin A, cell_rise: values are not"),
])
def test_garbled_file_fails(tmp_path, capsys, garble, problem):
    write(tmp_path / "old", tables())
    path = write(tmp_path / "new", tables())
    path.write_text(garble(path.read_text()))
    assert fails(tmp_path, capsys).startswith(f"liberty_change: {path}: {problem}")


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("new, ps, percent", [(0.1025,    "+2.500", "+2.50"),
                                              (0.1024949, "+2.495", "+2.49"),
                                              (0.1024951, "+2.495", "+2.50")])
def test_percentage_printout(tmp_path, capsys, new, ps, percent):
    old = ((0.01,), (0.0014,), [[0.1]])
    write(tmp_path / "old", tables(A_cell_rise=old))
    write(tmp_path / "new", tables(A_cell_rise=((0.01,), (0.0014,), [[new]])))
    change = row(liberty_change.compare_trees(tmp_path / "old", tmp_path / "new"),
                 "A", "rise").delay
    assert change.ps == pytest.approx((new - 0.1) * 1000)
    assert change.percent == pytest.approx((new - 0.1) / 0.1 * 100)
    if new == 0.1025:
        assert (change.ps, change.percent) == (pytest.approx(2.5), pytest.approx(2.5))

    assert liberty_change.main(["--old", str(tmp_path / "old"), "--new", str(tmp_path / "new"),
                                "--markdown"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("| Cell | Corner | Arc | Delay ps | Delay % |")
    assert lines[4].startswith(f"| th22 | {CORNER} | A rise | {ps} | {percent} | "
                               f"(0.01, 0.0014) | 1 |")
