# ----------------------------------------------------------------------------
# test_decks.py: session deck rendering
# ----------------------------------------------------------------------------
import re
import shutil

import pytest

from conftest import CASES
from tethra import cache, cells, decks, gates, ngspice

TH22 = cells.cell("th22")
PMOS = cells.keepers(TH22)[0]


@pytest.mark.parametrize("cell", ["inv", "th22"])
def test_one_model_load_per_cell_and_corner(cell, typical, header):
    deck = decks.render(cell, typical, header).deck
    loads = [line for line in deck.splitlines() if line.lower().startswith(".lib")]
    assert len(loads) == 1
    assert loads[0].endswith("sky130.lib.spice\" tt")
    assert len([line for line in deck.splitlines() if line.startswith(".temp")]) == 1


def test_every_grid_point_and_centre_is_planned(typical, header):
    session = decks.render("th22", typical, header)
    points = [e for e in session.expects if e.kind == "point"]
    assert len(points) == 4 * (49 + 36)
    assert len({e.id for e in points}) == len(points)
    charge = [e for e in points if "q" in e.fields]
    assert len(charge) == 4
    assert all(".s0.0707.l8.37" in e.id for e in charge)


def test_points_echo_what_was_applied(typical, header):
    session = decks.render("inv", typical, header)
    for expect in (e for e in session.expects if e.kind == "point"):
        slew = float(re.search(r"\.s([0-9.e-]+)\.l", expect.id).group(1))
        load = float(re.search(r"\.l([0-9.e-]+)$", expect.id).group(1))
        assert expect.echo == {"sin": pytest.approx(slew * 1e-9), "cl": pytest.approx(load * 1e-15)}
        assert expect.may_fail == {"delay", "slew"}


def test_measured_ramp_lasts_slew_over_point_six(typical, header):
    gate = gates.gate("inv")
    rise = next(a for a in gate.arcs() if a.input_edge == "rise")
    point = decks.Point(rise, rise.side_states[0], 0.0707, 8.37)
    deck = decks.render("inv", typical, header, points=[point], with_sweep=False).deck
    pwl = re.search(r"alter @vA\[pwl\] = \[ (.*) \]", deck).group(1).split()
    times = [float(t.rstrip("n")) for t in pwl[0::2]]
    levels = [float(v) for v in pwl[1::2]]
    assert levels == [0, 0, 1.8]
    assert times[2] - times[1] == pytest.approx(0.0707 / 0.6, rel=1e-5)


def _pwl(deck, pin):
    text = re.search(rf"alter @v{pin}\[pwl\] = \[ (.*) \]", deck).group(1).split()
    return [float(t.rstrip("n")) for t in text[0::2]], [float(v) for v in text[1::2]]


def test_hysteresis_fall_starts_with_every_input_high_and_one_settling_step(typical, header):
    gate = gates.gate("th22")
    fall = next(a for a in gate.arcs() if a.pin == "A" and a.input_edge == "fall")
    point = decks.Point(fall, fall.side_states[0], 0.0368, 2.54)
    deck = decks.render("th22", typical, header, points=[point], with_sweep=False).deck
    a_times, a_levels = _pwl(deck, "A")
    b_times, b_levels = _pwl(deck, "B")

    # operating point at A = B = 1, B falls at once, A falls one step later
    assert a_levels == [1.8, 1.8, 0] and b_levels == [1.8, 1.8, 0]
    assert b_times == pytest.approx([0, decks.T_START, decks.T_START + decks.PREP_RAMP])
    assert a_times[1] == pytest.approx(decks.T_START + decks.PREP_STEP)


