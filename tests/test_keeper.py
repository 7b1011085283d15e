# ----------------------------------------------------------------------------
# test_keeper.py: keeper bisection, outcomes and combination
# ----------------------------------------------------------------------------
import re
import shutil

import pytest

from conftest import CASES
from tethra import cells, config, keeper, keeper_check, netlist
from tethra.ngspice import Record, RunFailure

ROLES = config.roles()

TH22 = cells.cell("th22")
SS   = config.load("slow-sign-off")
TT   = config.load("signoff-typical")


def threshold(limit, seen=None):
    """A probe that flips below `limit` um, counting its calls."""
    def probe(width):
        if seen is not None:
            seen.append(width)
        return width < limit
    return probe


# ----------------------------------------------------------------------------
# Keeper devices
# ----------------------------------------------------------------------------
def test_th22_keepers_from_the_netlist():
    found = cells.keepers(TH22)
    assert [(k.device, k.kind, k.param, k.held) for k in found] == [
        ("XKP", "PMOS", "keeper_wp", 0, ), ("XKN", "NMOS", "keeper_wn", 1)]
    assert found[0].vector == "@m.xdut.xkp.msky130_fd_pr__pfet_01v8_hvt[w]"


def test_keeper_gate_must_be_the_output(tmp_path):
    text = (cells.CELLS_DIR / "th22.sp").read_text().replace(
        "XKP n Z VPWR VPB", "XKP n A VPWR VPB")
    path = tmp_path / "th22.sp"
    path.write_text(text)
    with pytest.raises(cells.CellError, match="keeper XKP of th22 must take its gate from Z"):
        cells.keepers(cells.cell("th22", path))


# ----------------------------------------------------------------------------
# Flip limit
# ----------------------------------------------------------------------------
def test_flip_limit_brackets_the_threshold_within_the_resolution():
    seen = []
    limit = keeper.flip_limit(threshold(9.7345, seen), 0.42)
    assert limit.low < 9.7345 <= limit.high
    assert limit.high - limit.low <= keeper.RESOLUTION_UM + 1e-9
    assert seen[:6] == [0.42, 0.84, 1.68, 3.36, 6.72, 13.44]


def test_flip_limit_below_the_minimum_is_empty():
    seen = []
    assert keeper.flip_limit(threshold(0.41, seen), 0.42) == keeper.Limit(None, 0.42)
    assert seen == [0.42]


def test_flip_limit_above_the_last_doubling_is_open():
    limit = keeper.flip_limit(threshold(1000.0), 0.42)
    assert limit == keeper.Limit(round(0.42 * 2 ** keeper.MAX_DOUBLINGS, 4), None)


def test_flip_limit_just_inside_the_last_doubling():
    last = 0.42 * 2 ** keeper.MAX_DOUBLINGS
    limit = keeper.flip_limit(threshold(last - 0.001), 0.42)
    assert limit.high is not None and limit.low < last - 0.001 <= limit.high


def test_bisection_stops_after_twelve_steps():
    seen = []
    keeper.flip_limit(threshold(30.0001, seen), 0.42, resolution=1e-9)
    doublings = 7
    assert len(seen) == 1 + doublings + keeper.MAX_STEPS


def test_bisection_stops_at_the_resolution_before_twelve_steps():
    seen = []
    limit = keeper.flip_limit(threshold(0.5, seen), 0.42)
    # 0.42 to 0.84 halves to 0.0066 um in six steps
    assert len(seen) == 2 + 6
    assert limit.high - limit.low <= keeper.RESOLUTION_UM + 1e-9


def test_bracket_just_over_the_resolution_takes_one_more_step():
    # six steps leave 0.4988 to 0.5053, a bracket of 0.0065 um
    seen = []
    keeper.flip_limit(threshold(0.5, seen), 0.42, resolution=0.0064)
    assert len(seen) == 2 + 7


# ----------------------------------------------------------------------------
# Hold width
# ----------------------------------------------------------------------------
def holds_above(width):
    return lambda w: w >= width


def test_hold_at_the_minimum():
    assert keeper.hold_width(holds_above(0.1), 0.42) == keeper.Hold(0.42, True)


def test_hold_above_the_minimum_is_bisected():
    hold = keeper.hold_width(holds_above(1.234), 0.42)
    assert not hold.minimum and 1.234 <= hold.width <= 1.234 + keeper.RESOLUTION_UM


def test_no_hold_up_to_the_last_doubling():
    assert keeper.hold_width(holds_above(1000.0), 0.42) == keeper.Hold(None, False)


