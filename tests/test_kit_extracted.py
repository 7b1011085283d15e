# ----------------------------------------------------------------------------
# test_kit_extracted.py: kit table figures of the extraction bench
# ----------------------------------------------------------------------------

import pytest

from conftest import bench_module
from tethra import decks, gates

CELL   = "sky130_fd_sc_hd__nor2_1"
OTHER  = "sky130_fd_sc_hd__inv_2"
SLEWS  = (0.1, 0.2, 0.4)
LOADS  = (0.001, 0.002, 0.006)
# every corner of every cell differs
VALUES = ((1, 2, 4), (3, 5, 9), (6, 10, 20))
NAMES  = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


bench = bench_module("kit_extracted.py", "kit_extracted")


# ----------------------------------------------------------------------------
# Written cell groups
# ----------------------------------------------------------------------------
def numbers(values):
    return ", ".join(f"{v:g}" for v in values)


def table_text(name, values=VALUES):
    rows = ", \\\n".join(f'"{numbers(row)}"' for row in values)
    return (f'{name} ("del_1_3_3") {{\n'
            f'    index_1("{numbers(SLEWS)}");\n'
            f'    index_2("{numbers(LOADS)}");\n'
            f'    values({rows});\n'
            f'}}\n')


def cell_text(name=CELL, pins=("A", "B"), garbled=None, absent=None):
    """A cell group in the kit's layout; garbled replaces the values of one table and
    absent leaves one table out, each given as (pin, table name)."""
    timing = ""
    for pin in pins:
        groups = "".join(table_text(table, garbled[1] if garbled and garbled[0] == (pin, table)
                                    else VALUES)
                         for table in NAMES if (pin, table) != absent)
        timing += f'timing () {{\nrelated_pin : "{pin}";\n{groups}}}\n'
    inputs = "".join(f'pin ("{pin}") {{\ndirection : "input";\n}}\n' for pin in pins)
    return (f'    cell ("{name}") {{\n{inputs}'
            f'pin ("Y") {{\ndirection : "output";\n{timing}}}\n}}\n')


def library_lines(*groups):
    return ('library ("kit") {\ntime_unit : "1ns";\n' + "".join(groups) + "}\n").splitlines(True)


def tables_of(text=None):
    return bench.cell_tables(text or cell_text(), CELL, "kit.lib")


def one_line_error(call, *args):
    with pytest.raises(bench.BenchError) as caught:
        call(*args)
    text = str(caught.value)
    assert "\n" not in text
    return text


# ----------------------------------------------------------------------------
# Kit table reading
# ----------------------------------------------------------------------------
def test_cell_group_stops_after_its_closing_brace():
    def lines():
        yield from library_lines(cell_text(OTHER, ("A",)), cell_text())
        raise AssertionError("read past the cell's group")

    text = bench.cell_group(lines(), CELL, "kit.lib")
    assert text.lstrip().startswith(f'cell ("{CELL}")')
    assert OTHER not in text
    assert text.rstrip().endswith("}")


def test_cell_tables_by_related_pin():
    found = tables_of()
    assert sorted(found) == sorted((pin, name) for pin in "AB" for name in NAMES)
    table = found[("B", "cell_fall")]
    assert (table.slews, table.loads) == (list(SLEWS), list(LOADS))
    assert table.values == [list(row) for row in VALUES]


def test_missing_cell_fails_with_one_line():
    text = one_line_error(bench.cell_group, library_lines(cell_text(OTHER, ("A",))), CELL,
                          "kit.lib")
    assert text == f"kit.lib: no cell {CELL}"


def test_unclosed_cell_group_fails():
    lines = library_lines(cell_text())[:-3]
    text = one_line_error(bench.cell_group, lines, CELL, "kit.lib")
    assert text == f"kit.lib: cell {CELL} has no closing brace"


@pytest.mark.parametrize("values", [
    ((1, 2, 4), (3, 5, 9, 11), (6, 10, 20)),   # a row one value long
    ((1, 2, 4), (3, 5, 9)),                      # one row short
], ids=["long-row", "short-table"])
def test_garbled_kit_table_fails_with_one_line(values):
    text = one_line_error(tables_of, cell_text(garbled=(("B", "fall_transition"), values)))
    assert "pin B, fall_transition" in text
    assert "values are not 3 rows of 3" in text


def test_absent_kit_table_fails():
    text = one_line_error(tables_of, cell_text(absent=("A", "rise_transition")))
    assert "pin A, rise_transition: 0 groups where one is expected" in text


def test_unparsable_cell_group_fails():
    text = one_line_error(tables_of, cell_text().replace("values(", "values(\n(", 1))
    assert "does not parse" in text


