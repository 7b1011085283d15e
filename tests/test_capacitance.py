# ----------------------------------------------------------------------------
# test_capacitance.py: charge to capacitance and the second method
# ----------------------------------------------------------------------------
import dataclasses
import re

import pytest

from conftest import ahead, kit_header
from tethra import capacitance, config, gates
from tethra.ngspice import Record

VDD = 1.8


def test_charge_signs_per_edge():
    assert capacitance.from_charge(-3.6e-15, "rise", VDD) == pytest.approx(0.002)
    assert capacitance.from_charge(3.6e-15, "fall", VDD) == pytest.approx(0.002)


@pytest.mark.parametrize("charge, edge", [(3.6e-15, "rise"), (-3.6e-15, "fall"), (0.0, "rise")])
def test_charge_of_the_wrong_sign_fails(charge, edge):
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.from_charge(charge, edge, VDD)


@pytest.mark.parametrize("edge, sign", [("rise", -1), ("fall", 1)])
def test_tiny_positive_charge_is_kept_and_zero_refused(edge, sign):
    tiny = 1e-30
    assert capacitance.from_charge(sign * tiny, edge, VDD) == pytest.approx(tiny / VDD * 1e12)
    with pytest.raises(capacitance.CapacitanceError, match="not a positive charge"):
        capacitance.from_charge(-sign * tiny, edge, VDD)


def test_unknown_edge_and_bad_supply_fail():
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.from_charge(-1e-15, "up", VDD)
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.from_charge(-1e-15, "rise", 0.0)


def test_pin_values_take_the_largest_state_in_either_order():
    one = capacitance.pin_values([0.002, 0.003], [0.0025, 0.001])
    two = capacitance.pin_values([0.003, 0.002], [0.001, 0.0025])
    assert one == two
    assert one["rise_capacitance"] == 0.003
    assert one["fall_capacitance"] == 0.0025
    assert one["capacitance"] == pytest.approx(0.00275)
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.pin_values([], [0.001])


def test_pins_take_every_side_state_and_fail_on_a_missing_record():
    gate = gates.gate("th22")
    records = {}
    for arc in gate.arcs():
        for number, side in enumerate(arc.side_states):
            q = 1.8e-15 * (2 + number + (arc.pin == "B"))
            records[(arc.pin, arc.input_edge, side)] = Record(
                "point", "x", {"q": -q if arc.input_edge == "rise" else q})
    values = capacitance.pins(gate, records, VDD)
    assert values["A"]["rise_capacitance"] == pytest.approx(0.002)
    assert values["B"]["fall_capacitance"] == pytest.approx(0.003)

    del records[("B", "fall", gate.arcs()[3].side_states[0])]
    with pytest.raises(capacitance.CapacitanceError, match="th22 pin B: no charge record for the fall edge"):
        capacitance.pins(gate, records, VDD)


def test_second_method_deck_with_a_missing_file_fails(typical, header, tmp_path):
    with pytest.raises(capacitance.CapacitanceError, match="absent.sp: netlist of th22 not found"):
        capacitance.second_method_deck("th22", "A", typical, header, netlist=tmp_path / "absent.sp")
    with pytest.raises(capacitance.CapacitanceError, match="driver.sp: netlist of inv not found"):
        capacitance.second_method_deck("th22", "A", typical, header, driver=tmp_path / "driver.sp")
    with pytest.raises(capacitance.CapacitanceError, match="model file .*nokit.lib.spice not found"):
        capacitance.second_method_deck("th22", "A", typical, header,
                                       models=tmp_path / "nokit.lib.spice")
    with pytest.raises(capacitance.CapacitanceError, match="th22: no input pin C"):
        capacitance.second_method_deck("th22", "C", typical, header)


def test_second_method_needs_both_edges():
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.second_method([Record("second_method", "rise", {"q_loaded": -6e-15, "q_bare": -1e-15})], VDD)


def test_second_method_refuses_two_records_for_one_edge():
    rise = Record("second_method", "rise", {"q_loaded": -6e-15, "q_bare": -1e-15})
    other = Record("second_method", "rise", {"q_loaded": -9e-15, "q_bare": -1e-15})
    fall = Record("second_method", "fall", {"q_loaded": 6e-15, "q_bare": 1e-15})
    for records in ([rise, other, fall], [other, rise, fall]):
        with pytest.raises(capacitance.CapacitanceError, match="two records for the rise edge"):
            capacitance.second_method(records, VDD)


def test_second_method_refuses_a_record_without_its_charge():
    rise = Record("second_method", "rise", {"q_loaded": -6e-15})
    fall = Record("second_method", "fall", {"q_loaded": 6e-15, "q_bare": 1e-15})
    with pytest.raises(capacitance.CapacitanceError, match="rise holds no q_bare"):
        capacitance.second_method([rise, fall], VDD)


@ahead()
def th22_pin_a(root):
    return capacitance.compare_methods("th22", "A", config.load("signoff-typical"), kit_header(),
                                       workers=2, cache_root=root / "cache",
                                       runs_root=root / "runs")