def test_hold_just_inside_and_just_past_the_last_doubling():
    last = 0.42 * 2 ** keeper.MAX_DOUBLINGS
    inside = keeper.hold_width(holds_above(last), 0.42)
    assert not inside.minimum and last - keeper.RESOLUTION_UM < inside.width <= last
    assert keeper.hold_width(holds_above(last + 0.001), 0.42) == keeper.Hold(None, False)


def test_round_up_to_the_hundredth():
    assert keeper.round_up(0.42) == pytest.approx(0.42)
    assert keeper.round_up(0.4201) == pytest.approx(0.43)
    assert keeper.round_up(1.2399999) == pytest.approx(1.24)


# ----------------------------------------------------------------------------
# Probe outcomes
# ----------------------------------------------------------------------------
PMOS = cells.keepers(TH22)[0]


def flip_record(*levels):
    values = {"w_xkp": 4.2e-7, "w_xkn": 4.2e-7}
    for n, (start, end) in enumerate(levels):
        values[f"s{n}"], values[f"e{n}"] = start, end
    return Record("flip", "keeper_wp.0.4200", values)


def test_flip_needs_every_change_within_the_band():
    assert keeper.flip_outcome(flip_record((0.0, 1.45), (0.0, 1.6)), PMOS, 1.6, 2)
    assert not keeper.flip_outcome(flip_record((0.0, 1.43), (0.0, 1.6)), PMOS, 1.6, 2)
    assert not keeper.flip_outcome(flip_record((0.0, 1.6), (0.0, 1.43)), PMOS, 1.6, 2)


def test_flip_with_its_start_state_missed_is_refused():
    with pytest.raises(keeper.KeeperError, match="held state 1 not reached"):
        keeper.flip_outcome(flip_record((0.0, 1.6), (0.17, 1.6)), PMOS, 1.6, 2)


@pytest.mark.parametrize("levels, checks, missing", [
    ((), 2, "s0"),
    (((0.0, 1.6),), 2, "s1"),
    (((0.0, 1.6), (0.0, 1.6)), 0, "no fighting change")])
def test_flip_record_without_its_levels_is_a_run_failure(levels, checks, missing):
    with pytest.raises(RunFailure, match=missing):
        keeper.flip_outcome(flip_record(*levels), PMOS, 1.6, checks)


def test_flip_record_missing_one_end_level_is_a_run_failure():
    record = flip_record((0.0, 1.6), (0.0, 1.6))
    del record.values["e1"]
    with pytest.raises(RunFailure, match="holds no e1"):
        keeper.flip_outcome(record, PMOS, 1.6, 2)


def test_hold_outcome_band_edges():
    def hold(z):
        return [Record("hold", "x.10", {"z": z})]
    assert keeper.hold_outcome(hold(0.159), 0, 1.6)
    assert not keeper.hold_outcome(hold(0.161), 0, 1.6)
    assert keeper.hold_outcome(hold(1.441), 1, 1.6)
    assert not keeper.hold_outcome(hold(1.439), 1, 1.6)


def test_hold_without_records_or_levels_is_a_run_failure():
    with pytest.raises(RunFailure, match="no record"):
        keeper.hold_outcome([], 0, 1.6)
    with pytest.raises(RunFailure, match="holds no z"):
        keeper.hold_outcome([Record("hold", "x.10", {"w_xkp": 4.2e-7})], 0, 1.6)


# ----------------------------------------------------------------------------
# Replay from records
# ----------------------------------------------------------------------------
class FakeSession:
    """Answers probes from thresholds, as a session would from ngspice."""

    def __init__(self, flip_limits, vdd, odd=None):
        # odd: widths above the limit that flip all the same, as a device
        # current that is not monotonic in width would make them
        self.flip_limits, self.vdd, self.odd = flip_limits, vdd, odd or {}

    def send(self, text, expects):
        found = []
        for expect in expects:
            values = dict(expect.echo)
            if expect.kind == "flip":
                param, width = expect.id.split(".", 1)
                width = float(width.removesuffix(".confirm"))
                held = 0 if param == "keeper_wp" else 1
                flips = width < self.flip_limits[param] or width in self.odd.get(param, ())
                for name in expect.fields:
                    if name.startswith("s"):
                        values[name] = held * self.vdd
                    elif name.startswith("e"):
                        values[name] = (1 - held if flips else held) * self.vdd
            elif expect.kind == "hold":
                if expect.id.startswith("committed"):
                    level = int(expect.id[len("committed")])
                else:
                    level = 1 if expect.id.startswith("keeper_wn") else 0
                values["z"] = level * self.vdd
            found.append(Record(expect.kind, expect.id, values))
        return found


