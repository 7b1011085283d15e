# ----------------------------------------------------------------------------
# test_pending.py: rewritten block of signoff/pending
# ----------------------------------------------------------------------------
from tethra import pending

CORNER = "tt_025C_1v80"


def test_block_replaces_only_the_built_cells(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:cell:th12  th12 is not built yet\n")
    pending.write(path, [(pending.cell_key("th22", CORNER), "measured miss: truth sweep fails")],
                  [("th22", CORNER)])
    pending.write(path, [(pending.arc_key("inv", CORNER, "A", "Y", "fall"),
                          "measured miss: slew misses a centre")], [("inv", CORNER)])
    text = path.read_text()
    assert "plan:cell:th12" in text
    assert "tethra:liberty:th22/tt_025C_1v80/present  measured miss: truth sweep fails" in text
    assert "inv/tt_025C_1v80/A-Y/fall  measured miss: slew misses a centre" in text

    pending.write(path, [], [("th22", CORNER), ("inv", CORNER)])
    assert path.read_text() == "plan:cell:th12  th12 is not built yet\n"


def test_rows_are_sorted_in_both_orders(tmp_path):
    rows = [("b/tt_025C_1v80/A-Z/rise", "measured miss: two"),
            ("a/tt_025C_1v80/A-Z/rise", "measured miss: one")]
    first, second = tmp_path / "first", tmp_path / "second"
    pending.write(first, rows, [("a", CORNER), ("b", CORNER)])
    pending.write(second, rows[::-1], [("a", CORNER), ("b", CORNER)])
    assert first.read_text() == second.read_text()
    block = first.read_text().splitlines()
    assert block[-2].startswith("a/") and block[-1].startswith("b/")


def test_other_corner_rows_are_kept(tmp_path):
    path = tmp_path / "pending"
    pending.write(path, [(pending.cell_key("th22", "ss_125C_1v60"), "run failure: x")],
                  [("th22", "ss_125C_1v60")])
    pending.write(path, [], [("th22", CORNER)])
    assert "tethra:liberty:th22/ss_125C_1v60/present  run failure: x" in path.read_text()


def test_keeper_rows_are_rewritten_apart_from_corner_rows(tmp_path):
    path = tmp_path / "pending"
    corner_row = (pending.cell_key("th22", CORNER), "measured miss: truth sweep fails")
    pending.write(path, [corner_row], [("th22", CORNER)])
    pending.write(path, [(pending.keeper_key("th22", "keeper_wp"), "keeper check: differs")],
                  [("th22", "keeper_wp"), ("th22", "keeper_wn")])
    assert "keeper:th22/keeper_wp  keeper check: differs" in path.read_text()
    pending.write(path, [], [("th22", "keeper_wp"), ("th22", "keeper_wn")])
    assert "keeper:" not in path.read_text()
    assert "tethra:liberty:th22/tt_025C_1v80/present" in path.read_text()


def test_cross_check_corner_has_the_projects_own_key():
    assert pending.cell_key("th22", "sf_125C_1v60", views=False) == "cross-check:th22/sf_125C_1v60"