def test_hysteresis_rise_starts_at_null_and_raises_side_inputs_one_a_step(typical, header):
    gate = gates.gate("th34w2")
    rise = next(a for a in gate.arcs() if a.pin == "A" and a.input_edge == "rise")
    side = (("B", 0), ("C", 1), ("D", 1))
    deck = decks.render("th34w2", typical, header, points=[decks.Point(rise, side, 0.0368, 2.54)],
                        with_sweep=False).deck
    levels = {pin: _pwl(deck, pin) for pin in "ABCD"}
    assert levels["B"] == ([0], [0])
    # a short step before the last settling step, which keeps 2 ns
    for pin, at in (("C", decks.T_START), ("D", decks.T_START + decks.SETTLE_SHORT)):
        assert levels[pin][1] == [0, 0, 1.8]
        assert levels[pin][0] == pytest.approx([0, at, at + decks.PREP_RAMP])
    assert levels["A"][1] == [0, 0, 1.8]
    assert levels["A"][0][1] == pytest.approx(decks.T_START + decks.SETTLE_SHORT
                                              + decks.PREP_STEP)


def test_hysteresis_fall_starts_from_the_fewest_forcing_inputs(typical, header):
    gate = gates.gate("th34w2")
    fall = next(a for a in gate.arcs() if a.pin == "B" and a.input_edge == "fall")
    deck = decks.render("th34w2", typical, header,
                        points=[decks.Point(fall, fall.side_states[0], 0.0368, 1.4)],
                        with_sweep=False).deck
    levels = {pin: _pwl(deck, pin) for pin in "ABCD"}
    assert levels["C"] == ([0], [0]) and levels["D"] == ([0], [0])
    assert levels["A"] == ([0, decks.T_START, decks.T_START + decks.PREP_RAMP], [1.8, 1.8, 0])
    assert levels["B"][1] == [1.8, 1.8, 0]
    assert levels["B"][0][1] == pytest.approx(decks.T_START + decks.PREP_STEP)


@pytest.mark.parametrize("name, pin, lengths", [
    ("th22",   "A", [decks.PREP_STEP]),
    ("th33",   "B", [decks.SETTLE_SHORT, decks.PREP_STEP]),
    ("th34w2", "B", [decks.PREP_STEP]),
    ("th12",   "A", [decks.PREP_STEP] * 3),
])
def test_only_the_last_settling_step_of_a_forced_start_is_long(name, pin, lengths):
    gate = gates.gate(name)
    fall = next(a for a in gate.arcs() if a.pin == pin and a.input_edge == "fall")
    vectors = decks.start_vectors(gate, fall, fall.side_states[0])
    assert decks.step_lengths(gate, len(vectors) - 2) == lengths


def test_unknown_start_is_refused_and_no_step_gives_no_length():
    gate = gates.gate("th22")
    with pytest.raises(ValueError, match="start 'cold' is not one of"):
        decks.step_lengths(gate, 1, "cold")
    assert decks.step_lengths(gate, 0) == []
    assert decks.step_lengths(gate, 0, "held") == []


def test_th12_keeps_its_walk_from_null(typical, header):
    gate = gates.gate("th12")
    fall = next(a for a in gate.arcs() if a.pin == "A" and a.input_edge == "fall")
    deck = decks.render("th12", typical, header,
                        points=[decks.Point(fall, fall.side_states[0], 0.0368, 2.54)],
                        with_sweep=False).deck
    a_times, a_levels = _pwl(deck, "A")
    assert a_levels == [0, 0, 1.8, 1.8, 0]
    assert a_times[-2] == pytest.approx(decks.T_START + 3 * decks.PREP_STEP)


def test_wrong_ports_missing_netlist_and_missing_models_fail(typical, header, tmp_path):
    netlist = tmp_path / "th22.sp"
    netlist.write_text(".subckt th22 A B C VGND VNB VPB VPWR Z\n.ends\n")
    with pytest.raises(cells.CellError, match="ports A B C .* of th22 do not match"):
        decks.render("th22", typical, header, netlist)
    with pytest.raises(cells.CellError, match="absent.sp: netlist of th22 not found"):
        decks.render("th22", typical, header, tmp_path / "absent.sp")
    with pytest.raises(FileNotFoundError, match="th22 tt_025C_1v80.*model file"):
        decks.render("th22", typical, header, models=tmp_path / "nokit.lib.spice")