def test_replay_gives_the_session_result_and_misses_a_dropped_record():
    session = FakeSession({"keeper_wp": 9.7345, "keeper_wn": 0.99}, SS.corner.vdd)
    records = keeper.probe_session(TH22, SS, session)
    assert records[-1].kind == "elapsed" and records[-1].values["probes"] > 0

    result = keeper.from_records(TH22, SS, records)
    pmos, nmos = result.devices
    assert pmos.limit.low < 9.7345 <= pmos.limit.high
    assert nmos.limit.low < 0.99 <= nmos.limit.high
    assert pmos.hold == keeper.Hold(0.42, True)
    assert result.hold_failures(SS.corner.vdd) == []

    dropped = [r for r in records if not (r.kind == "flip" and r.id == "keeper_wp.6.7200")]
    with pytest.raises(RunFailure, match="keeper probe missing"):
        keeper.from_records(TH22, SS, dropped)


@pytest.mark.parametrize("garble, reason", [
    ("echo", "echo w_xkp"), ("field", "missing field: e0"), ("elapsed", "missing field: seconds")])
def test_replay_holds_every_probe_record_to_its_expect(garble, reason):
    session = FakeSession({"keeper_wp": 9.7345, "keeper_wn": 0.99}, SS.corner.vdd)
    records = keeper.probe_session(TH22, SS, session)
    probe = next(r for r in records if r.kind == "flip" and r.id.startswith("keeper_wp"))
    if garble == "echo":
        probe.values["w_xkp"] *= 1.02
    elif garble == "field":
        del probe.values["e0"]
    else:
        del records[-1].values["seconds"]
    with pytest.raises(RunFailure, match=reason) as failure:
        keeper.from_records(TH22, SS, records)
    assert "\n" not in str(failure.value)


def test_replay_refuses_a_probe_recorded_twice():
    session = FakeSession({"keeper_wp": 9.7345, "keeper_wn": 0.99}, TT.corner.vdd)
    records = keeper.probe_session(TH22, TT, session)
    twice = records + [r for r in records if r.kind == "flip"][:1]
    with pytest.raises(RunFailure, match="recorded twice"):
        keeper.from_records(TH22, TT, twice)


def test_confirmation_widths_of_a_bracket():
    assert keeper.confirmation_widths(keeper.Limit(1.903, 1.910), 0.42) == [
        (pytest.approx(1.7127), True), (pytest.approx(2.101), False)]
    # the low end's 0.9 never goes under the kit's minimum
    assert keeper.confirmation_widths(keeper.Limit(0.46, 0.47), 0.42)[0] == (0.42, True)
    assert keeper.confirmation_widths(keeper.Limit(0.47, 0.48), 0.42)[0] == \
        (pytest.approx(0.423), True)
    assert keeper.confirmation_widths(keeper.Limit(None, 0.42), 0.42) == [
        (pytest.approx(0.462), False)]
    assert keeper.confirmation_widths(keeper.Limit(53.76, None), 0.42) == [
        (pytest.approx(48.384), True)]


def test_confirmations_agree_on_a_monotonic_device():
    session = FakeSession({"keeper_wp": 9.7345, "keeper_wn": 0.99}, TT.corner.vdd)
    result = keeper.from_records(TH22, TT, keeper.probe_session(TH22, TT, session))
    for device in result.devices:
        assert [c.flips for c in device.confirm] == [True, False]
        assert all(c.agrees for c in device.confirm)


