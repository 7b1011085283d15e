# ----------------------------------------------------------------------------
# test_capacitance.py: charge to capacitance and the second method
# ----------------------------------------------------------------------------
import pytest

from tethra import capacitance, decks, gates
from tethra.jobs import Job, run_jobs

VDD = 1.8


def test_charge_signs_per_edge():
    assert capacitance.from_charge(-3.6e-15, "rise", VDD) == pytest.approx(0.002)
    assert capacitance.from_charge(3.6e-15, "fall", VDD) == pytest.approx(0.002)


@pytest.mark.parametrize("charge, edge", [(3.6e-15, "rise"), (-3.6e-15, "fall"), (0.0, "rise")])
def test_charge_of_the_wrong_sign_fails(charge, edge):
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.from_charge(charge, edge, VDD)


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


def test_second_method_needs_both_edges():
    from tethra.ngspice import Record
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.second_method([Record("second", "rise", {"q_loaded": -6e-15, "q_bare": -1e-15})], VDD)


def test_second_method_agrees_within_five_percent(typical, header, tmp_path):
    """th22 pin A: charge integration against a reference inverter's supply charge."""
    deck, expects = capacitance.second_method_deck("th22", "A", typical, header)
    gate = gates.gate("th22")
    slew, load = decks.charge_point(typical)
    points = [decks.Point(arc, arc.side_states[0], slew, load, True)
              for arc in gate.arcs() if arc.pin == "A"]
    first = decks.render("th22", typical, header, points=points, with_sweep=False)
    results = run_jobs([Job("th22", "tt_025C_1v80", deck, expects, "second"),
                        Job("th22", "tt_025C_1v80", first.deck, first.expects, "first")],
                       workers=2, cache_root=tmp_path / "cache", runs_root=tmp_path / "runs")

    second = capacitance.second_method(results["second"], VDD)
    charge = {r.id.split(".")[1]: capacitance.from_charge(r.values["q"], r.id.split(".")[1], VDD)
              for r in results["first"] if r.kind == "point"}
    for edge in ("rise", "fall"):
        assert second[edge] == pytest.approx(charge[edge], rel=0.05), edge
        assert 0.001 < charge[edge] < 0.01
