# ----------------------------------------------------------------------------
# test_reference.py: own kit-cell tables against the kit's
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path

import numpy
import pytest

from tethra import reference
from tethra.reference import Entry, ReferenceError

ROOT        = Path(__file__).resolve().parent.parent
CASES       = ROOT / "tests" / "cases" / "reference"
TYPICAL     = CASES / "reference.tt_025C_1v80.csv"
FAST        = CASES / "reference.ff_n40C_1v95.csv"
HEADER      = "cell,arc,timing_type,table,index,own_ps,kit_ps"
INV_2       = "sky130_fd_sc_hd__inv_2"
NOR2_1      = "sky130_fd_sc_hd__nor2_1"
RUN         = "signoff run signoff/tethra.toml on the test cases"
ARC         = f"{INV_2},A->Y,combinational,"
GOOD_ROW    = f"{ARC}cell_rise,0 0,104,100"


def write_case(folder: Path, text: str, corner: str = "tt_025C_1v80") -> Path:
    path = folder / f"reference.{corner}.csv"
    path.write_text(text)
    return path


def reversed_case(folder: Path, source: Path) -> Path:
    header, *rows = source.read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    return write_case(folder, "\n".join([header, *reversed(rows)]) + "\n",
                      source.name.split(".")[1])


def arc_row(result, cell, arc, edge):
    rows = [row for row in result.arcs if (row.cell, row.arc, row.edge) == (cell, arc, edge)]
    assert len(rows) == 1
    return rows[0]


def entry(own_ps, kit_ps, table="cell_rise", index=(0, 0)):
    return Entry("tt_025C_1v80", INV_2, "A->Y", "combinational", table, index, own_ps, kit_ps)


# ----------------------------------------------------------------------------
# Errors, medians and worst entries
# ----------------------------------------------------------------------------
def test_error_is_signed_relative_to_kit_magnitude():
    assert reference.error(entry(97, 100)) == pytest.approx(-0.03)
    assert reference.error(entry(110, 100)) == pytest.approx(0.1)
    assert reference.error(entry(-90, -100)) == pytest.approx(0.1)


def test_case_file_reads_every_row():
    entries = reference.read(TYPICAL)
    assert len(entries) == 15
    assert {item.corner for item in entries} == {"tt_025C_1v80"}
    first = entries[0]
    assert (first.cell, first.arc, first.timing_type, first.table, first.index) == \
           (INV_2, "A->Y", "combinational", "cell_rise", (0, 0))
    assert (first.own_ps, first.kit_ps, first.line) == (104.0, 100.0, 2)


def test_arc_medians_and_worst_in_both_orders(tmp_path):
    forward  = reference.summary(reference.read(TYPICAL))
    backward = reference.summary(reference.read(reversed_case(tmp_path, TYPICAL)))
    assert forward == backward

    rise = arc_row(forward, INV_2, "A->Y", "rise")
    assert rise.delay.median == pytest.approx(0.04)
    assert rise.delay.worst == pytest.approx(0.10)
    assert (rise.delay.worst_table, rise.delay.worst_index) == ("cell_rise", (1, 0))
    assert rise.transition.median == pytest.approx(0.03)
    assert rise.transition.worst == pytest.approx(0.04)
    assert rise.transition.worst_index == (0, 1)
    assert (rise.delay_count, rise.transition_count) == (3, 2)


def test_negative_worst_keeps_its_sign(tmp_path):
    for path in (TYPICAL, reversed_case(tmp_path, TYPICAL)):
        fall = arc_row(reference.summary(reference.read(path)), INV_2, "A->Y", "fall")
        assert fall.delay.worst == pytest.approx(-0.20)
        assert fall.delay.worst_index == (1, 1)
        assert fall.transition.worst == pytest.approx(-0.05)
        assert fall.transition.worst_index == (1, 1)


@pytest.mark.parametrize("first, second, worst", [
    ((105, (0, 0)), (94, (1, 1)), -0.06),
    ((94, (1, 1)), (105, (0, 0)), -0.06),
    ((106, (0, 0)), (95, (1, 1)), 0.06),
    ((95, (1, 1)), (106, (0, 0)), 0.06),
])
def test_worst_pick_with_unequal_errors_in_both_orders(first, second, worst):
    picked = reference.spread([entry(first[0], 100, index=first[1]),
                               entry(second[0], 100, index=second[1])])
    assert picked.worst == pytest.approx(worst)
    assert picked.median == pytest.approx(0.055)


