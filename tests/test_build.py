# ----------------------------------------------------------------------------
# test_build.py: whole builds on the two-by-two grid
# ----------------------------------------------------------------------------
import contextlib
import io
import shutil

import pytest

from conftest import CASES, ahead
from tethra import build, jobs, tables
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
    folder.mkdir(parents=True)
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
def unbinned(root, clean):
    seed(clean, root, "inv")
    stale_views(root, "th22")
    return root, run(root, netlists={"th22": CASES / "cells" / "th22_unbinned.sp"})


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


def test_run_failure_removes_the_old_views_and_writes_a_row(unbinned):
    root, results = unbinned
    lib, verilog = views(root, "th22")
    failure = results["th22"].failure
    assert isinstance(failure, RunFailure)
    assert "th22" in str(failure) and CORNER in str(failure)
    assert "could not find a valid modelname" in str(failure)
    assert results["inv"].written
    assert not lib.exists() and not verilog.exists()
    assert f"tethra:liberty:th22/{CORNER}/present  run failure: " in (root / "pending").read_text()
    assert all('"cell": "th22"' not in entry.read_text() for entry in live_entries(root))


def test_garbled_netlist_is_an_input_error_that_keeps_the_other_cell(clean, tmp_path):
    seed(clean, tmp_path, "inv")
    lib, verilog = stale_views(tmp_path, "th22")
    results = run(tmp_path, netlists={"th22": CASES / "cells" / "th22_garbled.sp"})
    failure = results["th22"].failure
    assert isinstance(failure, build.INPUT_ERRORS)
    assert "th22_garbled.sp line 28" in str(failure)
    assert results["inv"].written
    assert not lib.exists() and not verilog.exists()
    assert f"tethra:liberty:th22/{CORNER}/present  input error: " in (tmp_path / "pending").read_text()


def test_netlist_without_ends_removes_the_old_views_and_writes_a_row(clean, tmp_path):
    seed(clean, tmp_path, "inv")
    broken = tmp_path / "th22_no_ends.sp"
    text = (CASES.parent.parent / "cells" / "th22.sp").read_text()
    broken.write_text(text.replace(".ends th22", ""))
    lib, verilog = stale_views(tmp_path, "th22")

    results = run(tmp_path, netlists={"th22": broken})
    assert results["th22"].failure is not None
    assert "th22_no_ends.sp" in str(results["th22"].failure)
    assert results["inv"].written
    assert not lib.exists() and not verilog.exists()
    row = next(line for line in (tmp_path / "pending").read_text().splitlines()
               if line.startswith(f"tethra:liberty:th22/{CORNER}/present"))
    assert "th22_no_ends.sp" in row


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
# Keeper check over three corners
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


def test_build_without_all_three_corners_says_the_keeper_check_did_not_run(clean, tmp_path):
    # tiny and tiny_signoff_tt render the same deck, so the clean build's
    # th22 session serves this build from the cache
    from_clean(clean, tmp_path)
    built = build.build(["th22"], ["tiny_signoff_tt"], lib_root=tmp_path / "lib",
                        build_root=tmp_path / "build", config_root=CASES, workers=1)
    assert built.checks == [] and built.keepers == {}
    assert built.notes == ["keeper widths not combined or checked: the build lacks "
                           "ss_125C_1v60, ff_n40C_1v95"]


def test_no_keeper_cell_is_left_out_at_the_hold_corner(no_keeper):
    root, built = no_keeper
    lib = root / "lib" / "ss_125C_1v60" / "th22.lib"
    result = built.results["tiny_ss"]["th22"]
    assert not result.written and result.sweep.failed == 0
    assert [m.key for m in result.misses] == ["tethra:liberty:th22/ss_125C_1v60/present"]
    assert result.misses[0].reason.startswith("DC hold fails in 2 held states, first 01 holding Z=0")
    assert not lib.exists()
