# ----------------------------------------------------------------------------
# test_build.py: whole builds on the two-by-two grid
# ----------------------------------------------------------------------------
import contextlib
import io
import os
import re
import shutil

import pytest

from conftest import CASES, ahead
from tethra import build, jobs, pending, request, tables
from tethra.cache import Cache
from tethra.ngspice import RunFailure

CORNER = "tt_025C_1v80"


def run(root, cells=("inv", "th22"), netlists=None, **options):
    return build.build(list(cells), "tiny", lib_root=root / "lib",
                       verilog_root=root / "verilog", pending_path=root / "pending",
                       netlists=netlists, build_root=root / "build", config_root=CASES,
                       workers=2, **options).results["tiny"]


def session_records(root, cell):
    """Records of the cell's cached session under root/build/cache."""
    store = Cache(root / "build" / "cache")
    for path in sorted((root / "build" / "cache").glob("*.json")):
        if f'"cell": "{cell}"' in path.read_text():
            return store.get(path.stem)
    raise AssertionError(f"no cached session of {cell}")


def views(root, cell):
    return root / "lib" / CORNER / f"{cell}.lib", root / "verilog" / f"{cell}.v"


def stale_views(root, cell):
    """Views of an earlier build that this one must replace or remove."""
    lib, verilog = views(root, cell)
    for path in (lib, verilog):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")
    return lib, verilog


def live_entries(root):
    return sorted((root / "build" / "cache").glob("*.json"))


def from_clean(clean, root):
    shutil.copytree(clean / "build" / "cache", root / "build" / "cache")


def seed(earlier, root, cell):
    """An earlier build's cache entries of one cell, copied under root."""
    folder = root / "build" / "cache"
    folder.mkdir(parents=True, exist_ok=True)
    for entry in live_entries(earlier):
        if f'"cell": "{cell}"' in entry.read_text():
            shutil.copy(entry, folder / entry.name)


# ----------------------------------------------------------------------------
# Builds run ahead
# ----------------------------------------------------------------------------
@ahead()
def stuck(root):
    stale_views(root, "th22")
    return root, run(root, netlists={"th22": CASES / "cells" / "th22_stuck.sp"})


@ahead("stuck")
def clean(root, stuck):
    """Build of both cells from their drawn netlists, whose cache later builds start
    from. The stuck build ran the same inv deck, so inv is taken from its cache."""
    seed(stuck[0], root, "inv")
    results = run(root)
    assert all(r.written and r.failure is None for r in results.values())
    return root


@ahead()
def wide_keeper(root):
    netlist = root / "th22_wide.sp"
    netlist.write_text((CASES.parent.parent / "cells" / "th22.sp").read_text().replace(
        "keeper_wp=0.42", "keeper_wp=0.60"))
    configs = ["tiny_signoff_tt", "tiny_signoff_ss", "tiny_signoff_ff"]
    return root, build.build(["th22"], configs, lib_root=root / "lib",
                             pending_path=root / "pending", netlists={"th22": netlist},
                             build_root=root / "build", config_root=CASES, workers=2)


@ahead()
def no_keeper(root):
    lib = root / "lib" / "ss_125C_1v60" / "th22.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text("stale\n")
    return root, build.build(["th22"], "tiny_ss", lib_root=root / "lib",
                             pending_path=root / "pending",
                             netlists={"th22": CASES / "cells" / "th22_no_keeper.sp"},
                             build_root=root / "build", config_root=CASES, workers=1)


@ahead("clean")
def signalled(root, clean):
    """th22's ngspice killed by SIGKILL at its start; inv comes from the clean cache."""
    seed(clean, root, "inv")
    stale_views(root, "th22")
    real = shutil.which("ngspice")
    fake = root / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f'#!/bin/sh\n[ "$1" = -v ] && exec {real} -v\nkill -KILL $$\n')
    fake.chmod(0o755)
    path = os.environ["PATH"]
    os.environ["PATH"] = f"{fake.parent}{os.pathsep}{path}"
    try:
        return root, run(root)
    finally:
        os.environ["PATH"] = path