def test_worst_pick_on_equal_errors_does_not_follow_row_order():
    rows   = [entry(105, 100, index=(1, 1)), entry(95, 100, index=(0, 1))]
    picked = {reference.spread(order).worst_index for order in (rows, rows[::-1])}
    assert picked == {(0, 1)}


def test_median_of_even_count_is_mean_of_middle_two():
    fall = arc_row(reference.summary(reference.read(TYPICAL)), INV_2, "A->Y", "fall")
    assert fall.delay_count == 4
    assert fall.delay.median == pytest.approx(0.04)
    assert fall.delay.median == pytest.approx(float(numpy.median([0.03, 0.02, 0.05, 0.20])))


def test_cell_and_corner_medians():
    result = reference.summary(reference.read(TYPICAL) + reference.read(FAST))
    cells  = {(row.corner, row.cell): row for row in result.cells}
    assert cells["tt_025C_1v80", INV_2].count == 11
    assert cells["tt_025C_1v80", INV_2].median == pytest.approx(0.04)
    assert cells["tt_025C_1v80", NOR2_1].count == 4
    assert cells["tt_025C_1v80", NOR2_1].median == pytest.approx(0.075)

    corners = {row.corner: row for row in result.corners}
    assert [row.corner for row in result.corners] == ["tt_025C_1v80", "ff_n40C_1v95"]
    assert (corners["tt_025C_1v80"].count, corners["tt_025C_1v80"].constraints) == (15, 0)
    assert corners["tt_025C_1v80"].median == pytest.approx(0.04)
    assert corners["ff_n40C_1v95"].median == pytest.approx(0.05)
    assert result.constraints == []


def test_constraints_are_counted_apart(tmp_path):
    path   = write_case(tmp_path, "\n".join([
        HEADER,
        GOOD_ROW,
        f"{INV_2},A->Y,combinational,cell_rise,0 1,103,100",
        f"{INV_2},D->CLK,setup_rising,rise_constraint,0 0,150,100",
    ]) + "\n")
    result = reference.summary(reference.read(path))
    rise   = arc_row(result, INV_2, "A->Y", "rise")
    assert rise.delay.median == pytest.approx(0.035)
    assert rise.delay_count == 2

    assert len(result.constraints) == 1
    assert result.constraints[0].table == "rise_constraint"
    assert result.constraints[0].spread.worst == pytest.approx(0.5)
    corner = result.corners[0]
    assert (corner.count, corner.constraints) == (2, 1)
    assert corner.median == pytest.approx(0.035)
    assert corner.all_median == pytest.approx(0.04)
    assert [row.constraints for row in result.cells] == [1]


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def tail(row: str) -> str:
    return f"{HEADER}\n{GOOD_ROW}\n{row}\n"