def test_case_netlists_keep_the_cell_name():
    for case in ("th22_parallel", "th22_stuck", "th22_garbled"):
        ports = cells.subckt_ports(CASES / "cells" / f"{case}.sp", "th22")
        assert ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Z")


def test_deck_with_no_subckt_fails():
    with pytest.raises(cells.CellError, match=r"no_subckt.sp: no .subckt th22"):
        cells.subckt_ports(CASES / "views" / "no_subckt.sp", "th22")


def test_unknown_cell_is_named():
    with pytest.raises(cells.UnknownCell, match="unknown cell 'th99'; cells with a netlist: inv, th12, th22, th23, th33, th34w2"):
        cells.cell("th99")


def test_transients_use_the_one_and_three_picosecond_steps(typical, header):
    deck = decks.render("inv", typical, header).deck
    trans = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert trans and all(t[1] == "1p" and t[3] == "0" and t[4] == "3p" for t in trans)


# ----------------------------------------------------------------------------
# Point ids
# ----------------------------------------------------------------------------
def test_point_id_round_trip():
    gate = gates.gate("th22")
    arc = next(a for a in gate.arcs() if a.pin == "B" and a.input_edge == "fall")
    point = decks.Point(arc, arc.side_states[0], 0.0192, 27.6)
    assert decks.point_from_id(gate, point.id).key == point.key


@pytest.mark.parametrize("identifier", [
    "A.rise.B1.s0.0192",              # no load
    "A.rise.B1.s0.0192.l",            # empty load
    "A.up.B1.s0.0192.l2.54",          # no such edge
    "A.rise.B1.s0.01.92.l2.54",       # two points in the slew
    "A.rise.B1.sx.l2.54",             # slew not a number
    "A.rise.B1.s0.0192.l2.54 ",       # trailing blank
    "",
])
def test_garbled_point_ids_fail(identifier):
    with pytest.raises(ValueError, match="th22: record id"):
        decks.point_from_id(gates.gate("th22"), identifier)


def test_point_id_of_no_arc_fails():
    with pytest.raises(ValueError, match="names no arc and side state"):
        decks.point_from_id(gates.gate("th22"), "C.rise.B1.s0.0192.l2.54")


# ----------------------------------------------------------------------------
# Netlist path of a moved tree
# ----------------------------------------------------------------------------
def test_deck_names_the_netlist_inside_the_project_by_its_relative_path(typical, header):
    deck = decks.render("th22", typical, header).deck
    assert '.include "cells/th22.sp"' in deck
    assert str(ngspice.SOURCE_ROOT) not in deck


def test_netlist_outside_the_project_keeps_its_absolute_path(typical, header, tmp_path):
    netlist = tmp_path / "th22.sp"
    shutil.copy(ngspice.SOURCE_ROOT / "cells" / "th22.sp", netlist)
    deck = decks.render("th22", typical, header, netlist).deck
    assert f'.include "{netlist.resolve()}"' in deck


def test_copied_tree_renders_the_same_deck_and_key(typical, header, tmp_path, monkeypatch):
    version = ngspice.ngspice_version()
    deck = decks.render("th22", typical, header).deck
    before = cache.key(deck, version)

    copy = tmp_path / "copy"
    shutil.copytree(ngspice.SOURCE_ROOT / "cells", copy / "cells")
    monkeypatch.setattr(cells, "CELLS_DIR", copy / "cells")
    monkeypatch.setattr(decks, "SOURCE_ROOT", copy)
    moved = decks.render("th22", typical, header).deck
    assert moved == deck
    assert cache.key(moved, version, base_dir=copy) == before

    # a changed netlist in the copy changes the key
    text = (copy / "cells" / "th22.sp").read_text()
    (copy / "cells" / "th22.sp").write_text(text.replace("w=0.65", "w=0.66"))
    assert cache.key(moved, version, base_dir=copy) != before


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def test_stimulus_from_vectors_ramps_each_change_at_its_time():
    found = decks.Stimulus.from_vectors(("A", "B"), [(0, 0), (1, 0), (1, 1), (0, 1)],
                                        [0.2, 2.2, 4.2], [0.05, 0.05, 0.1])
    assert found.pwl("A", 1.8) == "0 0 0.2n 0 0.25n 1.8 4.2n 1.8 4.3n 0"
    assert found.pwl("B", 1.8) == "0 0 2.2n 0 2.25n 1.8"
    assert list(found.texts(1.6)) == ["A", "B"]