@ahead("clean")
def one_digit(root, clean):
    from_clean(clean, root)
    entry = next(e for e in live_entries(root) if '"cell": "inv"' in e.read_text())
    text = entry.read_text()
    position = text.index('"delay": ') + len('"delay": ') + 2
    digit = text[position]
    assert digit.isdigit()
    entry.write_text(text[:position] + str((int(digit) + 1) % 10) + text[position + 1:])

    with contextlib.redirect_stderr(io.StringIO()) as err:
        results = run(root, cells=("inv",))
    return root, entry.name, results, err.getvalue()


@ahead("clean")
def truncated(root, clean):
    from_clean(clean, root)
    entry = next(e for e in live_entries(root) if '"cell": "inv"' in e.read_text())
    entry.write_text(entry.read_text()[:40])
    return root, entry.name, run(root, cells=("inv",))


@ahead("clean")
def slow_inv(root, clean):
    from_clean(clean, root)
    stale_views(root, "inv")
    return root, build.build(["inv"], "tiny_ss", lib_root=root / "lib",
                             verilog_root=root / "verilog", build_root=root / "build",
                             config_root=CASES, workers=1)


# ----------------------------------------------------------------------------
# Keeper probes in the session
# ----------------------------------------------------------------------------
def test_probes_that_cross_the_flip_limit_end_in_a_written_cell(clean, tmp_path):
    from_clean(clean, tmp_path)
    result = run(tmp_path, cells=("th22",))["th22"]
    assert result.written and result.misses == [] and result.failure is None
    for device in result.keeper.devices:
        assert device.limit.low is not None and device.limit.high is not None
    records = session_records(clean, "th22")
    verdicts = {r.values["e0"] > 0.9 * 1.8 for r in records
                if r.kind == "flip" and r.id.startswith("keeper_wp")}
    assert verdicts == {True, False}


def test_every_table_point_after_the_probes_echoes_the_committed_width(clean):
    records = session_records(clean, "th22")
    kinds = [r.kind for r in records]
    restored = kinds.index("keeper")
    last_probe = max(k for k, kind in enumerate(kinds) if kind in ("flip", "hold"))
    points = [k for k, kind in enumerate(kinds) if kind == "point"]
    assert last_probe < restored < min(points)
    for k in points:
        assert records[k].values["w_xkp"] == pytest.approx(0.42e-6, rel=1e-9)
        assert records[k].values["w_xkn"] == pytest.approx(0.42e-6, rel=1e-9)
    assert {records[k].values["w_xkp"] for k, kind in enumerate(kinds) if kind == "flip"} != {0.42e-6}


# ----------------------------------------------------------------------------
# Misses and run failures
# ----------------------------------------------------------------------------
def test_cell_with_no_crossing_is_left_out_and_the_other_written(stuck):
    root, results = stuck
    lib, verilog = views(root, "th22")

    assert results["inv"].written and results["inv"].misses == []
    assert len(list((root / "build" / "runs").iterdir())) == 2
    assert (root / "lib" / CORNER / "inv.lib").is_file()
    assert (root / "verilog" / "inv.v").is_file()
    assert not results["th22"].written
    assert not lib.exists() and not verilog.exists()
    pending = (root / "pending").read_text()
    assert f"tethra:liberty:th22/{CORNER}/present  measured miss:" in pending


def test_run_failure_removes_the_old_views_and_writes_a_row(signalled):
    root, results = signalled
    lib, verilog = views(root, "th22")
    failure = results["th22"].failure
    assert isinstance(failure, RunFailure)
    assert "th22" in str(failure) and CORNER in str(failure)
    assert "SIGKILL" in str(failure)
    assert results["inv"].written
    assert not lib.exists() and not verilog.exists()
    assert f"tethra:liberty:th22/{CORNER}/present  run failure: " in (root / "pending").read_text()
    assert all('"cell": "th22"' not in entry.read_text() for entry in live_entries(root))


