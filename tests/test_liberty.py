# ----------------------------------------------------------------------------
# test_liberty.py: Liberty view rendering and read-back
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from tethra import config, kit, liberty
from tethra.gates import gate
from tethra.tables import Table

ROOT      = Path(__file__).resolve().parent.parent
CORNER    = "tt_025C_1v80"
SLEWS_NS  = (0.01, 0.0707, 0.5)
LOADS_PF  = (0.0014, 0.00461, 0.0152, 0.05)
AREA      = 1.8375
TH22_ROWS = {"L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def header_lines():
    return kit.record().header().liberty_lines()


def make_table(seed):
    # Values carry more than six digits so that the printed rounding is seen.
    rng = np.random.default_rng(seed)
    values = rng.uniform(0.02, 0.9, (len(SLEWS_NS), len(LOADS_PF)))
    return Table(SLEWS_NS, LOADS_PF, values)


def make_timing(cell, pin, seed, kinds=liberty.TABLE_KINDS):
    sense = next(a.timing_sense for a in cell.arcs() if a.pin == pin)
    tables = {kind: make_table(seed + number) for number, kind in enumerate(kinds)}
    return liberty.Timing(pin, sense, tables)


def pin_caps(rise, fall):
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
            "fall_capacitance": fall}


def make_view(name, timings=None):
    cell = gate(name)
    pins = {pin: pin_caps(0.0021 + 0.0003 * n, 0.0023 + 0.0003 * n)
            for n, pin in enumerate(cell.inputs)}
    if timings is None:
        timings = [make_timing(cell, pin, 10 * n) for n, pin in enumerate(cell.inputs)]
    return liberty.CellView(name, config.corner(CORNER), cell, AREA, pins, timings,
                            SLEWS_NS, LOADS_PF, supplies=kit.record().supplies)


def six_digits(values):
    return np.vectorize(lambda v: float(f"{v:.6g}"))(np.asarray(values))


def only_cell(library):
    cells = library.get_groups("cell")
    assert len(cells) == 1
    return cells[0]


def timing_of(output, pin):
    found = [t for t in output.get_groups("timing") if t["related_pin"] == pin]
    assert len(found) == 1
    return found[0]


@pytest.fixture(scope="module")
def th22_view():
    return make_view("th22")


@pytest.fixture(scope="module")
def th22_library(th22_view, header_lines):
    return parse_liberty(liberty.render(th22_view, header_lines))


# ----------------------------------------------------------------------------
# th22 view
# ----------------------------------------------------------------------------
def test_reference_values_all_differ(th22_view):
    values = [v for timing in th22_view.timings for table in timing.tables.values()
              for v in six_digits(table.values).ravel()]
    assert len(values) == 2 * 4 * 3 * 4
    assert len(set(values)) == len(values)


def test_th22_one_cell(th22_library):
    assert th22_library.group_name == "library"
    assert th22_library.args == [f"tethra_th22_{CORNER}"]
    cell = only_cell(th22_library)
    assert cell.args == ["th22"]
    assert cell["area"] == AREA


def test_th22_statetable(th22_library):
    cell = only_cell(th22_library)
    statetables = cell.get_groups("statetable")
    assert len(statetables) == 1
    assert statetables[0].args == ["A B", "IQ"]

    rows = [row.strip() for row in statetables[0]["table"].value.split(",")]
    assert len(rows) == 4
    assert set(rows) == TH22_ROWS
    model = {f"{' '.join(levels)} : {current} : {nxt}"
             for levels, current, nxt in liberty.statetable(gate("th22"))}
    assert set(rows) == model


def test_th22_output(th22_library):
    output = only_cell(th22_library).get_group("pin", "Z")
    assert output["direction"] == "output"
    assert output["function"] == "IQ"
    assert output["internal_node"] == "IQ"
    assert output["max_capacitance"] == LOADS_PF[-1]
    assert output["max_transition"] == SLEWS_NS[-1]


@pytest.mark.parametrize("pin", ["A", "B"])
def test_th22_input_capacitance(th22_view, th22_library, pin):
    given = th22_view.pins[pin]
    read = only_cell(th22_library).get_group("pin", pin)
    assert read["direction"] == "input"
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert read[name] == float(f"{given[name]:.6g}")
    mean = (read["rise_capacitance"] + read["fall_capacitance"]) / 2
    assert read["capacitance"] == pytest.approx(mean, rel=1e-5)


