# ----------------------------------------------------------------------------
# test_pending.py: rewritten block of signoff/pending
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from tethra import config, kit, pending

CORNER = "tt_025C_1v80"


def test_block_replaces_only_the_built_cells(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:cell:th12  th12 is not built yet\n")
    pending.write(path, [(pending.cell_key("th22", CORNER), "measured miss: truth sweep fails")],
                  [pending.cell_scope("th22", CORNER)])
    pending.write(path, [(pending.arc_key("inv", CORNER, "A", "Y", "fall"),
                          "measured miss: slew misses a centre")], [pending.cell_scope("inv", CORNER)])
    text = path.read_text()
    assert "plan:cell:th12" in text
    assert "tethra:liberty:th22/tt_025C_1v80/present  measured miss: truth sweep fails" in text
    assert "inv/tt_025C_1v80/A-Y/fall  measured miss: slew misses a centre" in text

    pending.write(path, [], [pending.cell_scope("th22", CORNER), pending.cell_scope("inv", CORNER)])
    assert path.read_text() == "plan:cell:th12  th12 is not built yet\n"


def test_rows_are_sorted_in_both_orders(tmp_path):
    rows = [("b/tt_025C_1v80/A-Z/rise", "measured miss: two"),
            ("a/tt_025C_1v80/A-Z/rise", "measured miss: one")]
    first, second = tmp_path / "first", tmp_path / "second"
    scopes = [pending.cell_scope("a", CORNER), pending.cell_scope("b", CORNER)]
    pending.write(first, rows, scopes)
    pending.write(second, rows[::-1], scopes)
    assert first.read_text() == second.read_text()
    block = first.read_text().splitlines()
    assert block[-2].startswith("a/") and block[-1].startswith("b/")


def test_other_corner_rows_are_kept(tmp_path):
    path = tmp_path / "pending"
    pending.write(path, [(pending.cell_key("th22", "ss_125C_1v60"), "run failure: x")],
                  [pending.cell_scope("th22", "ss_125C_1v60")])
    pending.write(path, [], [pending.cell_scope("th22", CORNER)])
    assert "tethra:liberty:th22/ss_125C_1v60/present  run failure: x" in path.read_text()


def test_keeper_rows_are_rewritten_apart_from_corner_rows(tmp_path):
    path = tmp_path / "pending"
    corner_row = (pending.cell_key("th22", CORNER), "measured miss: truth sweep fails")
    pending.write(path, [corner_row], [pending.cell_scope("th22", CORNER)])
    keepers = [pending.keeper_scope("th22", "keeper_wp"), pending.keeper_scope("th22", "keeper_wn")]
    pending.write(path, [(pending.keeper_key("th22", "keeper_wp"), "keeper check: differs")],
                  keepers)
    assert "keeper:th22/keeper_wp  keeper check: differs" in path.read_text()
    pending.write(path, [], keepers)
    assert "keeper:" not in path.read_text()
    assert "tethra:liberty:th22/tt_025C_1v80/present" in path.read_text()


def test_other_configuration_has_the_projects_own_key():
    assert pending.cell_key("th22", "sf_125C_1v60", config="cross-sf-hot") == \
        "config:cross-sf-hot:th22/sf_125C_1v60"
    assert pending.arc_key("inv", CORNER, "A", "Y", "fall", config="reltol") == \
        f"config:reltol:inv/{CORNER}/A-Y/fall"


@pytest.mark.parametrize("key, scope", [
    (f"tethra:liberty:th22/{CORNER}/present", ("", "th22", CORNER)),
    (f"th22/{CORNER}/A-Z/rise",                ("", "th22", CORNER)),
    ("keeper:th22/keeper_wp",                  ("keeper", "th22", "keeper_wp")),
    (f"config:reltol:th22/{CORNER}",           ("config:reltol", "th22", CORNER)),
    (f"config:reltol:th22/{CORNER}/A-Z/rise",  ("config:reltol", "th22", CORNER))])
def test_scope_of_every_kind_of_key(key, scope):
    assert pending.scope(key) == scope


@pytest.mark.parametrize("order", ["sign-off first", "other first"])
def test_configuration_at_a_sign_off_corner_keeps_the_sign_off_rows(tmp_path, order):
    path = tmp_path / "pending"
    signing = ([(pending.cell_key("inv", CORNER), "run failure: one")],
               [pending.cell_scope("inv", CORNER)])
    other = ([(pending.cell_key("inv", CORNER, "reltol"), "run failure: two")],
             [pending.cell_scope("inv", CORNER, "reltol")])
    builds = [signing, other] if order == "sign-off first" else [other, signing]
    for rows, scopes in builds:
        pending.write(path, rows, scopes)
    text = path.read_text()
    assert f"tethra:liberty:inv/{CORNER}/present  run failure: one" in text
    assert f"config:reltol:inv/{CORNER}  run failure: two" in text

    pending.write(path, [], other[1])
    assert "config:reltol" not in path.read_text() and "run failure: one" in path.read_text()


# ----------------------------------------------------------------------------
# Keys that CI refuses
# ----------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
KIT  = ("tt_025C_1v80", "ff_n40C_1v95")
PREFIXES = tuple(kit.load(path.stem).prefix for path in sorted(kit.RECORDS.glob("*.toml")))


def kit_corners():
    """Sign-off corners where the kit ships Liberty for its cells."""
    found = set()
    for path in sorted((ROOT / "configs").glob("*.toml")):
        cfg = config.load(path.stem)
        if not cfg.sign_off:
            continue
        corner = cfg.corner.name
        try:
            kit.kit_liberty(corner=corner)
        except kit.KitError:
            continue
        found.add(corner)
    return found


def test_kit_ships_tables_at_typical_and_fast_only():
    assert kit_corners() == set(KIT)


def test_committed_pending_list_holds_no_gate_row():
    assert pending.faults((ROOT / "signoff" / "pending").read_text(), kit_corners(),
                          PREFIXES) == []


@pytest.mark.parametrize("row", [
    "tethra:reference  median 26 % at ff_n40C_1v95",
    "tethra:reference:sky130_fd_sc_hd__inv_2  median 26 %",
    "tethra:reference:*  median 26 %",
    "tethra:arcs:th12/tt_025C_1v80/A-Z/fall  5.2 % off",
    "effort:held-out  th12 A fall at 1.01 of the bound, 5.05 %",
    "effort:held-out:*  every arc misses by 6 %",
    "paths:timed  the paths miss by 12 %"])
def test_row_of_a_gate_itself_fails(row):
    found = pending.faults(row + "\n", set(KIT), PREFIXES)
    assert len(found) == 1 and "gate itself" in found[0], found


@pytest.mark.parametrize("row", [
    "effort:held-out:th12/tt_025C_1v80/A-Z/fall  held-out check misses at 1.01 of the bound (5.05 %)",
    "th12/tt_025C_1v80/A-Z/fall  measured miss: slew misses the centre by 5.20 % (1.31 ps)",
    "tethra:liberty:th22/ss_125C_1v60/present  measured miss: DC hold fails, Z at 0.412 V",
    "keeper:th22/keeper_wp  measured miss: no width up to 53.76 um holds",
    "config:cross-sf-hot:th22/sf_125C_1v60  measured miss: truth sweep fails 2 of 54 steps, Z at 0.9 V",
    "tethra:liberty:sky130_fd_sc_hd__inv_2/ss_125C_1v60/present  measured miss: 7.1 % off"])
def test_named_row_with_its_error_passes(row):
    assert pending.faults(row + "\n", set(KIT), PREFIXES) == []


@pytest.mark.parametrize("row", [
    "effort:held-out:th12/tt_025C_1v80/A-Z/fall  misses the held-out check",
    "th12/tt_025C_1v80/A-Z/fall  measured miss: slew misses a centre",
    "th12/tt_025C_1v80/A-Z/fall  measured miss: slew misses a centre at 1.01 of the bound",
    "tethra:liberty:th22/tt_025C_1v80/present  every arc of the cell is left out"])
def test_named_row_without_its_error_fails(row):
    found = pending.faults(row + "\n", set(KIT), PREFIXES)
    assert len(found) == 1 and "without its measured error" in found[0], found


@pytest.mark.parametrize("corner, kit_cell, fails", [
    ("tt_025C_1v80", True, True), ("ff_n40C_1v95", True, True), ("ss_125C_1v60", True, False),
    ("tt_025C_1v80", False, False)])
def test_kit_cell_left_out_where_the_kit_ships_tables_fails(corner, kit_cell, fails):
    cell = "sky130_fd_sc_hd__inv_2" if kit_cell else "th22"
    rows = [f"tethra:liberty:{cell}/{corner}/present  measured miss: 26.1 % off the kit",
            f"{cell}/{corner}/A-Y/fall  measured miss: delay misses by 5.3 % (2.2 ps)"]
    for row in rows:
        found = pending.faults(row + "\n", set(KIT), PREFIXES)
        assert bool(found) == fails and all("kit cell" in f for f in found), (row, found)


def test_whole_corner_left_out_at_a_kit_corner_fails():
    found = pending.faults("tethra:liberty:tt_025C_1v80/present  run failure: 3.2 %\n",
                           set(KIT), PREFIXES)
    assert len(found) == 1 and "kit cell" in found[0]
    assert pending.faults("tethra:liberty:ss_125C_1v60/present  measured miss: 6 % off\n",
                          set(KIT), PREFIXES) == []


@pytest.mark.parametrize("row, why", [
    ("th12/tt_025C_1v80/A-Z/fall", "no reason"),
    ("plan:effort  the effort fit is not built yet", "plan:AREA:ITEM"),
    ("plan:effort:no-class-bound  every arc must meet 5 % or 2 ps", "names a bound"),
    ("effortmodel:th12  misses by 6 %", "no known form"),
    ("tethra:liberty:th12/present/x  misses by 6 %", "no known form")])
def test_garbled_row_fails(row, why):
    found = pending.faults(row + "\n", set(KIT), PREFIXES)
    assert len(found) == 1 and why in found[0], found


def test_plan_tool_and_comment_rows_pass():
    text = ("# comment\n\nplan:effort:model  the effort fit is not built yet\n"
            "tethra:faults  tool: signoff counts a fault build that exits 1 as no catch\n")
    assert pending.faults(text, set(KIT), PREFIXES) == []


def test_drift_plan_rows_name_no_configuration_that_is_built():
    built = {path.stem for path in (ROOT / "configs").glob("*.toml")}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith("plan:drift:"):
            named = {name for name in built if name in line}
            assert not named, f"{line.split()[0]} calls {', '.join(sorted(named))} not built"


def test_kit_cell_left_out_at_a_kit_corner_fails_and_an_own_cell_does_not():
    kit_row = "tethra:liberty:sky130_fd_sc_hd__nor2_1/ff_n40C_1v95/present  measured miss: 26.1 %"
    own_row = "tethra:liberty:th22/ff_n40C_1v95/present  measured miss: 26.1 %"
    assert [f.split(": ", 2)[-1] for f in pending.faults(kit_row + "\n", set(KIT), PREFIXES)] \
        == ["leaves a kit cell out at ff_n40C_1v95, where the kit ships tables"]
    assert pending.faults(own_row + "\n", set(KIT), PREFIXES) == []


def test_pending_check_without_kit_prefixes_fails():
    with pytest.raises(ValueError, match="no kit cell prefix"):
        pending.faults("", set(KIT), ())