GARBLED = {
    "empty":               ("", 1, "empty file"),
    "blank only":          ("\n\n", 1, "empty file"),
    "header short":        (f"{HEADER.rsplit(',', 1)[0]}\n{GOOD_ROW}\n", 1, "header is not"),
    "header renamed":      (f"{HEADER[:-3]}\n{GOOD_ROW}\n", 1, "header is not"),
    "header only":         (f"{HEADER}\n", 1, "no entries"),
    "fields short":        (tail(f"{ARC}cell_rise,0 1,104"), 3, "6 fields"),
    "fields long":         (tail(f"{ARC}cell_rise,0 1,104,100,1"), 3, "8 fields"),
    "blank line":          (tail(f"\n{ARC}cell_rise,0 1,104,100"), 3, "0 fields"),
    "trailing blank line": (tail(""), 3, "0 fields"),
    "bad quoting":         (tail(f'{INV_2},"A->Y"x,combinational,cell_rise,0 1,1,1'), 3,
                            "not a CSV row"),
    "own word":            (tail(f"{ARC}cell_rise,0 1,fast,100"), 3, "'fast' is not a number"),
    "own empty":           (tail(f"{ARC}cell_rise,0 1,,100"), 3, "own_ps '' is not a number"),
    "own nan":             (tail(f"{ARC}cell_rise,0 1,nan,100"), 3, "'nan' is not a number"),
    "own inf":             (tail(f"{ARC}cell_rise,0 1,inf,100"), 3, "'inf' is not a number"),
    "kit overflow":        (tail(f"{ARC}cell_rise,0 1,1,1e999"), 3, "'1e999' is not finite"),
    "kit two points":      (tail(f"{ARC}cell_rise,0 1,1,1.0.0"), 3, "'1.0.0' is not a number"),
    "kit zero":            (tail(f"{ARC}cell_rise,0 1,104,0"), 3, "kit_ps '0' is zero"),
    "kit negative zero":   (tail(f"{ARC}cell_rise,0 1,104,-0.0"), 3, "'-0.0' is zero"),
    "kit under floor":     (tail(f"{ARC}cell_rise,0 1,104,9.9e-16"), 3, "'9.9e-16' is zero"),
    "index one number":    (tail(f"{ARC}cell_rise,2,104,100"), 3, "index '2' is not"),
    "index three numbers": (tail(f"{ARC}cell_rise,2 3 4,104,100"), 3, "'2 3 4' is not"),
    "index negative":      (tail(f"{ARC}cell_rise,2 -1,104,100"), 3, "'2 -1' is not"),
    "index fraction":      (tail(f"{ARC}cell_rise,2.0 3,104,100"), 3, "'2.0 3' is not"),
    "index word":          (tail(f"{ARC}cell_rise,i j,104,100"), 3, "'i j' is not"),
    "table unknown":       (tail(f"{ARC}cell_delay,0 1,104,100"), 3, "'cell_delay' is neither"),
    "table bare suffix":   (tail(f"{ARC}_constraint,0 1,104,100"), 3, "'_constraint' is neither"),
    "table power":         (tail(f"{ARC}rise_power,0 1,104,100"), 3, "'rise_power' is neither"),
    "cell empty":          (tail(",A->Y,combinational,cell_rise,0 1,104,100"), 3, "empty cell"),
    "repeated entry":      (tail(f"{ARC}cell_fall,0 0,50,50\n{GOOD_ROW}"), 4, "repeats line 2"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails_naming_file_and_line(tmp_path, name):
    text, line, reason = GARBLED[name]
    path = write_case(tmp_path, text)
    with pytest.raises(ReferenceError) as caught:
        reference.read(path)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}:{line}: ")
    assert reason in message


def test_repeated_entry_names_the_first_line(tmp_path):
    with pytest.raises(ReferenceError, match=r":4: .* repeats line 2$"):
        reference.read(write_case(tmp_path, GARBLED["repeated entry"][0]))


def test_missing_file_fails_naming_file_and_line(tmp_path):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    with pytest.raises(ReferenceError) as caught:
        reference.read(path)
    assert str(caught.value) == f"{path}:1: no such file"


def test_file_name_without_corner_fails(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(HEADER + "\n" + GOOD_ROW + "\n")
    with pytest.raises(ReferenceError, match=r"reference\.csv:1: file name"):
        reference.read(path)


def test_undecodable_byte_names_its_line(tmp_path):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_bytes(f"{HEADER}\n{GOOD_ROW}\n".encode() + b"\xff,A->Y\n")
    with pytest.raises(ReferenceError, match=r":3: not UTF-8 text$"):
        reference.read(path)


@pytest.mark.parametrize("row", [
    f"{INV_2},A->Y,combinational,cell_rise,0 1,104,1e-15",
    f"{INV_2},A->Y,combinational,cell_rise,0 1,-104,-1e-15",
    f"{INV_2},A->Y,combinational,cell_fall,0 0,50,50",
    f"{INV_2},A->Y,combinational,cell_rise,0 1,1.04E+02,100",
    f"{INV_2},B->Y,combinational,cell_rise,0 0,104,100",
    f"{INV_2},D->CLK,hold_rising,fall_constraint,0 0,104,100",
    f'{INV_2},"A->Y, edge",combinational,cell_rise,0 0,104,100',
])
def test_rows_just_inside_the_limits_are_read(tmp_path, row):
    path = write_case(tmp_path, f"{HEADER}\n{GOOD_ROW}\n{row}\n")
    assert len(reference.read(path)) == 2


# ----------------------------------------------------------------------------
# Report and histograms
# ----------------------------------------------------------------------------
def test_report_and_histograms_are_written(tmp_path, monkeypatch):
    from matplotlib.figure import Figure

    titles = []
    save   = Figure.savefig

    def savefig(figure, *args, **kwargs):
        titles.append(figure.axes[0].get_title())
        return save(figure, *args, **kwargs)

    monkeypatch.setattr(Figure, "savefig", savefig)
    report  = tmp_path / "reports" / "kit.md"
    figures = tmp_path / "reports"
    written = reference.write_report([TYPICAL, FAST], report, figures, RUN)

    pictures = [figures / "kit_reference_tt_025C_1v80.png",
                figures / "kit_reference_ff_n40C_1v95.png"]
    assert written == [report, *pictures]
    assert sorted(os.listdir(figures)) == sorted(path.name for path in written)
    for path in pictures:
        assert path.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
        assert b"Software" not in path.read_bytes()
    assert len(titles) == 2
    assert all(RUN in title for title in titles)
    assert "tt_025C_1v80" in titles[0] and "ff_n40C_1v95" in titles[1]

    text  = report.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("# ")
    banner = lines[2]
    assert banner.startswith("Generated by tethra/reference.py from signoff's "
                             "models/reference.CORNER.csv")
    assert RUN in banner
    assert f"| {INV_2} | A->Y | fall | 4 | 4.0 | -20.0 | 1 1 | 2 | 3.0 | -5.0 | 1 1 |" in lines
    assert f"| {INV_2} | A->Y | rise | 3 | 4.0 | +10.0 | 1 0 | 2 | 3.0 | +4.0 | 0 1 |" in lines
    assert "| tt_025C_1v80 | all cells | 15 | 4.0 | 0 |" in lines
    assert "| ff_n40C_1v95 | all cells | 4 | 5.0 | 0 |" in lines
    assert "## 2 tt_025C_1v80" in lines and "## 3 ff_n40C_1v95" in lines
    assert "![Signed error at tt_025C_1v80](kit_reference_tt_025C_1v80.png)" in lines

    # every table introduced by a sentence
    for number, line in enumerate(lines):
        if line.startswith("| ") and not lines[number - 1].startswith("|"):
            assert lines[number - 1] == ""
            assert lines[number - 2].endswith(".")


def test_histograms_are_reproducible(tmp_path):
    first  = tmp_path / "first"
    second = tmp_path / "second"
    reference.write_report([TYPICAL], first / "kit.md", first, RUN)
    reference.write_report([TYPICAL], second / "kit.md", second, RUN)
    name = "kit_reference_tt_025C_1v80.png"
    assert (first / name).read_bytes() == (second / name).read_bytes()
    assert (first / "kit.md").read_bytes() == (second / "kit.md").read_bytes()


def test_nothing_written_when_one_input_is_garbled(tmp_path):
    figures = tmp_path / "reports"
    figures.mkdir()
    report  = figures / "kit.md"
    report.write_bytes(b"# older report\n")
    garbled = write_case(tmp_path, f"{HEADER}\n{GOOD_ROW}\n{INV_2},A->Y\n", "ff_n40C_1v95")

    for paths in ([TYPICAL, garbled], [garbled, TYPICAL]):
        with pytest.raises(ReferenceError, match=r"reference\.ff_n40C_1v95\.csv:3: "):
            reference.write_report(paths, report, figures, RUN)
        assert report.read_bytes() == b"# older report\n"
        assert os.listdir(figures) == ["kit.md"]


def test_two_files_of_one_corner_fail(tmp_path):
    copy = write_case(tmp_path, TYPICAL.read_text())
    with pytest.raises(ReferenceError, match=r":1: corner tt_025C_1v80 is already read"):
        reference.write_report([TYPICAL, copy], tmp_path / "kit.md", tmp_path, RUN)
    assert os.listdir(tmp_path) == [copy.name]


def test_constraints_are_listed_in_the_report(tmp_path):
    path = write_case(tmp_path, "\n".join([
        HEADER,
        GOOD_ROW,
        f"{INV_2},D->CLK,setup_rising,rise_constraint,0 0,150,100",
    ]) + "\n")
    reference.write_report([path], tmp_path / "kit.md", tmp_path, RUN)
    lines = (tmp_path / "kit.md").read_text().splitlines()
    assert f"| tt_025C_1v80 | {INV_2} | D->CLK | rise_constraint | 1 | 50.0 | +50.0 | 0 0 |" \
        in lines
    assert "| tt_025C_1v80 | all cells | 1 | 4.0 | 1 |" in lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_main_writes_the_report(tmp_path, capsys):
    report = tmp_path / "kit.md"
    status = reference.main([str(TYPICAL), str(FAST), "--report", str(report),
                             "--figures", str(tmp_path), "--run", RUN])
    assert status == 0
    assert report.is_file()
    assert (tmp_path / "kit_reference_ff_n40C_1v95.png").is_file()
    assert capsys.readouterr().err == ""


def test_main_fails_in_one_line_on_garbled_input(tmp_path, capsys):
    garbled = write_case(tmp_path, f"{HEADER}\n{INV_2},A->Y,combinational,cell_rise,0 0,1,0\n")
    status  = reference.main([str(garbled), "--report", str(tmp_path / "kit.md"),
                              "--figures", str(tmp_path), "--run", RUN])
    assert status == 2
    assert capsys.readouterr().err == f"tethra: {garbled}:2: kit_ps '0' is zero\n"
    assert os.listdir(tmp_path) == [garbled.name]


def test_main_needs_the_run(capsys):
    with pytest.raises(SystemExit) as caught:
        reference.main([str(TYPICAL)])
    assert caught.value.code == 2
    assert "--run" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Hand calculation of one inv_2 entry
# ----------------------------------------------------------------------------
OWN_LIBERTY = ROOT / "lib" / "tt_025C_1v80" / f"{INV_2}.lib"
FIXTURE     = ROOT / "tests" / "fixtures" / "reference.tt_025C_1v80.csv"
KIT_FILE    = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SLEW_NS     = 0.0368
LOAD_PF     = 0.00837
OWN_INDEX   = (2, 3)
NUMBER      = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


def group_body(text: str, start: int) -> str:
    opening = text.index("{", start)
    depth   = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise AssertionError(f"group at character {start} is not closed")


def numbers(text: str) -> list[float]:
    return [float(value) for value in re.findall(NUMBER, text)]


def axis(table: str, header: str, name: str) -> list[float]:
    found = re.search(rf'\b{name}\s*\(\s*"([^"]*)"\s*\)', table)
    if found is None:
        template = re.search(r'\(\s*"?([\w.]+)"?\s*\)', table)
        found    = re.search(rf'lu_table_template\s*\(\s*"?{template[1]}"?\s*\)', header)
        assert found, f"{name} is neither in the table nor in its template"
        return axis(group_body(header, found.end()), "", name)
    return numbers(found[1])


def liberty_table(cell: str, header: str, pin: str, name: str):
    """index_1, index_2 and rows of one table in the timing group of one related pin."""
    for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", cell):
        body    = group_body(cell, timing.start())
        related = re.search(r'related_pin\s*:\s*"([^"]+)"', body)
        if related is None or related[1] != pin:
            continue
        table = re.search(rf'\b{name}\s*\(\s*"?[\w.]*"?\s*\)\s*\{{', body)
        assert table, f"no {name} in the timing group of related pin {pin}"
        text   = body[table.start():table.end()] + group_body(body, table.start())
        values = re.search(r"\bvalues\s*\((.*?)\)\s*;", text, re.S)
        rows   = [numbers(row) for row in re.findall(r'"([^"]*)"', values[1])]
        return axis(text, header, "index_1"), axis(text, header, "index_2"), rows
    raise AssertionError(f"no timing group with related pin {pin}")


def stream_cell(path: Path, name: str):
    """Library header and one cell's text, read line by line up to the cell's end."""
    header, cell, depth, in_header = [], [], 0, True
    with open(path) as handle:
        for line in handle:
            if not cell and f'cell ("{name}")' not in line:
                in_header = in_header and not re.match(r"\s*cell\s*\(", line)
                if in_header:
                    header.append(line)
                continue
            cell.append(line)
            depth += line.count("{") - line.count("}")
            if depth == 0 and "}" in line:
                return "".join(header), "".join(cell)
    raise AssertionError(f"{path} holds no complete cell {name}")


def units(header: str, origin) -> None:
    assert re.search(r'\btime_unit\s*:\s*"1ns"', header), f"{origin} time unit is not 1ns"
    load = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)', header)
    assert load and float(load[1]) == 1 and load[2].lower() == "pf", \
        f"{origin} load unit is not 1 pF"


def test_hand_interpolated_inv_2_entry(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's inv_2 table cannot be read")

    # kit table at tt
    kit_header, kit_cell = stream_cell(Path(pdk_root) / KIT_FILE, INV_2)
    units(kit_header, "kit Liberty")
    slews, loads, kit_rows = liberty_table(kit_cell, kit_header, "A", "cell_fall")
    assert len(kit_rows) == len(slews) and {len(row) for row in kit_rows} == {len(loads)}

    # four kit neighbours
    i = next(k for k in range(len(slews) - 1) if slews[k] <= SLEW_NS <= slews[k + 1])
    j = next(k for k in range(len(loads) - 1) if loads[k] <= LOAD_PF <= loads[k + 1])
    assert (i, j) == (1, 2)
    assert (slews[i], slews[i + 1]) == pytest.approx((0.0230506, 0.0531329))
    assert (loads[j], loads[j + 1]) == pytest.approx((0.00435958, 0.012873))

    # bilinear interpolation
    t_slew = (SLEW_NS - slews[i]) / (slews[i + 1] - slews[i])
    t_load = (LOAD_PF - loads[j]) / (loads[j + 1] - loads[j])
    kit_ns = ((1 - t_slew) * (1 - t_load) * kit_rows[i][j]
              + t_slew * (1 - t_load) * kit_rows[i + 1][j]
              + (1 - t_slew) * t_load * kit_rows[i][j + 1]
              + t_slew * t_load * kit_rows[i + 1][j + 1])
    neighbours = (kit_rows[i][j], kit_rows[i + 1][j], kit_rows[i][j + 1], kit_rows[i + 1][j + 1])
    assert min(neighbours) <= kit_ns <= max(neighbours)

    # own table entry
    if not OWN_LIBERTY.is_file():
        pytest.fail(f"{OWN_LIBERTY.relative_to(ROOT)} is not committed yet, so Tethra's own "
                    f"inv_2 cell_fall entry at tt_025C_1v80 cannot be read")
    own_text = OWN_LIBERTY.read_text()
    units(own_text, "own Liberty")
    found = re.search(rf'\bcell\s*\(\s*"{INV_2}"\s*\)\s*\{{', own_text)
    assert found, f"{OWN_LIBERTY.relative_to(ROOT)} holds no cell {INV_2}"
    own_cell = group_body(own_text, found.start())
    own_slews, own_loads, own_rows = liberty_table(own_cell, own_text, "A", "cell_fall")
    assert own_slews[OWN_INDEX[0]] == pytest.approx(SLEW_NS, rel=1e-9)
    assert own_loads[OWN_INDEX[1]] == pytest.approx(LOAD_PF, rel=1e-9)
    own_ns = own_rows[OWN_INDEX[0]][OWN_INDEX[1]]

    hand_error = (own_ns - kit_ns) / abs(kit_ns)

    # fixture row from signoff
    if not FIXTURE.is_file():
        pytest.fail(f"{FIXTURE.relative_to(ROOT)} is not committed yet, so signoff's "
                    f"interpolation cannot be compared with the hand value")
    rows = [item for item in reference.read(FIXTURE)
            if (item.cell, item.table, item.index) == (INV_2, "cell_fall", OWN_INDEX)]
    assert len(rows) == 1, f"{len(rows)} fixture rows of {INV_2} cell_fall at 2 3"
    row = rows[0]
    assert row.own_ps == pytest.approx(1000 * own_ns, rel=1e-4)
    assert row.kit_ps == pytest.approx(1000 * kit_ns, rel=1e-4)

    # summary and report of that row alone
    fixture_lines = FIXTURE.read_text().splitlines()
    single = write_case(tmp_path, f"{HEADER}\n{fixture_lines[row.line - 1]}\n")
    result = reference.summary(reference.read(single))
    assert len(result.arcs) == 1
    fall = result.arcs[0]
    assert (fall.edge, fall.delay_count, fall.transition_count) == ("fall", 1, 0)

    # Values within 1e-4 of the hand ones move the ratio own / kit by at most 2e-4 of itself.
    slack = 2.5e-4 * own_ns / kit_ns
    assert fall.delay.median == pytest.approx(abs(hand_error), abs=slack)
    assert fall.delay.worst == pytest.approx(hand_error, abs=slack)

    reference.write_report([single], tmp_path / "kit.md", tmp_path, RUN)
    prefix  = f"| {INV_2} | {row.arc} | fall | 1 | "
    printed = [line for line in (tmp_path / "kit.md").read_text().splitlines()
               if line.startswith(prefix)]
    assert len(printed) == 1
    median, worst = (float(cell) for cell in printed[0][len(prefix):].split(" | ")[:2])
    assert abs(median - 100 * abs(hand_error)) <= 0.05 + 100 * slack
    assert abs(worst - 100 * hand_error) <= 0.05 + 100 * slack