def test_stimulus_starts_at_the_first_vector_and_holds_an_unchanged_pin():
    found = decks.Stimulus.from_vectors(("A", "B"), [(1, 0), (0, 0)], [0.2], [0.05])
    assert found.texts(1.6) == {"A": "0 1.6 0.2n 1.6 0.25n 0", "B": "0 0"}


def test_held_stimulus_restates_its_level():
    found = decks.Stimulus.held(("A", "B", "C"), (1, 0, 1))
    assert found.texts(1.95) == {"A": "0 1.95 1n 1.95", "B": "0 0 1n 0", "C": "0 1.95 1n 1.95"}


def test_inverted_stimulus_is_the_complement_of_every_pin():
    found = decks.Stimulus.from_vectors(("A", "B"), [(0, 1), (1, 1), (1, 0)], [0.2, 2.2],
                                        [0.05, 0.1])
    inverted = found.inverted()
    assert inverted.pwl("A", 1.8) == "0 1.8 0.2n 1.8 0.25n 0"
    assert inverted.pwl("B", 1.8) == "0 0 2.2n 0 2.3n 1.8"
    assert inverted.inverted() == found
    assert decks.Stimulus.held(("A",), (1,)).inverted().pwl("A", 1.8) == "0 0 1n 0"


@pytest.mark.parametrize("vectors, times, ramps", [
    ([], [], []),
    ([(0, 0), (1,)], [0.2], [0.05]),
    ([(0, 0), (1, 0, 0)], [0.2], [0.05]),
    ([(0, 0), (1, 0)], [], [0.05]),
    ([(0, 0), (1, 0)], [0.2], [0.05, 0.05]),
])
def test_stimulus_from_garbled_vectors_fails(vectors, times, ramps):
    with pytest.raises(ValueError):
        decks.Stimulus.from_vectors(("A", "B"), vectors, times, ramps)


def test_stimulus_of_an_unknown_pin_fails():
    with pytest.raises(KeyError):
        decks.Stimulus.held(("A", "B"), (0, 1)).pwl("C", 1.8)


# ----------------------------------------------------------------------------
# Cell centres
# ----------------------------------------------------------------------------
def test_cell_centres_run_slew_index_outer():
    centres = decks.cell_centres([0.1, 0.3, 0.7], [0.002, 0.01, 0.05, 0.1])
    assert [(i, j) for i, j, _, _ in centres] == [
        (0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2)]
    assert centres[0] == (0, 0, pytest.approx(0.2), pytest.approx(0.006))
    assert centres[-1] == (1, 2, pytest.approx(0.5), pytest.approx(0.075))


def test_grid_points_take_the_same_centres(typical):
    gate = gates.gate("inv")
    expected = [(s, l) for _, _, s, l in decks.cell_centres(typical.slews_ns, typical.loads_ff)]
    found = [(p.slew, p.load) for p in decks.centre_points(gate, typical.slews_ns,
                                                            typical.loads_ff)]
    assert found == expected * 2


@pytest.mark.parametrize("slews, loads", [
    ([0.1, 0.1], [1.0, 2.0]),
    ([0.1, 0.2], [2.0, 1.0]),
    ([0.1], [1.0, 2.0]),
    ([0.1, 0.2], []),
    ([0.1, float("nan")], [1.0, 2.0]),
])
def test_cell_centres_of_a_garbled_axis_fail(slews, loads):
    with pytest.raises(ValueError):
        decks.cell_centres(slews, loads)


