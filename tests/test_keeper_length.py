# ----------------------------------------------------------------------------
# test_keeper_length.py: choice and report of the keeper length study
# ----------------------------------------------------------------------------
import pytest

from conftest import bench_module
from tethra import cells, config, keeper
from tethra.ngspice import Record

ROLES = config.roles()
TH22  = cells.cell("th22")
bench = bench_module("keeper_length.py", "keeper_length")


def choices(limit_wn):
    """Choices of th22 with the keeper NMOS flipping up to limit_wn um at ss_n40C_1v60
    (None: not even at the minimum)."""
    return keeper.combine(TH22, {c: choices_result(limit_wn, c) for c in ROLES.flip}, ROLES)


# ----------------------------------------------------------------------------
# Brackets
# ----------------------------------------------------------------------------
def test_open_bracket_names_its_binding_corner_whole():
    assert bench.bracket(choices(0.518)[1]) == "0.42 to 0.518 (ss_n40C_1v60)"


def test_empty_bracket_gives_its_reason():
    text = bench.bracket(choices(None)[1])
    assert text == ("empty (bracket empty: hold width 0.42 um, flip limit at ss_n40C_1v60 "
                    "below the minimum 0.42 um)")


@pytest.mark.parametrize("names, text", [
    (["a"], "a"), (["a", "b"], "a and b"), (["a", "b", "c"], "a, b and c")])
def test_corner_list(names, text):
    assert bench.listed(names) == text


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_least_mean_open_pair_is_chosen_in_either_order(order):
    rows = [((0.15, 1.5), (choices(0.518), 106.1, 190.2)),
            ((0.15, 2.0), (choices(0.63), 114.8, 197.7))]
    rows = dict(rows if order == 0 else rows[::-1])
    assert bench.choose(rows) == (0.15, 1.5)


@pytest.mark.parametrize("order", [0, 1])
def test_faster_pair_with_an_empty_bracket_is_passed_over(order):
    rows = [((0.15, 1.0), (choices(None), 97.4, 195.9)),
            ((0.15, 1.5), (choices(0.518), 106.1, 190.2))]
    rows = dict(rows if order == 0 else rows[::-1])
    assert bench.choose(rows) == (0.15, 1.5)


def test_no_open_pair_and_missing_delays_choose_nothing():
    assert bench.choose({(0.15, 1.0): (choices(None), 97.4, 195.9),
                         (0.15, 1.5): (choices(0.518), None, None)}) is None


# ----------------------------------------------------------------------------
# Whole run without ngspice
# ----------------------------------------------------------------------------
def test_study_runs_at_every_flip_corner_and_writes_its_report(monkeypatch, tmp_path):
    limits = {1.0: None, 1.5: 0.518}

    def sessions(jobs, **options):
        found = {}
        for job in jobs:
            points = [Record("point", f"A.{edge}.B1.s0.0707.l1.4",
                             {"delay": (100.0 if edge == "rise" else 200.0) * 1e-12})
                      for edge in ("rise", "fall")] if job.corner == "tt_025C_1v80" else []
            found[job.label] = points
        return found

    def replayed(cell, cfg, records):
        ln = cells.keepers(cell)[1].length
        return choices_result(limits[round(ln, 2)], cfg.corner.name)

    monkeypatch.setattr(bench, "run_jobs", sessions)
    monkeypatch.setattr(bench.keeper, "from_records", replayed)
    report = tmp_path / "study.md"
    status = bench.main(["th22", "--lp", "0.15", "--ln", "1.0", "1.5", "--jobs", "1",
                         "--build", str(tmp_path / "build"), "--report", str(report)])
    text = report.read_text()
    assert status == 0
    assert "bisected at " + bench.listed(list(ROLES.flip)) + "." in text
    assert "| 0.15 | 1 | 0.42 to 1.9 (ss_125C_1v60) | empty (bracket empty" in text
    assert "| 0.15 | 1.5 | 0.42 to 1.9 (ss_125C_1v60) | 0.42 to 0.518 (ss_n40C_1v60) |" in text
    assert "keeper NMOS length of 1.5 um" in text


def choices_result(limit_wn, corner):
    """One corner's result of th22, as keeper.from_records would replay it."""
    keepers = cells.keepers(TH22)
    hold = keeper.Hold(0.42, True) if corner == ROLES.hold else None
    if corner != "ss_n40C_1v60":
        wn = keeper.Limit(1.0, 1.006)
    elif limit_wn is None:
        wn = keeper.Limit(None, 0.42)
    else:
        wn = keeper.Limit(limit_wn, limit_wn + 0.006)
    wp = keeper.Limit(1.9, 1.906) if corner == "ss_125C_1v60" else keeper.Limit(2.5, 2.506)
    return keeper.CornerResult(corner, [
        keeper.DeviceResult(keepers[0], wp, hold),
        keeper.DeviceResult(keepers[1], wn, keeper.Hold(0.42, True) if hold else None)])
