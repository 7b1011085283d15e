# ----------------------------------------------------------------------------
# test_screening.py: side states screened at five grid points
# ----------------------------------------------------------------------------
import pytest

from tethra import analysis, cells, config, decks, gates, kit, screening, session, tables
from tethra.ngspice import Record, RunFailure

CFG   = config.load("signoff-typical")
TH23  = gates.gate("th23")
A_UP  = next(a for a in TH23.arcs() if a.pin == "A" and a.input_edge == "rise")
PLACES = decks.screening_places(CFG.slews_ns, CFG.loads_ff)


def measured_with(delays):
    """Point records of A rising on th23: delays[state][place] in seconds."""
    found = {}
    for side, values in delays.items():
        for (slew, load), delay in zip(PLACES, values):
            point = decks.Point(A_UP, side, slew, load)
            found[tables.point_key(*point.key)] = Record("point", point.id, {"delay": delay})
    return found


def screen_of(delays):
    return screening.decide(TH23, measured_with(delays), CFG.slews_ns, CFG.loads_ff)[("A", "rise")]


def test_the_five_places_are_the_grid_corners_and_its_centre():
    assert PLACES == [(0.01, 1.4), (0.01, 50.0), (0.5, 1.4), (0.5, 50.0), (0.0707, 8.37)]
    assert A_UP.side_states == ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))


@pytest.mark.parametrize("order", [0, 1])
def test_one_state_slowest_at_all_five_runs_alone_in_either_order(order):
    first, second = A_UP.side_states[order], A_UP.side_states[1 - order]
    screen = screen_of({first: [2e-11, 5e-11, 8e-11, 9e-11, 4e-11],
                        second: [1e-11, 4e-11, 7e-11, 8e-11, 3e-11]})
    assert screen.states == (first,)
    assert "slowest at all five" in screen.reason


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_state_changing_at_one_place_runs_every_state_in_either_order(order):
    first, second = A_UP.side_states[order], A_UP.side_states[1 - order]
    screen = screen_of({first: [2e-11, 5e-11, 8e-11, 9e-11, 4e-11],
                        second: [1e-11, 4e-11, 7e-11, 9.01e-11, 3e-11]})
    assert screen.states == A_UP.side_states
    assert "the slowest state changes" in screen.reason


def test_missing_delay_at_a_screening_point_runs_every_state():
    states = A_UP.side_states
    measured = measured_with({states[0]: [2e-11] * 5, states[1]: [1e-11] * 5})
    point = decks.Point(A_UP, states[1], *PLACES[2])
    measured[tables.point_key(*point.key)] = Record("point", point.id, {"slew": 1e-11},
                                                      frozenset({"delay"}))
    screen = screening.decide(TH23, measured, CFG.slews_ns, CFG.loads_ff)[("A", "rise")]
    assert screen.states == states and "missing at slew 0.5 ns load 1.4 fF" in screen.reason


def test_tie_goes_to_the_first_state():
    states = A_UP.side_states
    assert screen_of({states[0]: [3e-11] * 5, states[1]: [3e-11] * 5}).states == (states[0],)


def test_rest_of_the_grid_for_the_screened_state():
    states = A_UP.side_states
    screens = {("A", "rise"): screening.Screen(A_UP, (states[1],), "x")}
    rest = screening.rest_points(screens, CFG)
    assert len(rest) == 49 - 5 + 36
    assert {p.side for p in rest} == {states[1]}
    assert not {(p.slew, p.load) for p in rest} & set(PLACES)


def test_points_saved_count_every_dropped_state_off_the_five_places():
    states = A_UP.side_states
    one = screen_of({states[0]: [2e-11] * 5, states[1]: [1e-11] * 5})
    both = screen_of({states[0]: [2e-11] * 4 + [1e-11], states[1]: [1e-11] * 4 + [2e-11]})
    assert one.saved == 49 + 36 - 5 and both.saved == 0


def test_first_points_screen_only_arcs_with_several_states():
    th34w2 = gates.gate("th34w2")
    counts = {}
    for point in decks.first_points(th34w2, CFG):
        key = (point.arc.pin, point.arc.input_edge)
        counts[key] = counts.get(key, 0) + 1
    assert counts[("A", "rise")] == 6 * 5
    assert counts[("B", "rise")] == 2 * 5
    assert counts[("A", "fall")] == 49 + 36
    charge = [p for p in decks.first_points(th34w2, CFG) if p.charge]
    assert len(charge) == sum(len(a.side_states) for a in th34w2.arcs())