def test_th22_timing_groups(th22_library):
    output = only_cell(th22_library).get_group("pin", "Z")
    assert sorted(str(t["related_pin"].value) for t in output.get_groups("timing")) == ["A", "B"]
    for pin in ("A", "B"):
        timing = timing_of(output, pin)
        assert timing["timing_sense"] == "positive_unate"
        assert timing["timing_type"] == "combinational"
        assert [g.group_name for g in timing.groups] == list(liberty.TABLE_KINDS)


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("kind", liberty.TABLE_KINDS)
def test_th22_table_orientation(th22_view, th22_library, pin, kind):
    given = next(t for t in th22_view.timings if t.pin == pin).tables[kind]
    group = timing_of(only_cell(th22_library).get_group("pin", "Z"), pin).get_group(kind)
    assert group.args == ["tethra_3x4"]

    np.testing.assert_array_equal(group.get_array("index_1").ravel(), six_digits(SLEWS_NS))
    np.testing.assert_array_equal(group.get_array("index_2").ravel(), six_digits(LOADS_PF))
    values = group.get_array("values")
    assert values.shape == (3, 4)
    np.testing.assert_array_equal(values, six_digits(given.values))


def test_th22_table_template(th22_library):
    templates = th22_library.get_groups("lu_table_template")
    assert [t.args for t in templates] == [["tethra_3x4"]]
    template = templates[0]
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"
    np.testing.assert_array_equal(template.get_array("index_1").ravel(), SLEWS_NS)
    np.testing.assert_array_equal(template.get_array("index_2").ravel(), LOADS_PF)


def test_th22_operating_conditions(th22_library):
    conditions = th22_library.get_groups("operating_conditions")
    assert len(conditions) == 1
    assert conditions[0].args == [CORNER]
    assert conditions[0]["voltage"] == 1.8
    assert conditions[0]["temperature"] == 25
    assert th22_library["nom_voltage"] == 1.8
    assert th22_library["nom_temperature"] == 25
    assert th22_library["default_operating_conditions"] == CORNER


def test_th22_header(th22_library):
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert th22_library[name] == 50
    for edge in ("rise", "fall"):
        assert th22_library[f"slew_lower_threshold_pct_{edge}"] == 20
        assert th22_library[f"slew_upper_threshold_pct_{edge}"] == 80
    assert th22_library["slew_derate_from_library"] == 1
    assert th22_library["time_unit"] == "1ns"
    assert th22_library["voltage_unit"] == "1V"
    assert th22_library["capacitive_load_unit"] == [1, "pf"]
    assert th22_library["delay_model"] == "table_lookup"


# ----------------------------------------------------------------------------
# inv view
# ----------------------------------------------------------------------------
def test_inv_view(header_lines):
    library = parse_liberty(liberty.render(make_view("inv"), header_lines))
    cell = only_cell(library)
    assert cell.args == ["inv"]
    assert cell.get_groups("statetable") == []

    output = cell.get_group("pin", "Y")
    assert output["function"] == "!A"
    assert output.get_attributes("internal_node") == []
    timing = timing_of(output, "A")
    assert timing["timing_sense"] == "negative_unate"
    assert [p.args for p in cell.get_groups("pin")] == [["A"], ["Y"]]


# ----------------------------------------------------------------------------
# Left-out arc
# ----------------------------------------------------------------------------
def test_falling_arc_only(header_lines):
    cell = gate("th22")
    timings = [make_timing(cell, "A", 50, kinds=("cell_fall", "fall_transition")),
               make_timing(cell, "B", 60)]
    library = parse_liberty(liberty.render(make_view("th22", timings), header_lines))
    output = only_cell(library).get_group("pin", "Z")

    partial = timing_of(output, "A")
    assert [g.group_name for g in partial.groups] == ["cell_fall", "fall_transition"]
    np.testing.assert_array_equal(partial.get_group("cell_fall").get_array("values"),
                                  six_digits(timings[0].tables["cell_fall"].values))
    assert [g.group_name for g in timing_of(output, "B").groups] == list(liberty.TABLE_KINDS)


# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["inv", "th22"])
def test_committed_library(name):
    path = ROOT / "lib" / CORNER / f"{name}.lib"
    library = parse_liberty(path.read_text())
    assert library.group_name == "library"
    assert only_cell(library).args == [name]
    assert library["default_operating_conditions"] == CORNER


# ----------------------------------------------------------------------------
# Number format
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("value, text", [
    (-0.0,             "0"),
    (np.float64(-0.0), "0"),
    (0,                "0"),
    (25,               "25"),
    (1.8,              "1.8"),
    (0.123456789,      "0.123457"),
    (0.00299642123,    "0.00299642"),
    (1234567.0,        "1.23457e+06"),
    (-0.0707,          "-0.0707"),
    (1e-12,            "1e-12"),
])
def test_num(value, text):
    assert liberty.num(value) == text