def test_kit_file_read_by_path(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text("".join(library_lines(cell_text(OTHER, ("A",)), cell_text())))
    assert sorted(bench.kit_tables(path, OTHER)) == [("A", name) for name in sorted(NAMES)]
    assert bench.kit_tables(path, CELL)[("A", "cell_rise")].values[2] == [6, 10, 20]
    text = one_line_error(bench.kit_tables, tmp_path / "none.lib", CELL)
    assert "cannot be read" in text


def test_missing_committed_liberty_fails(tmp_path):
    text = one_line_error(bench.plain_tables, tmp_path / "tt_025C_1v80" / f"{CELL}.lib", CELL)
    assert text.startswith("no committed Liberty ")


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------
def test_lookup_between_points_of_the_last_interval():
    # slew 0.35 and load 0.005 lie 3/4 along the last interval of each axis:
    # 1/16 * 5 + 3/16 * 10 + 3/16 * 9 + 9/16 * 20 = 15.125
    table = tables_of()[("A", "cell_rise")]
    assert bench.lookup(table, 0.35, 0.005) == pytest.approx(15.125)


def test_lookup_past_both_ends():
    # past the high end: d = 1.5 along the last intervals
    # 1/4 * 5 - 3/4 * 10 - 3/4 * 9 + 9/4 * 20 = 32
    table = tables_of()[("A", "cell_rise")]
    assert bench.lookup(table, 0.5, 0.008) == pytest.approx(32.0)
    # below the low end: d = -0.5 along the first intervals
    # 9/4 * 1 - 3/4 * 3 - 3/4 * 2 + 1/4 * 5 = -0.25
    assert bench.lookup(table, 0.05, 0.0005) == pytest.approx(-0.25)


def test_lookup_on_a_grid_point_is_the_value():
    table = tables_of()[("A", "cell_rise")]
    assert bench.lookup(table, 0.2, 0.006) == pytest.approx(9)
    assert bench.grid_value(table, 0.2, 0.006, "lib") == 9


def test_grid_value_off_the_grid_fails():
    table = tables_of()[("A", "cell_rise")]
    text = one_line_error(bench.grid_value, table, 0.2, 0.0061, "own.lib: cell_rise A")
    assert text == "own.lib: cell_rise A: (0.2 ns, 0.0061 pF) is not a point of its grid"


# ----------------------------------------------------------------------------
# Sample and own values
# ----------------------------------------------------------------------------
def test_sample_takes_index_1_3_5_of_each_axis():
    slews = (0.01, 0.0192, 0.0368, 0.0707, 0.136, 0.261, 0.5)
    loads = (1.4, 2.54, 4.61, 8.37, 15.2, 27.6, 50.0)
    assert bench.sample_axes(slews, loads, "3x3") == ((0.0192, 0.0707, 0.261), (2.54, 8.37, 27.6))
    assert bench.sample_axes(slews, loads, "grid") == (slews, loads)


def test_sample_needs_six_values_on_each_axis():
    six = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0)
    assert bench.sample_axes(six, six, "3x3") == ((2.0, 4.0, 6.0), (2.0, 4.0, 6.0))
    text = one_line_error(bench.sample_axes, six, six[:5], "3x3")
    assert text == "sample 3x3 takes load index 5, but the grid has 5 loads"


def test_arcs_need_one_side_state():
    bench.check_arcs(gates.gate(CELL))
    text = one_line_error(bench.check_arcs, gates.gate("th34w2"))
    assert text.startswith("th34w2 A rise has ")


def test_plain_values_read_at_grid_points():
    found = tables_of()
    values = bench.plain_values(gates.gate(CELL), found, (0.4,), (1.0, 6.0), "own.lib")
    assert len(values) == 2 * 4 * 2
    assert values[("A", "cell_fall", 0.4, 6.0)] == 20
    assert values[("B", "rise_transition", 0.4, 1.0)] == 6
    del found[("B", "cell_rise")]
    text = one_line_error(bench.plain_values, gates.gate(CELL), found, (0.4,), (1.0,), "own.lib")
    assert text == "own.lib: no cell_rise table of pin B"


def test_extracted_values_by_output_edge():
    gate = gates.gate(OTHER)
    points = decks.grid_points(gate, (0.1,), (2.0,))
    measured = {p.id: (10e-12 if p.arc.input_edge == "rise" else 30e-12, 20e-12) for p in points}
    values = bench.extracted_values(points, measured, OTHER)
    assert values[("A", "cell_fall", 0.1, 2.0)] == pytest.approx(0.01)
    assert values[("A", "cell_rise", 0.1, 2.0)] == pytest.approx(0.03)
    assert values[("A", "fall_transition", 0.1, 2.0)] == pytest.approx(0.02)
    del measured[points[1].id]
    text = one_line_error(bench.extracted_values, points, measured, OTHER)
    assert text == f"{OTHER}: point {points[1].id} has no record"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def entry(own, kit=1.0, load=2.0):
    return bench.Entry("A", "cell_rise", 0.1, load, own, kit)


def test_error_is_relative_to_the_kits_magnitude():
    assert entry(1.1).error == pytest.approx(0.1)
    assert entry(0.9).error == pytest.approx(-0.1)
    assert entry(-0.1, -0.2).error == pytest.approx(0.5)