def test_screened_gate_cuts_only_the_screened_arcs():
    states = A_UP.side_states
    screens = screening.decide(TH23, measured_with({states[0]: [2e-11] * 5,
                                                    states[1]: [1e-11] * 5}),
                               CFG.slews_ns, CFG.loads_ff)
    gate = screening.ScreenedGate(TH23, screens)
    by_key = {(a.pin, a.input_edge): a for a in gate.arcs()}
    assert by_key[("A", "rise")].side_states == (states[0],)
    assert gate.name == "th23" and gate.inputs == ("A", "B", "C")


# ----------------------------------------------------------------------------
# Session weight
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def header():
    return kit.record().header()


def test_session_weight_counts_keeper_devices_only_where_they_are(header):
    inv = decks.render(cells.cell("inv"), CFG, header)
    th22 = decks.render(cells.cell("th22"), CFG, header, probes=True)
    assert inv.keepers == () and len(th22.keepers) == 2
    assert session.weight(inv) == session.weight(inv, CFG) == len(inv.expects)
    assert session.weight(th22) == session.weight(th22, CFG) == \
        len(th22.expects) + len(th22.later[1]) + 2 * session.PROBE_WEIGHT


def test_session_weight_counts_one_state_of_every_screened_arc(header):
    for name, screened in (("th23", 3), ("th34w2", 4)):
        deck = decks.render(cells.cell(name), CFG, header, probes=True)
        assert session.weight(deck, CFG) - session.weight(deck) == screened * 80
    sweep_only = config.load("cross-sf-hot")
    deck = decks.render(cells.cell("th23"), sweep_only, header, probes=False, points=[])
    assert not sweep_only.tables and session.weight(deck, sweep_only) == session.weight(deck)


# ----------------------------------------------------------------------------
# Replay
# ----------------------------------------------------------------------------
def test_replay_without_a_screened_rest_point_names_the_point():
    states = A_UP.side_states
    measured = measured_with({states[0]: [2e-11] * 5, states[1]: [1e-11] * 5})
    screens = screening.decide(TH23, measured, CFG.slews_ns, CFG.loads_ff)
    first = screening.rest_points(screens, CFG)[0]
    with pytest.raises(RunFailure) as failure:
        analysis.replayed_grid("th23", TH23, CFG, measured)
    text = str(failure.value)
    assert text == (f"th23 tt_025C_1v80 point {first.id}: "
                    "point missing from the session's records")


@pytest.fixture(scope="module")
def th22_deck(header):
    return decks.render(cells.cell("th22"), CFG, header, probes=True)


def point_record(expect, **changes):
    values = {name: expect.echo.get(name, 1e-10) for name in expect.fields}
    values.update({"vstart": 0.0, "vend": 1.8}, **changes)
    return Record("point", expect.id, values)


def test_point_records_meet_their_expects_on_replay(th22_deck):
    expects = th22_deck.later[1]
    charged = next(e for e in expects if "q" in e.fields)
    records = [point_record(expects[0]), point_record(charged)]
    analysis.check_points(th22_deck, "tt_025C_1v80", records)


@pytest.mark.parametrize("garble, reason", [
    ("echo", "echo cl"), ("field", "missing field: slew"), ("charge", "missing field: q"),
    ("id", "is not PIN.EDGE.SIDE")])
def test_garbled_point_record_fails_on_replay(th22_deck, garble, reason):
    expects = th22_deck.later[1]
    charged = next(e for e in expects if "q" in e.fields)
    record = point_record(charged if garble == "charge" else expects[0])
    if garble == "echo":
        record.values["cl"] *= 1.02
    elif garble in ("field", "charge"):
        del record.values["slew" if garble == "field" else "q"]
    else:
        record.id = "A.rise"
    with pytest.raises(RunFailure, match=reason) as failure:
        analysis.check_points(th22_deck, "tt_025C_1v80", [record])
    assert "\n" not in str(failure.value)


def test_screening_rule_is_part_of_the_cache_key(header):
    """The session deck names the build's method, which the cache key hashes, so a
    change of the screening rule runs every session again."""
    from tethra import build, cache, config
    method = build.method(config.roles())
    assert screening.METHOD in method
    deck = decks.render(cells.cell("th23"), CFG, header, method=method, probes=True)
    assert screening.METHOD in deck.deck
    other = decks.render(cells.cell("th23"), CFG, header, probes=True,
                         method=method.replace(screening.METHOD, "every state runs"))
    assert cache.key(deck.deck, "ngspice-45") != cache.key(other.deck, "ngspice-45")
