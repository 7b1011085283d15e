# ----------------------------------------------------------------------------
# test_pending.py: rewritten block of signoff/pending
# ----------------------------------------------------------------------------
import pytest

from tethra import pending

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