def drawn_th22(tmp_path, old, new):
    """The drawn th22 netlist with one text replaced, under tmp_path."""
    text = (CASES.parent.parent / "cells" / "th22.sp").read_text()
    assert old in text
    path = tmp_path / "th22_changed.sp"
    path.write_text(text.replace(old, new, 1))
    return path


INPUT_CASES = {
    "garbled":         (lambda tmp: CASES / "cells" / "th22_garbled.sp", "th22_garbled.sp line 28"),
    "no ends":         (lambda tmp: drawn_th22(tmp, ".ends th22", ""), "never closed by .ends"),
    "undefined param": (lambda tmp: drawn_th22(tmp, "keeper_wp=0.42 ", ""),
                        "uses undefined parameter keeper_wp"),
    "repeated device": (lambda tmp: drawn_th22(tmp, "XKN n Z", "XKP n Z"), "device XKP given twice"),
    "keeper under the minimum": (lambda tmp: drawn_th22(tmp, "keeper_wp=0.42", "keeper_wp=0.41"),
                                 "XKP w=0.41 um is under the kit's minimum width of 0.42 um"),
    "output under the minimum": (lambda tmp: CASES / "cells" / "th22_unbinned.sp",
                                 "XON w=0.05 um is under the kit's minimum width"),
}


