# ----------------------------------------------------------------------------
# test_kit_cells.py: kit cells through the bench's own models
# ----------------------------------------------------------------------------
import pytest
from liberty.parser import parse_liberty

from tethra import cells, config, gates, kit, liberty, netlist, verilog
from tethra.tables import Table

INV_2  = "sky130_fd_sc_hd__inv_2"
NOR2_1 = "sky130_fd_sc_hd__nor2_1"


# ----------------------------------------------------------------------------
# Gate model from the name
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, inputs", [
    ("sky130_fd_sc_hd__inv_2",  ("A",)),
    ("sky130_fd_sc_hd__inv_4",  ("A",)),
    ("sky130_fd_sc_hd__inv_16", ("A",)),
    ("sky130_fd_sc_hd__nor2_1", ("A", "B")),
    ("sky130_fd_sc_hd__nor2_4", ("A", "B")),
])
def test_kit_cell_of_any_drive_derives_its_gate_model(name, inputs):
    gate = gates.gate(name)
    assert gate.inputs == inputs and gate.output == "Y"
    assert not gate.is_threshold and not gate.hysteresis
    assert all(a.timing_sense == gates.NEGATIVE_UNATE for a in gate.arcs())
    assert all(a.output_edge != a.input_edge for a in gate.arcs())


def test_nor2_arcs_have_one_side_state_the_other_input_low():
    arcs = gates.gate(NOR2_1).arcs()
    assert [(a.pin, a.input_edge, a.side_states) for a in arcs] == [
        ("A", "rise", ((("B", 0),),)), ("A", "fall", ((("B", 0),),)),
        ("B", "rise", ((("A", 0),),)), ("B", "fall", ((("A", 0),),))]


def test_nor2_truth():
    gate = gates.gate(NOR2_1)
    assert [gate.next_output(v, 0) for v in ((0, 0), (0, 1), (1, 0), (1, 1))] == [1, 0, 0, 0]
    assert [gate.next_output(v, 1) for v in ((0, 0), (0, 1), (1, 0), (1, 1))] == [1, 0, 0, 0]


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv", "sky130_fd_sc_hd__inv_0",
                                  "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor5_1"])
def test_kit_name_without_a_gate_model_fails(name):
    with pytest.raises(ValueError, match="unknown cell"):
        gates.gate(name)


# ----------------------------------------------------------------------------
# Cell record
# ----------------------------------------------------------------------------
def test_kit_cell_takes_the_kit_spice_and_its_port_order():
    record = kit.record()
    inv = cells.cell(INV_2)
    nor = cells.cell(NOR2_1)
    assert inv.netlist == record.spice_path() == nor.netlist
    assert inv.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert nor.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert nor.connection() == "in_A in_B vgnd vgnd vpwr vpwr out"
    assert not inv.own and cells.keepers(nor) == ()


def test_kit_cell_of_another_drive_reads_the_kit_spice():
    cell = cells.cell("sky130_fd_sc_hd__inv_4")
    assert cell.gate.inputs == ("A",)
    assert len(netlist.devices(cell.netlist, cell.name, cell.kit)) == 8


def test_kit_cell_sizes_with_suffixes_are_micrometres():
    devices = netlist.devices(kit.record().spice_path(), NOR2_1)
    assert sorted((d.model, d.width, d.length) for d in devices) == [
        ("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
        ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]
    cells.check_sizes(cells.cell(NOR2_1))


def test_kit_cell_area_is_its_lef_macro():
    assert cells.area(cells.cell(NOR2_1)) == pytest.approx(1.38 * 2.72)
    assert cells.area(cells.cell("th22")) == pytest.approx(
        netlist.area(cells.CELLS_DIR / "th22.sp", "th22"))


def test_wrong_kit_name_fails_naming_it():
    with pytest.raises(cells.UnknownCell) as error:
        cells.cell("nokit__inv_2")
    assert "'nokit__inv_2'" in str(error.value) and "nokit__" in str(error.value)


def test_kit_cell_without_a_gate_model_fails():
    with pytest.raises(cells.UnknownCell, match="sky130_fd_sc_hd__and2_1' has no gate model"):
        cells.cell("sky130_fd_sc_hd__and2_1")


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
SLEWS_NS = (0.01, 0.5)
LOADS_PF = (0.0014, 0.05)


def nor2_view():
    gate = gates.gate(NOR2_1)
    table = Table(SLEWS_NS, LOADS_PF, [[0.01, 0.02], [0.03, 0.04]])
    timings = [liberty.Timing(pin, gates.NEGATIVE_UNATE, {kind: table for kind in
                                                          liberty.TABLE_KINDS})
               for pin in gate.inputs]
    pins = {pin: {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
            for pin in gate.inputs}
    return liberty.CellView(NOR2_1, config.corner("tt_025C_1v80"), gate, 3.7536, pins, timings,
                            SLEWS_NS, LOADS_PF, supplies=kit.record().supplies)


def test_nor2_liberty_has_the_kit_pins_function_and_sense():
    text = liberty.render(nor2_view(), kit.record().header().liberty_lines())
    cell = parse_liberty(text).get_groups("cell")[0]
    output = cell.get_group("pin", "Y")
    assert output["function"] == "!(A | B)"
    assert {t["timing_sense"] for t in output.get_groups("timing")} == {"negative_unate"}
    assert sorted(p.args[0].value for p in cell.get_groups("pg_pin")) == ["VGND", "VNB", "VPB",
                                                                         "VPWR"]
    assert output["related_power_pin"] == "VPWR"


def test_inv_function_names_its_pin():
    assert liberty.function(gates.gate(INV_2)) == "!A"


def test_nor2_verilog_view():
    text = verilog.render(gates.gate(NOR2_1), "tt_025C_1v80",
                          [{"pin": "A", "rise": 0.05, "fall": 0.03},
                           {"pin": "B", "rise": 0.04, "fall": 0.02}], kit.record().supplies)
    assert "module sky130_fd_sc_hd__nor2_1 (A, B, Y" in text
    assert "assign Y = !(A | B);" in text
    assert "(A => Y) = (0.050, 0.030);" in text