def test_entries_against_kit_values():
    kit = tables_of()
    found = bench.entries({("A", "cell_rise", 0.35, 5.0): 16.335}, kit, "own")
    assert found[0].kit == pytest.approx(15.125)
    assert found[0].error == pytest.approx(0.08)
    text = one_line_error(bench.entries, {("C", "cell_rise", 0.35, 5.0): 1.0}, kit, "own")
    assert text == "own: kit has no cell_rise table of pin C"


def test_kit_axis_out_of_order_fails():
    kit = tables_of(cell_text().replace("0.1, 0.2, 0.4", "0.1, 0.4, 0.2", 1))
    text = one_line_error(bench.entries, {("A", "cell_rise", 0.1, 1.0): 0.1}, kit, "own")
    assert text == "own: kit cell_rise of pin A: index_1 is not strictly increasing"


def test_zero_kit_value_fails():
    kit = tables_of()
    kit[("A", "cell_rise")].values[0][0] = 0
    text = one_line_error(bench.entries, {("A", "cell_rise", 0.1, 1.0): 0.1}, kit, "own")
    assert text == "own: kit cell_rise of pin A is 0 at (0.1 ns, 1 fF)"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)], ids=["forward", "reverse"])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    found = [entry(1.1, load=1.0), entry(0.7, load=2.0), entry(1.2, load=3.0)]
    found = [found[k] for k in order]
    assert bench.worst(found).load == 2.0
    assert bench.median_error(found) == pytest.approx(0.2)


def test_worst_tie_goes_to_the_first():
    assert bench.worst([entry(1.2, load=1.0), entry(0.8, load=2.0)]).load == 1.0
    assert bench.worst([entry(0.8, load=2.0), entry(1.2, load=1.0)]).load == 2.0


def test_median_of_an_even_count_and_of_none():
    assert bench.median_error([entry(1.1), entry(0.7)]) == pytest.approx(0.2)
    assert one_line_error(bench.median_error, []) == "no entries to take a median of"
    assert one_line_error(bench.worst, []) == "no entries to pick a worst from"


def rows():
    return {"tt_025C_1v80": [bench.Row(OTHER, [entry(1.05), entry(0.9)],
                                       [entry(1.3), entry(1.1)]),
                             bench.Row(CELL, [entry(1.01)], [entry(0.8)])]}


def test_corner_table_names_medians_and_worst():
    lines = bench.corner_table("tt_025C_1v80", "signoff-typical", rows()["tt_025C_1v80"])
    assert lines[0] == "tt_025C_1v80 (signoff-typical): |error| against the kit's tables"
    assert lines[2].split()[:4] == [OTHER, "2", "7.5", "%"]
    assert "-10.0 % cell_rise A (0.1 ns, 2 fF)" in lines[2]
    assert lines[2].endswith("+30.0 % cell_rise A (0.1 ns, 2 fF)")
    assert lines[3].split()[:6] == [CELL, "1", "1.0", "%", "20.0", "%"]


def test_corner_table_refuses_unequal_entry_counts():
    row = bench.Row(OTHER, [entry(1.05)], [entry(1.3), entry(1.1)])
    text = one_line_error(bench.corner_table, "tt_025C_1v80", "signoff-typical", [row])
    assert text == f"tt_025C_1v80 {OTHER}: 1 plain entries but 2 extracted ones"


def test_corner_medians_over_both_cells_with_the_bounds():
    lines = bench.corner_medians(rows())
    assert lines[2].split() == ["tt_025C_1v80", "3", "5.0", "%", "25", "%", "20.0", "%", "10", "%"]
    assert "25 % for a plain netlist and 10 % for an extracted one" in lines[-1]


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
def script(tmp_path, body):
    path = tmp_path / "signoff"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


def test_missing_signoff_fails_with_one_line(tmp_path):
    text = one_line_error(bench.extract, [CELL], tmp_path / "to", tmp_path / "out", 1,
                          tmp_path / "absent" / "signoff")
    assert "cannot be started" in text


def test_failed_extraction_fails_with_its_last_line(tmp_path):
    program = script(tmp_path, 'echo "reading" >&2\necho "no layout of cell nokit_x" >&2\nexit 3')
    text = one_line_error(bench.extract, [CELL], tmp_path / "to", tmp_path / "out", 1, program)
    assert text == f"{program} extract failed with exit 3: no layout of cell nokit_x"


def test_extraction_that_writes_no_netlist_fails(tmp_path):
    to = tmp_path / "to"
    program = script(tmp_path, f'mkdir -p {to}\ntouch {to}/{OTHER}.spice')
    text = one_line_error(bench.extract, [OTHER, CELL], to, tmp_path / "out", 1, program)
    assert text == f"{program} extract wrote no {to / f'{CELL}.spice'}"
    assert bench.extract([OTHER], to, tmp_path / "out", 1, program) == \
        {OTHER: to / f"{OTHER}.spice"}