@pytest.mark.parametrize("odd", ["low", "high"])
def test_confirmation_that_contradicts_the_bracket_fails_the_keeper_check(odd):
    from tethra import build
    from tethra.report import CellResult
    clean = FakeSession({"keeper_wp": 9.7345, "keeper_wn": 0.99}, TT.corner.vdd)
    limit = keeper.from_records(TH22, TT, keeper.probe_session(TH22, TT, clean)).devices[0].limit
    below, above = keeper.confirmation_widths(limit, 0.42)

    # a device that flips again past the high end, or stops flipping under the low end
    results, cfgs = {}, []
    for name in config.roles().flip_configs:
        cfg = config.load(name)
        if odd == "high":
            session = FakeSession({"keeper_wp": 9.7345, "keeper_wn": 0.99}, cfg.corner.vdd,
                                  odd={"keeper_wp": {above[0]}})
        else:
            session = FakeSession({"keeper_wp": 9.7345, "keeper_wn": 0.99}, cfg.corner.vdd)
            original = session.send

            def send(text, expects, original=original):
                found = original(text, expects)
                for record in found:
                    if record.id == f"keeper_wp.{below[0]:.4f}.confirm":
                        record.values["e0"] = record.values["e1"] = 0.0
                return found
            session.send = send
        found = keeper.from_records(TH22, cfg, keeper.probe_session(TH22, cfg, session))
        results[name] = {"th22": CellResult("th22", cfg.corner.name, keeper=found)}
        cfgs.append(cfg)

    built = build.Built(results=results)
    keeper_check.combine(built, cfgs, {})
    pmos, nmos = built.keepers["th22"]
    assert keeper.contradicted([pmos, nmos]) == [pmos]
    assert len(pmos.contradictions) == len(ROLES.flip) and pmos.miss is None
    assert [(cell, c.keeper.device) for cell, c, _ in built.checks] == [("th22", "XKP")]
    expected = "should hold and flipped" if odd == "high" else "should flip and held"
    assert expected in built.checks[0][2]
    assert any(key == "keeper:th22/keeper_wp" and "confirmation contradicts" in text
               for key, text in built.rows["th22"])


def flip_results(cfgs, limits_wn):
    """Built of th22 at each configuration, from stand-in sessions whose keeper NMOS
    stops flipping at limits_wn[configuration name] um."""
    from tethra import build
    from tethra.report import CellResult
    results = {}
    for cfg in cfgs:
        session = FakeSession({"keeper_wp": 9.7345, "keeper_wn": limits_wn[cfg.name]},
                              cfg.corner.vdd)
        found = keeper.from_records(TH22, cfg, keeper.probe_session(TH22, cfg, session))
        results[cfg.name] = {"th22": CellResult("th22", cfg.corner.name, keeper=found)}
    return build.Built(results=results)


def test_sweep_only_flip_configuration_sizes_the_keeper():
    cfgs = [config.load(name) for name in ROLES.flip_configs]
    cold = config.load("cross-ss-cold-1v60")
    assert not cold.tables and not cold.sign_off and keeper.in_session(cold)
    assert not keeper.in_session(config.load("cross-sf-cold"))

    # the NMOS stops flipping under the minimum at ss, -40 C, 1.60 V alone
    limits = {cfg.name: 0.99 for cfg in cfgs}
    limits[cold.name] = 0.40
    built = flip_results(cfgs, limits)
    keeper_check.combine(built, cfgs, {})
    nmos = built.keepers["th22"][1]
    assert nmos.binding == "ss_n40C_1v60" and nmos.limits["ss_n40C_1v60"].low is None
    assert nmos.miss == ("bracket empty: hold width 0.42 um, flip limit at ss_n40C_1v60 "
                         "below the minimum 0.42 um")
    assert ("keeper:th22/keeper_wn", f"measured miss: {nmos.miss}") in built.rows["th22"]


@pytest.mark.parametrize("first", [True, False])
def test_flip_configuration_wins_its_corner_over_another_in_either_order(first):
    from dataclasses import replace
    cfgs = [config.load(name) for name in ROLES.flip_configs]
    cold = config.load("cross-ss-cold-1v60")
    other = replace(cold, name="user-ss-cold", roles=(), tables=True)
    limits = {cfg.name: 0.99 for cfg in cfgs}
    limits[cold.name], limits[other.name] = 0.40, 5.0
    built = flip_results(cfgs + [other], limits)
    keeper_check.combine(built, [other] + cfgs if first else cfgs + [other], {})
    nmos = built.keepers["th22"][1]
    assert nmos.binding == "ss_n40C_1v60" and "below the minimum" in nmos.miss


def test_sign_off_build_without_a_cold_flip_configuration_lacks_its_check():
    from tethra import build
    cfgs = [config.load(name) for name in ROLES.flip_configs if name != "cross-ff-cold-1v60"]
    built = build.Built()
    keeper_check.lacking(built, cfgs, ["inv", "th22"], {}, False)
    assert built.checks == [("th22", None, "not made, the build lacks a keeper-flip "
                                           "configuration at ff_n40C_1v60; --skip-keeper-check "
                                           "builds without it")]