# ----------------------------------------------------------------------------
# Keeper probes
# ----------------------------------------------------------------------------
def test_walk_steps_are_short_and_fighting_and_changing_steps_whole():
    applied, ends = decks.probe_step_times(6, {2, 5}, changes={3, 5})
    steps = [end - start for start, end in zip(applied, ends)]
    assert steps == pytest.approx([decks.WALK_STEP, decks.FIGHT_STEP, decks.FIGHT_STEP,
                                   decks.WALK_STEP, decks.FIGHT_STEP, decks.WALK_STEP])
    assert applied[0] == pytest.approx(decks.T_START)
    assert all(a == pytest.approx(e) for a, e in zip(applied[1:], ends))


@pytest.mark.parametrize("level, walk, changes", [
    # vectors AB from NULL: B up, A up sets Z (fighting), A down, B down returns
    # to NULL, then A up, B up sets Z (fighting), A down, B down returns to NULL
    (0, ["01", "11", "01", "00", "10", "11", "01", "00"], {2, 4, 6, 8}),
    # A up, B up sets Z, A down, B down returns to NULL (fighting), then A up,
    # B up sets Z, B down, A down returns to NULL (fighting)
    (1, ["10", "11", "01", "00", "10", "11", "10", "00"], {2, 4, 6, 8}),
])
def test_output_changes_of_the_th22_probe_walks(level, walk, changes):
    vectors, checks = TH22.gate.probe_walk(level)
    assert ["".join(map(str, v)) for v in vectors[1:]] == walk
    assert decks.output_changes(TH22.gate, vectors) == changes
    assert set(checks) <= changes


def test_return_to_null_of_the_pmos_probe_keeps_the_whole_step():
    vectors, checks = TH22.gate.probe_walk(0)
    applied, ends = decks.probe_step_times(len(vectors) - 1, set(checks),
                                           changes=decks.output_changes(TH22.gate, vectors))
    returns = sorted(decks.output_changes(TH22.gate, vectors) - set(checks))
    assert returns == [4, 8]
    assert [ends[k - 1] - applied[k - 1] for k in returns] == pytest.approx([decks.FIGHT_STEP] * 2)


def test_probe_checks_sit_before_and_at_the_end_of_each_fighting_step():
    text, _ = decks.flip_probe(TH22, cells.keepers(TH22), PMOS, 0.42, 1.6)
    vectors, checks = TH22.gate.probe_walk(0)
    applied, ends = decks.probe_step_times(len(vectors) - 1, set(checks),
                                           changes=decks.output_changes(TH22.gate, vectors))
    starts = [float(m) for m in re.findall(r"meas tran s\d+ find v\(out\) at=([0-9.]+)n", text)]
    finals = [float(m) for m in re.findall(r"meas tran e\d+ find v\(out\) at=([0-9.]+)n", text)]
    assert starts == pytest.approx([applied[k - 1] - 0.01 for k in checks])
    assert finals == pytest.approx([ends[k - 1] - 0.01 for k in checks])
    assert all(e - s == pytest.approx(decks.FIGHT_STEP) for s, e in zip(starts, finals))


def test_probe_holds_the_other_keeper_at_its_minimum(tmp_path):
    path = tmp_path / "th22.sp"
    path.write_text((cells.CELLS_DIR / "th22.sp").read_text().replace(
        "keeper_wn=0.42", "keeper_wn=0.90"))
    cell = cells.cell("th22", path)
    pmos, nmos = cells.keepers(cell)
    text, expects = decks.flip_probe(cell, (pmos, nmos), pmos, 1.5, 1.6)
    assert "alterparam th22 keeper_wp=1.5" in text
    assert "alterparam th22 keeper_wn=0.42" in text
    assert expects[0].echo == {"w_xkp": pytest.approx(1.5e-6), "w_xkn": pytest.approx(0.42e-6)}

    text, expects = decks.restore(cell, (pmos, nmos), 1.6)
    assert "alterparam th22 keeper_wn=0.9" in text