@pytest.mark.parametrize("case", INPUT_CASES)
def test_input_error_touches_nothing(tmp_path, case):
    make, words = INPUT_CASES[case]
    netlist = make(tmp_path)
    touched = [*stale_views(tmp_path, "th22"), *stale_views(tmp_path, "inv")]
    for name in ("pending", "reports/tiny.md", "summary/tiny.json"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("stale\n")
        touched.append(tmp_path / name)

    with pytest.raises(request.InputError, match=re.escape(words)):
        run(tmp_path, netlists={"th22": netlist}, summary_root=tmp_path / "summary",
            report_root=tmp_path / "reports")
    assert [path.read_text() for path in touched] == ["stale\n"] * len(touched)
    assert not (tmp_path / "build").exists()


def test_arc_left_out_keeps_the_cell_and_its_other_arcs(clean, tmp_path, monkeypatch):
    from_clean(clean, tmp_path)
    arc_tables = tables.arc_tables

    def missing_b_fall(measured, arc, *rest):
        if arc.pin == "B" and arc.input_edge == "fall":
            raise tables.ArcMiss("no output fall crossing (delay) at a planted point")
        return arc_tables(measured, arc, *rest)

    monkeypatch.setattr(tables, "arc_tables", missing_b_fall)
    results = run(tmp_path, cells=("th22",))
    assert results["th22"].written
    assert [m.key for m in results["th22"].misses] == [f"th22/{CORNER}/B-Z/fall"]
    lib = (tmp_path / "lib" / CORNER / "th22.lib").read_text()
    assert lib.count("cell_fall") == 1 and lib.count("cell_rise") == 2

    # the Verilog view is rewritten with a path for every pin whose two arcs remain
    verilog = (tmp_path / "verilog" / "th22.v").read_text()
    assert "(A => Z)" in verilog and "(B => Z)" not in verilog
    assert f"th22/{CORNER}/B-Z/fall  measured miss:" in (tmp_path / "pending").read_text()


# ----------------------------------------------------------------------------
# Cache entries
# ----------------------------------------------------------------------------
def test_one_digit_edit_of_a_cached_value_is_caught_and_run_again(clean, one_digit):
    root, name, results, err = one_digit
    assert results["inv"].written and results["inv"].failure is None
    assert (root / "build" / "cache" / "corrupt" / name).is_file()
    assert "checksum" in err
    assert (root / "lib" / CORNER / "inv.lib").read_text() == \
        (clean / "lib" / CORNER / "inv.lib").read_text()


def test_truncated_entry_is_run_again(clean, truncated):
    root, name, results = truncated
    assert results["inv"].written and results["inv"].failure is None
    assert (root / "build" / "cache" / "corrupt" / name).read_text() == \
        (clean / "build" / "cache" / name).read_text()[:40]
    assert (root / "lib" / CORNER / "inv.lib").read_text() == \
        (clean / "lib" / CORNER / "inv.lib").read_text()


# ----------------------------------------------------------------------------
# Lock and workers
# ----------------------------------------------------------------------------
def test_second_build_in_the_same_tree_stops_on_the_lock(tmp_path):
    with jobs.build_lock(tmp_path / "build"):
        with pytest.raises(jobs.BuildLocked, match="held by another tethra build"):
            run(tmp_path, cells=("inv",))
    assert not (tmp_path / "lib").exists()


def test_build_prints_its_worker_count(clean, tmp_path, capfd):
    from_clean(clean, tmp_path)
    build.build(["inv"], "tiny", lib_root=tmp_path / "lib", build_root=tmp_path / "build",
                config_root=CASES)
    assert f"{len(__import__('os').sched_getaffinity(0))} workers (the CPU affinity set)" \
        in capfd.readouterr().out


# ----------------------------------------------------------------------------
# Verilog view
# ----------------------------------------------------------------------------
def test_only_the_typical_corner_writes_the_verilog_view(slow_inv):
    root, built = slow_inv
    lib, verilog = views(root, "inv")
    assert built.results["tiny_ss"]["inv"].written
    assert (root / "lib" / "ss_125C_1v60" / "inv.lib").is_file()
    assert verilog.read_text() == "stale\n"

    run(root, cells=("inv",))
    assert "lib/tt_025C_1v80/inv.lib" in verilog.read_text()


# ----------------------------------------------------------------------------
# Keeper check over the flip corners
# ----------------------------------------------------------------------------
def test_keeper_width_off_the_bisection_fails_the_check_and_keeps_the_views(wide_keeper):
    root, built = wide_keeper
    assert [(cell, c.keeper.device) for cell, c, _ in built.checks] == [("th22", "XKP")]
    choice = built.checks[0][1]
    assert choice.chosen == pytest.approx(0.42) and choice.keeper.width == pytest.approx(0.60)
    assert "keeper:th22/keeper_wp  keeper check: bisection gives 0.42 um, the netlist 0.60 um" \
        in (root / "pending").read_text()
    for corner in ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"):
        assert (root / "lib" / corner / "th22.lib").is_file()


@pytest.mark.parametrize("skip", [False, True])
def test_sign_off_build_without_all_three_corners_fails_its_keeper_check(clean, tmp_path, skip):
    # tiny and tiny_signoff_tt render the same deck, so the clean build's
    # sessions serve this build from the cache
    from_clean(clean, tmp_path)
    built = build.build(["inv", "th22"], ["tiny_signoff_tt"], lib_root=tmp_path / "lib",
                        build_root=tmp_path / "build", config_root=CASES, workers=1,
                        skip_keeper_check=skip)
    lacks = "the build lacks a keeper-flip configuration at ss_125C_1v60, ff_n40C_1v95"
    assert built.keepers == {}
    if skip:
        assert built.checks == [] and built.notes == [f"keeper check skipped: th22: {lacks}"]
    else:
        assert built.notes == []
        assert built.checks == [("th22", None, f"not made, {lacks}; --skip-keeper-check "
                                               "builds without it")]
    assert (tmp_path / "lib" / CORNER / "th22.lib").is_file()


def test_build_without_a_sign_off_configuration_makes_no_keeper_check(clean, tmp_path):
    from_clean(clean, tmp_path)
    built = build.build(["th22"], ["tiny_other"], build_root=tmp_path / "build",
                        lib_root=tmp_path / "lib", config_root=CASES, workers=1)
    assert built.checks == [] and built.notes == []


def test_sweep_only_flip_configuration_runs_the_probes_and_no_table_point(monkeypatch, tmp_path):
    submitted = []

    def no_session(jobs_, **options):
        submitted.extend(jobs_)
        return {job.label: RunFailure(job.cell, job.corner, None, "not run") for job in jobs_}
    monkeypatch.setattr(build, "run_jobs", no_session)
    build.build(["th22"], ["cross-ss-cold-1v60", "cross-sf-cold"], build_root=tmp_path / "build",
                lib_root=tmp_path / "lib", workers=1)
    found = {job.label: job for job in submitted}
    cold, skewed = found["th22@cross-ss-cold-1v60"], found["th22@cross-sf-cold"]
    assert cold.follow is not None and "flip" in cold.later
    assert skewed.follow is None and skewed.later == ""
    for job in (cold, skewed):
        assert not [e for e in job.expects if e.kind == "point"]


def test_no_keeper_cell_is_left_out_at_the_hold_corner(no_keeper):
    root, built = no_keeper
    lib = root / "lib" / "ss_125C_1v60" / "th22.lib"
    result = built.results["tiny_ss"]["th22"]
    assert not result.written and result.sweep.failed == 0
    assert [m.key for m in result.misses] == ["tethra:liberty:th22/ss_125C_1v60/present"]
    assert result.misses[0].reason.startswith("DC hold fails in 2 held states, first 01 holding Z=0")
    assert not lib.exists()


# ----------------------------------------------------------------------------
# Configurations that are not sign-off ones
# ----------------------------------------------------------------------------
def test_other_configuration_writes_no_view_and_keeps_the_sign_off_rows(clean, stuck, tmp_path):
    # tiny_other renders the decks of tiny, so the stuck and clean builds serve it
    seed(stuck[0], tmp_path, "th22")
    seed(clean, tmp_path, "inv")
    committed = [*stale_views(tmp_path, "inv"), *stale_views(tmp_path, "th22")]
    pending_path = tmp_path / "pending"
    pending.write(pending_path, [(pending.cell_key("th22", CORNER), "measured miss: signed")],
                  [pending.cell_scope("th22", CORNER)])

    built = build.build(["inv", "th22"], "tiny_other", lib_root=tmp_path / "lib",
                        verilog_root=tmp_path / "verilog", pending_path=pending_path,
                        netlists={"th22": CASES / "cells" / "th22_stuck.sp"},
                        build_root=tmp_path / "build", config_root=CASES, workers=1,
                        report_root=tmp_path / "reports")
    results = built.results["tiny_other"]
    assert not results["inv"].written and results["inv"].misses == []
    assert [m.key for m in results["th22"].misses] == [f"config:tiny_other:th22/{CORNER}"]
    assert [path.read_text() for path in committed] == ["stale\n"] * 4
    rows = pending_path.read_text()
    assert f"tethra:liberty:th22/{CORNER}/present  measured miss: signed" in rows
    assert f"config:tiny_other:th22/{CORNER}  measured miss: truth sweep fails" in rows
    assert sorted(p.name for p in (tmp_path / "reports").iterdir()) == ["tiny_other.md"]


# ----------------------------------------------------------------------------
# Reports of a build of some cells
# ----------------------------------------------------------------------------
def test_build_of_one_cell_keeps_the_other_cells_report_rows(clean, tmp_path):
    from_clean(clean, tmp_path)
    report_path = tmp_path / "reports" / "tiny.md"
    run(tmp_path, report_root=tmp_path / "reports", skip_keeper_check=True)
    both = report_path.read_text()
    assert both.count("| inv |") >= 3 and both.count("| th22 |") >= 3

    run(tmp_path, cells=("th22",), report_root=tmp_path / "reports", skip_keeper_check=True)
    assert report_path.read_text() == both