def test_flip_configurations_alone_note_that_no_width_was_combined():
    from tethra import build
    built = build.Built()
    cold = [config.load(name) for name in ROLES.flip_configs[3:5]]
    keeper_check.lacking(built, cold + [config.load("cross-sf-cold")], ["inv", "th22"], {}, False)
    assert built.checks == []
    assert built.notes == ["keeper widths not combined: th22: the build lacks a keeper-flip "
                           "configuration at tt_025C_1v80, ss_125C_1v60, ff_n40C_1v95, "
                           "ff_n40C_1v60"]
    quiet = build.Built()
    keeper_check.lacking(quiet, [config.load("cross-sf-cold")], ["th22"], {}, False)
    assert quiet.notes == [] and quiet.checks == []


def test_no_hold_probe_away_from_the_hold_corner():
    session = FakeSession({"keeper_wp": 5.0, "keeper_wn": 0.8}, TT.corner.vdd)
    records = keeper.probe_session(TH22, TT, session)
    assert not [r for r in records if r.kind == "hold"]


# ----------------------------------------------------------------------------
# Three corners
# ----------------------------------------------------------------------------
def corner_results(limits_wp, hold_wp=keeper.Hold(0.42, True), limits_wn=None):
    found = {}
    keepers = cells.keepers(TH22)
    limits_wn = limits_wn or {c: keeper.Limit(0.99, 1.0) for c in ROLES.flip}
    for corner in ROLES.flip:
        hold = hold_wp if corner == ROLES.hold else None
        found[corner] = keeper.CornerResult(corner, [
            keeper.DeviceResult(keepers[0], limits_wp[corner], hold),
            keeper.DeviceResult(keepers[1], limits_wn[corner],
                                keeper.Hold(0.42, True) if hold else None)])
    return found


@pytest.mark.parametrize("pair", [("ss_125C_1v60", "ff_n40C_1v95"),
                                  ("ss_n40C_1v60", "ff_n40C_1v60")])
@pytest.mark.parametrize("order", [0, 1])
def test_binding_corner_is_the_lowest_flip_limit_in_either_order(pair, order):
    low, high = keeper.Limit(1.75, 1.76), keeper.Limit(5.25, 5.26)
    limits = {c: keeper.Limit(8.0, 8.01) for c in ROLES.flip}
    limits[pair[0]], limits[pair[1]] = (low, high) if order == 0 else (high, low)
    choice = keeper.combine(TH22, corner_results(limits), ROLES)[0]
    assert choice.binding == pair[order]
    assert choice.chosen == pytest.approx(0.42)
    assert choice.margin == pytest.approx(1.75 - 0.42)


def test_hold_width_above_a_flip_limit_is_an_empty_bracket():
    limits = {c: keeper.Limit(0.60, 0.61) for c in ROLES.flip}
    choice = keeper.combine(TH22, corner_results(limits, keeper.Hold(0.6012, False)), ROLES)[0]
    assert choice.chosen == pytest.approx(0.61)
    assert "bracket empty" in choice.miss


def test_hold_width_just_under_a_flip_limit_is_chosen():
    limits = {c: keeper.Limit(0.62, 0.63) for c in ROLES.flip}
    choice = keeper.combine(TH22, corner_results(limits, keeper.Hold(0.6012, False)), ROLES)[0]
    assert choice.miss is None and choice.chosen == pytest.approx(0.61)


def test_minimum_that_does_not_flip_is_an_empty_bracket():
    limits = {c: keeper.Limit(5.0, 5.01) for c in ROLES.flip}
    limits["ff_n40C_1v95"] = keeper.Limit(None, 0.42)
    choice = keeper.combine(TH22, corner_results(limits), ROLES)[0]
    assert "below the minimum" in choice.miss and choice.binding == "ff_n40C_1v95"


def test_probe_miss_at_one_corner_leaves_the_device_unchosen():
    found = corner_results({c: keeper.Limit(5.0, 5.01) for c in ROLES.flip})
    found["ff_n40C_1v95"].devices[0].miss = "flip probe keeper_wp.0.4200: held state 1 not reached"
    choice, other = keeper.combine(TH22, found, ROLES)
    assert choice.miss == "ff_n40C_1v95: flip probe keeper_wp.0.4200: held state 1 not reached"
    assert choice.chosen is None and choice.binding is None
    assert other.miss is None and other.chosen == pytest.approx(0.42)


def test_no_holding_width_leaves_the_device_unchosen():
    limits = {c: keeper.Limit(5.0, 5.01) for c in ROLES.flip}
    choice = keeper.combine(TH22, corner_results(limits, keeper.Hold(None, False)), ROLES)[0]
    last = 0.42 * 2 ** keeper.MAX_DOUBLINGS
    assert choice.miss == f"no width up to {last:g} um holds" and choice.chosen is None
    assert keeper.mismatches([choice]) == []