def test_second_method_agrees_within_five_percent(th22_pin_a):
    """th22 pin A: charge integration against a reference inverter's supply charge."""
    found = th22_pin_a
    assert list(found) == ["rise", "fall"]
    assert capacitance.past_limit(found) == []
    for edge, agreement in found.items():
        assert agreement.edge == edge
        assert agreement.within, edge
        assert 0.001 < agreement.first < 0.01, edge
        assert 0.001 < agreement.second < 0.01, edge


# ----------------------------------------------------------------------------
# Agreement of the two methods
# ----------------------------------------------------------------------------
FIRST = {"rise": 0.002, "fall": 0.003}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_difference_at_five_percent_passes_and_just_past_it_fails(edge, sign):
    at = dict(FIRST, **{edge: FIRST[edge] * (1 + sign * 0.05)})
    found = capacitance.agreements(FIRST, at)
    assert found[edge].difference == pytest.approx(sign * 0.05)
    assert capacitance.past_limit(found) == []

    past = dict(FIRST, **{edge: FIRST[edge] * (1 + sign * 0.05001)})
    found = capacitance.agreements(FIRST, past)
    assert [a.edge for a in capacitance.past_limit(found)] == [edge]
    assert not found[edge].within


def test_both_edges_past_the_limit_are_listed_rise_first():
    found = capacitance.agreements(FIRST, {"fall": 0.0036, "rise": 0.0025})
    assert [a.edge for a in capacitance.past_limit(found)] == ["rise", "fall"]
    assert found["rise"].difference == pytest.approx(0.25)
    assert found["fall"].difference == pytest.approx(0.2)


def test_agreement_needs_both_edges_and_a_positive_first_value():
    with pytest.raises(capacitance.CapacitanceError, match="second method needs a rise and a fall"):
        capacitance.agreements(FIRST, {"rise": 0.002})
    with pytest.raises(capacitance.CapacitanceError, match="first method needs a rise and a fall"):
        capacitance.agreements({"fall": 0.003}, FIRST)
    with pytest.raises(capacitance.CapacitanceError, match="not a positive capacitance"):
        capacitance.agreements({"rise": 0.0, "fall": 0.003}, FIRST)


def test_first_method_reads_one_charge_record_an_edge():
    gate = gates.gate("th22")
    rise = Record("point", "A.rise.B1.s0.0707.l8.37", {"q": -5.4e-15})
    fall = Record("point", "A.fall.B0.s0.0707.l8.37", {"q": 5.4e-15})
    other = Record("point", "B.rise.A1.s0.0707.l8.37", {"q": -9e-15})
    values = capacitance.first_method(gate, [rise, other, fall], "A", VDD)
    assert values == {"rise": pytest.approx(0.003), "fall": pytest.approx(0.003)}

    with pytest.raises(capacitance.CapacitanceError, match="found \\['rise'\\]"):
        capacitance.first_method(gate, [rise, other], "A", VDD)
    with pytest.raises(capacitance.CapacitanceError, match="two charge records for the rise edge"):
        capacitance.first_method(gate, [rise, rise, fall], "A", VDD)
    with pytest.raises(capacitance.CapacitanceError, match="holds no charge q"):
        capacitance.first_method(gate, [Record("point", rise.id, {"delay": 1e-11}), fall], "A", VDD)
    with pytest.raises(capacitance.CapacitanceError, match="is not PIN.EDGE.SIDE"):
        capacitance.first_method(gate, [Record("point", "A-rise", {"q": -1e-15})], "A", VDD)


def test_first_method_deck_holds_the_charge_points_of_the_pin_alone(typical, header):
    deck = capacitance.first_method_deck("th22", "A", typical, header)
    assert [p.id for p in deck.points] == ["A.rise.B1.s0.0707.l8.37", "A.fall.B0.s0.0707.l8.37"]
    assert all(p.charge for p in deck.points)
    assert deck.sweep == []


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("argv, words", [
    (["th99", "A"], ["unknown cell 'th99'"]),
    (["th22", "C"], ["th22: no input pin C"]),
    (["inv", "A", "--config", "nokit"], ["nokit.toml"]),
])
def test_capacitance_command_user_errors_end_in_one_line(argv, words, capsys, tmp_path):
    from tethra import cli
    status = cli.main(["capacitance", *argv, "--build", str(tmp_path / "build")])
    err = capsys.readouterr().err
    assert status == 2
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    for word in words:
        assert word in lines[0], err
    assert not (tmp_path / "build").exists()


def test_second_method_runs_at_the_configurations_maximum_step(typical, header):
    coarse = dataclasses.replace(typical, max_step_ps=5.0)
    deck, _ = capacitance.second_method_deck("th22", "A", coarse, header)
    steps = re.findall(r"^tran 1p \S+ 0 (\S+)$", deck, re.MULTILINE)
    assert steps and set(steps) == {"5p"}
    assert '.include "cells/th22.sp"' in deck and '.include "cells/inv.sp"' in deck
