# ----------------------------------------------------------------------------
# test_history.py: start-history bench records and hand check
# ----------------------------------------------------------------------------
import importlib.util

import pytest

from conftest import ROOT
from tethra import cells, config, decks
from tethra.ngspice import Record, RunFailure, parse

TYPICAL = config.load("signoff-typical")
SLOW    = config.load("slow-sign-off")
VDD     = TYPICAL.corner.vdd
CORNER  = TYPICAL.corner.name


def _load():
    spec = importlib.util.spec_from_file_location("history", ROOT / "bench" / "history.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


history = _load()
TH22    = cells.cell("th22")
TH34W2  = cells.cell("th34w2")
NODES   = history.stack_nodes(TH22)
POINTS  = history.history_points(TH22.gate, TYPICAL)
FIRST, SECOND = POINTS[0], POINTS[1]


def point_record(point, delay_ps, failed=(), vdd=VDD):
    rising_out = point.arc.output_edge == "rise"
    values = {"delay": delay_ps * 1e-12, "slew": 2e-11, "sin": point.slew * 1e-9,
              "cl": point.load * 1e-15, "vstart": 0.0 if rising_out else vdd,
              "vend": vdd if rising_out else 0.0}
    for name in failed:
        del values[name]
    return Record("point", point.id, values, frozenset(failed))


def node_record(point, start, volts=0.3, nodes=NODES):
    values = {history.node_field(node): volts for node in nodes}
    return Record(history.NODE_KIND, history.record_id(start, point.id), values)


def session(delays):
    """Records of th22 points as a session prints them: forced round, then held."""
    records = [Record("witness", "op", {"id_n": 1e-4, "id_p": 1e-4, "supply": VDD})]
    for start in history.STARTS:
        for point, pair in delays.items():
            records += [point_record(point, pair[history.STARTS.index(start)]),
                        node_record(point, start)]
    return records


def read(records, points=(FIRST, SECOND)):
    return history.read_points(TH22, TYPICAL, records, list(points), NODES)


# ----------------------------------------------------------------------------
# Nodes and rounds
# ----------------------------------------------------------------------------
def test_stack_nodes_are_the_nets_that_are_neither_ports_nor_n():
    assert history.stack_nodes(TH22) == ("sa", "ga")
    assert history.stack_nodes(TH34W2) == ("sa", "sb", "sc", "ga", "gb", "gc")
    assert history.hand_nodes(TH34W2) == ("ga", "gb", "gc", "n")


def test_node_samples_stand_before_the_closing_destroy_all(header):
    text, expects = history.node_point(TH22, header, TYPICAL, FIRST, history.TRIAL, NODES)
    lines = text.splitlines()
    assert lines[-1] == "destroy all"
    assert lines[-2] == (f'echo "@@ nodes id=held.{FIRST.id} v_sa=$&v_sa v_ga=$&v_ga"')
    assert lines[-3] == "meas tran v_ga find v(xdut.ga) at=0.199n"
    assert [(e.kind, e.id) for e in expects] == [("point", FIRST.id), ("nodes", f"held.{FIRST.id}")]


def test_text_without_its_closing_destroy_all_is_refused():
    with pytest.raises(history.HistoryError, match="not 'destroy all'"):
        history.insert("tran 1p 2n\necho done\n", ["meas tran x find v(a) at=1n"], "here")


def test_held_falling_points_run_with_n_low_and_n_returns_high(header):
    plan = history.rounds(TH22, header, TYPICAL, POINTS)
    texts = [text for text, _ in plan]
    assert "alterparam tethra_nodeset_n" not in texts[0] + texts[1]
    assert texts[2].startswith("alterparam tethra_nodeset_n=0\nreset\n")
    assert texts[-1] == "alterparam tethra_nodeset_n=1.8\nreset"
    held_falling = [e.id for e in plan[2][1] if e.kind == "nodes"]
    assert held_falling and all(".fall." in name for name in held_falling)
    for _, expects in plan:
        keys = [(e.kind, e.id) for e in expects]
        assert len(keys) == len(set(keys))


# ----------------------------------------------------------------------------
# Worst difference
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_picked_in_either_order(order):
    measures = read(session({FIRST: (100.0, 103.0), SECOND: (20.0, 19.0)}))
    found = history.differences(measures, [(FIRST, SECOND)[k] for k in order])
    by_ps, by_percent = history.worst(found, "ps"), history.worst(found, "percent")
    assert by_ps.point == FIRST and by_ps.ps == pytest.approx(3.0)
    assert by_percent.point == SECOND and by_percent.percent == pytest.approx(-5.0)


def test_worst_of_nothing_fails():
    with pytest.raises(history.HistoryError, match="no differences"):
        history.worst([], "ps")


# ----------------------------------------------------------------------------
# Missing and garbled records
# ----------------------------------------------------------------------------
def test_complete_records_are_read():
    measures = read(session({FIRST: (100.0, 103.0), SECOND: (20.0, 19.0)}))
    assert measures[("held", FIRST.id)].delay == pytest.approx(103e-12)
    assert measures[("forced", SECOND.id)].nodes == {"v_sa": 0.3, "v_ga": 0.3}


def test_missing_point_fails_naming_cell_corner_and_point():
    records = session({FIRST: (100.0, 103.0), SECOND: (20.0, 19.0)})[:-2]
    with pytest.raises(history.HistoryError,
                       match=f"^th22 {CORNER} held point {SECOND.id}: no record$"):
        read(records)


def test_missing_nodes_record_fails():
    records = session({FIRST: (100.0, 103.0)})
    del records[-1]
    with pytest.raises(history.HistoryError,
                       match=f"^th22 {CORNER} point {FIRST.id}: no nodes/hand record follows"):
        read(records, [FIRST])


@pytest.mark.parametrize("garble, message", [
    (lambda r: r[2].values.pop("v_ga"), "nodes record holds no v_ga"),
    (lambda r: r[2].values.update(v_gb=0.1), "nodes record holds an unexpected v_gb"),
    (lambda r: r.__setitem__(1, point_record(FIRST, 100.0, failed=("delay",))),
     "measure delay failed"),
    (lambda r: r.__setitem__(2, node_record(SECOND, "forced")), "followed by nodes record"),
    (lambda r: r.__setitem__(2, node_record(FIRST, "warm")), "followed by nodes record"),
    (lambda r: r.insert(3, node_record(FIRST, "held")), "follows no point record"),
])
def test_garbled_records_fail(garble, message):
    records = session({FIRST: (100.0, 103.0)})
    garble(records)
    with pytest.raises(history.HistoryError, match=message) as error:
        read(records, [FIRST])
    assert str(error.value).startswith(f"th22 {CORNER}")
    assert "\n" not in str(error.value)


def test_point_measured_twice_fails():
    records = session({FIRST: (100.0, 103.0)})
    records += records[-2:]
    with pytest.raises(history.HistoryError, match=f"held point {FIRST.id}: measured twice"):
        read(records, [FIRST])


def test_point_off_its_start_rail_fails():
    records = session({FIRST: (100.0, 103.0)})
    records[3].values["vstart"] = VDD / 2
    with pytest.raises(history.HistoryError, match="not at its start rail"):
        read(records, [FIRST])


def test_garbled_or_failed_node_sample_in_ngspice_output_fails_the_run(header):
    _, expects = history.node_point(TH22, header, TYPICAL, FIRST, history.TRIAL, NODES)
    point = (f"@@ point id={FIRST.id} delay=1e-11 slew=2e-11 sin=1e-11 cl=1.4e-15 "
             f"vstart=0 vend=1.8 w_xkp=4.2e-07 w_xkn=4.2e-07")
    garbled = f"{point}\n@@ nodes id=held.{FIRST.id} v_sa=0.1 v_ga=0.2x\n"
    with pytest.raises(RunFailure, match=f"th22 {CORNER} point nodes/held.{FIRST.id}: "
                                         "field v_ga has an unparsed value"):
        parse(garbled, "", expects, "th22", CORNER)
    failed = (f"{point}\nmeas tran v_ga find v(xdut.ga) at=0.199n failed!\n"
              f"@@ nodes id=held.{FIRST.id} v_sa=0.1 v_ga=0\n")
    with pytest.raises(RunFailure, match="measure v_ga failed"):
        parse(failed, "", expects, "th22", CORNER)


# ----------------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------------
HAND_NODES = history.hand_nodes(TH34W2)
SLOW_VDD   = SLOW.corner.vdd


def hand_records(measured_ps, delay_ps=400.0):
    """th34w2 hand-check records whose estimate is 200 ps: each node 1 fF, 0.8 V
    forced and 0.4 V held at the edge, 1.6 V at the crossing, so dQ = 1.6 fC
    and Q = 3.2 fC in 400 ps."""
    point = history.hand_place(TH34W2, SLOW)
    records = []
    for start, delay, volts in (("forced", delay_ps, 0.8),
                                ("held", delay_ps + measured_ps, 0.4)):
        values = {}
        for node in HAND_NODES:
            values[history.node_field(node, history.EDGE_FIELD)] = volts
            values[history.node_field(node, history.CROSS_FIELD)] = 1.6
        records += [point_record(point, delay, vdd=SLOW_VDD),
                    Record(history.HAND_KIND, start, values)]
    caps = {history.node_field(node, history.CAP_FIELD): 1e-15 for node in HAND_NODES}
    return records + [Record(history.CAP_KIND, "held", caps)]


def test_hand_check_terms():
    check = history.read_hand(TH34W2, SLOW, hand_records(100.0))
    assert check.extra_charge == pytest.approx(1.6e-15)
    assert check.charge == pytest.approx(3.2e-15)
    assert check.current == pytest.approx(8e-6)
    assert check.estimate == pytest.approx(200e-12)
    assert check.measured == pytest.approx(100e-12)


@pytest.mark.parametrize("ratio, passes", [(2.01, False), (1.99, True),
                                           (0.49, False), (0.51, True)])
def test_hand_check_factor_limit(ratio, passes):
    check = history.read_hand(TH34W2, SLOW, hand_records(200.0 / ratio))
    assert check.ratio == pytest.approx(ratio)
    assert history.within_factor(check.estimate, check.measured) is passes


def test_supply_depths_of_th34w2_follow_its_stack():
    assert history.supply_depths(TH34W2, HAND_NODES) == {"ga": 1, "gb": 2, "gc": 3, "n": 4}


def test_elmore_estimate_weighs_each_node_by_its_depth():
    check = history.HandCheck(("a", "b"), {"a": 0.8, "b": 0.8}, {"a": 0.4, "b": 0.8},
                              {"a": 1.6, "b": 1.6}, {"a": 1e-15, "b": 1e-15}, 400e-12, 60e-12,
                              {"a": 1, "b": 3})
    assert check.estimate == pytest.approx(100e-12)
    assert check.weighted_estimate == pytest.approx(50e-12)
    assert check.weighted_ratio == pytest.approx(50 / 60)


def test_elmore_estimate_without_every_depth_fails():
    check = history.HandCheck(("a", "b"), {"a": 0.8, "b": 0.8}, {"a": 0.4, "b": 0.8},
                              {"a": 1.6, "b": 1.6}, {"a": 1e-15, "b": 1e-15}, 400e-12, 60e-12,
                              {"a": 1})
    with pytest.raises(history.HistoryError, match="no supply depth for every node"):
        check.weighted_estimate


def test_hand_check_of_the_wrong_sign_fails():
    check = history.read_hand(TH34W2, SLOW, hand_records(-150.0))
    assert not history.within_factor(check.estimate, check.measured)


def test_hand_check_without_its_capacitance_record_fails():
    with pytest.raises(history.HistoryError,
                       match=f"^th34w2 {SLOW.corner.name} hand check capacitance: 0 records"):
        history.read_hand(TH34W2, SLOW, hand_records(100.0)[:-1])


def test_hand_check_without_its_held_point_fails():
    point = history.hand_place(TH34W2, SLOW)
    with pytest.raises(history.HistoryError,
                       match=f"hand check held point {point.id}: no record"):
        history.read_hand(TH34W2, SLOW, hand_records(100.0)[:2] + hand_records(100.0)[-1:])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_cell_that_holds_no_state_is_refused(capsys):
    with pytest.raises(SystemExit) as exit_info:
        history.main(["--cells", "th12"])
    assert exit_info.value.code == 2
    assert "th12 holds no state" in capsys.readouterr().err


def test_unknown_cell_ends_in_one_line(capsys):
    assert history.main(["--cells", "th99", "--build", "unused"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "unknown cell 'th99'" in err[0]


def test_hand_place_is_a_table_point():
    assert history.hand_place(TH34W2, SLOW) in history.history_points(TH34W2.gate, SLOW)
    assert decks.screening_places(SLOW.slews_ns, SLOW.loads_ff)[-1] == \
        history.grid_centre(SLOW)


@pytest.mark.parametrize("value, text", [(-0.004, "0.00"), (0.004, "0.00"), (-0.006, "-0.01"),
                                         (22.96, "+22.96")])
def test_signed_figures_show_a_rounded_zero_without_sign(value, text):
    assert history.signed(value) == text