def test_combination_needs_every_flip_corner():
    found = corner_results({c: keeper.Limit(5.0, 5.01) for c in ROLES.flip})
    del found["tt_025C_1v80"]
    with pytest.raises(KeyError, match="tt_025C_1v80"):
        keeper.combine(TH22, found, ROLES)


def test_netlist_check_just_past_the_hundredth():
    limits = {c: keeper.Limit(5.0, 5.01) for c in ROLES.flip}
    near = keeper.combine(TH22, corner_results(limits, keeper.Hold(0.43, False)), ROLES)
    assert keeper.mismatches(near) == []
    far = keeper.combine(TH22, corner_results(limits, keeper.Hold(0.4301, False)), ROLES)
    assert [c.keeper.device for c in keeper.mismatches(far)] == ["XKP"]


def test_write_sets_the_parameters_and_keeps_the_rest(tmp_path):
    path = tmp_path / "th22.sp"
    shutil.copy(cells.CELLS_DIR / "th22.sp", path)
    cell = cells.cell("th22", path)
    limits = {c: keeper.Limit(5.0, 5.01) for c in ROLES.flip}
    choices = keeper.combine(cell, corner_results(limits, keeper.Hold(0.5012, False)), ROLES)
    keeper.write(cell, choices)
    assert netlist.params(path, "th22")["keeper_wp"] == pytest.approx(0.51)
    assert netlist.params(path, "th22")["keeper_wn"] == pytest.approx(0.42)
    before = (cells.CELLS_DIR / "th22.sp").read_text().splitlines()
    after = path.read_text().splitlines()
    assert [a for a, b in zip(after, before) if a != b] == [
        ".param keeper_wp=0.51 keeper_lp=0.15 keeper_wn=0.42 keeper_ln=1.50"]


def test_write_refuses_a_device_with_a_miss(tmp_path):
    path = tmp_path / "th22.sp"
    shutil.copy(cells.CELLS_DIR / "th22.sp", path)
    cell = cells.cell("th22", path)
    limits = {c: keeper.Limit(None, 0.42) for c in ROLES.flip}
    with pytest.raises(keeper.KeeperError, match="bracket empty"):
        keeper.write(cell, keeper.combine(cell, corner_results(limits), ROLES))
    assert path.read_text() == (cells.CELLS_DIR / "th22.sp").read_text()


def test_no_keeper_case_has_no_keeper_device():
    assert cells.keepers(cells.cell("th22", CASES / "cells" / "th22_no_keeper.sp")) == ()


@pytest.mark.parametrize("name", ["th22", "th23", "th33", "th34w2"])
def test_committed_widths_are_the_committed_reports_choice(name):
    """reports/keeper.md comes from the full build of `make`; its chosen widths must
    be the netlist's, as the build's own keeper check demands."""
    text = (cells.CELLS_DIR.parent / "reports" / "keeper.md").read_text()
    brackets = text.split("## 1 Brackets", 1)[1].split("\n## ", 1)[0]
    header = next(line.split("|")[1:-1] for line in brackets.splitlines()
                  if line.startswith("| Cell |"))
    rows = [line.split("|")[1:-1] for line in brackets.splitlines()
            if line.startswith(f"| {name} | XK")]
    assert all(len(row) == len(header) == 9 + len(ROLES.flip) for row in rows), rows
    column = [cell.strip() for cell in header].index("Chosen")
    chosen = {row[1].split()[0].strip(): float(row[column]) for row in rows}
    found = {k.device: k.width for k in cells.keepers(cells.cell(name))}
    assert chosen.keys() == found.keys() == {"XKP", "XKN"}
    for device, width in found.items():
        assert abs(chosen[device] - width) <= keeper.CHECK_UM + 1e-9, device


def test_hysteresis_gate_without_node_n_is_refused(tmp_path):
    import re
    path = tmp_path / "th22.sp"
    path.write_text(re.sub(r"(?m)^(X\w+ )n ", r"\1nx ", (cells.CELLS_DIR / "th22.sp").read_text())
                    .replace(" n VGND", " nx VGND").replace(" n VPWR", " nx VPWR"))
    cell = cells.cell("th22", path)
    with pytest.raises(cells.CellError, match="th22 has no internal node n"):
        cells.check_node(cell)
    cells.check_node(TH22)
