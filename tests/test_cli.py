# ----------------------------------------------------------------------------
# test_cli.py: user errors of the command line end in one line
# ----------------------------------------------------------------------------
import shutil

import pytest

from conftest import CASES, ROOT
from tethra import cells, cli, config, jobs


@pytest.fixture
def paths(tmp_path):
    return ["--lib", str(tmp_path / "lib"), "--verilog", str(tmp_path / "verilog"),
            "--pending", str(tmp_path / "pending"), "--build", str(tmp_path / "build")]


def one_line_exit_2(capsys, argv, *words):
    status = cli.main(argv)
    err = capsys.readouterr().err
    assert status == 2
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert "Traceback" not in err
    for word in words:
        assert word in lines[-1], err
    return lines[-1]


def test_unknown_cell(capsys, paths, tmp_path):
    one_line_exit_2(capsys, ["build", "th99"] + paths, "unknown cell 'th99'")
    assert not (tmp_path / "build").exists() and not (tmp_path / "lib").exists()


def test_unknown_configuration(capsys, paths):
    one_line_exit_2(capsys, ["build", "inv", "--config", "nokit"] + paths, "nokit.toml")


def test_unknown_corner(capsys, paths, monkeypatch):
    monkeypatch.setattr(config, "ROOT", CASES / "bad")
    one_line_exit_2(capsys, ["build", "inv", "--config", "unknown_corner"] + paths,
                    "unknown_corner.toml", "nokit_025C_1v80")


def test_unknown_option(capsys, paths, monkeypatch):
    monkeypatch.setattr(config, "ROOT", CASES / "bad")
    one_line_exit_2(capsys, ["build", "inv", "--config", "unknown_option"] + paths,
                    "unknown_option.toml", "sprinkle")


def test_pdk_root_without_sky130a(capsys, paths, monkeypatch, tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    one_line_exit_2(capsys, ["build", "inv"] + paths, str(empty), "sky130A")


def test_ngspice_missing(capsys, paths, monkeypatch, tmp_path):
    bare = tmp_path / "bin"
    bare.mkdir()
    monkeypatch.setenv("PATH", str(bare))
    one_line_exit_2(capsys, ["build", "inv"] + paths, "ngspice")
    assert not (tmp_path / "lib").exists()


def test_netlist_that_does_not_parse(capsys, paths, monkeypatch, tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / "views" / "m_device.sp", folder / "th22.sp")
    monkeypatch.setattr(cells, "CELLS_DIR", folder)
    monkeypatch.setattr(config, "ROOT", CASES)
    line = one_line_exit_2(capsys, ["build", "th22", "--config", "tiny"] + paths, "th22.sp line")
    assert line.startswith("tethra: input error: th22:")


def test_second_build_stops_on_the_lock(capsys, paths, tmp_path):
    with jobs.build_lock(tmp_path / "build"):
        one_line_exit_2(capsys, ["build", "inv"] + paths, "held by another tethra build")
    assert not (tmp_path / "lib").exists()


def test_keeper_of_an_unknown_cell(capsys, tmp_path):
    one_line_exit_2(capsys, ["keeper", "th99", "--build", str(tmp_path / "build")],
                    "unknown cell 'th99'")
    assert not (tmp_path / "build").exists()


def test_keeper_of_a_cell_without_keeper(capsys, tmp_path):
    one_line_exit_2(capsys, ["keeper", "inv", "--build", str(tmp_path / "build")],
                    "inv has no keeper device")
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Requests refused before any session
# ----------------------------------------------------------------------------
def test_configuration_given_twice(capsys, paths, tmp_path):
    one_line_exit_2(capsys, ["build", "inv", "--config", "signoff-typical", "--config",
                             "signoff-typical"] + paths, "configuration signoff-typical given twice")
    assert not (tmp_path / "build").exists()


def test_cell_given_twice(capsys, paths, tmp_path):
    one_line_exit_2(capsys, ["build", "inv", "th12", "inv"] + paths, "cell inv given twice")
    assert not (tmp_path / "build").exists()


def test_two_sign_off_configurations_at_one_corner(capsys, paths, monkeypatch, tmp_path):
    monkeypatch.setattr(config, "ROOT", CASES)
    one_line_exit_2(capsys, ["build", "inv", "--config", "tiny", "--config", "tiny_signoff_tt"]
                    + paths, "tiny and tiny_signoff_tt are both sign-off configurations at "
                             "tt_025C_1v80")
    assert not (tmp_path / "build").exists()


def test_file_whose_name_differs_from_its_configuration(capsys, paths, monkeypatch, tmp_path):
    folder = tmp_path / "root" / "configs"
    folder.mkdir(parents=True)
    (folder / "copy.toml").write_text((ROOT / "configs" / "signoff-typical.toml").read_text())
    monkeypatch.setattr(config, "ROOT", tmp_path / "root")
    one_line_exit_2(capsys, ["build", "inv", "--config", "copy"] + paths,
                    "configs/copy.toml: name 'signoff-typical' differs")


def test_maximum_step_past_its_bound_leaves_the_liberty(capsys, paths, monkeypatch, tmp_path):
    folder = tmp_path / "root" / "configs"
    folder.mkdir(parents=True)
    text = (ROOT / "configs" / "signoff-typical.toml").read_text()
    (folder / "signoff-typical.toml").write_text(text.replace("max_step_ps = 3",
                                                              "max_step_ps = 1e9"))
    liberty = tmp_path / "lib" / "tt_025C_1v80" / "inv.lib"
    liberty.parent.mkdir(parents=True)
    liberty.write_text("committed\n")
    monkeypatch.setattr(config, "ROOT", tmp_path / "root")
    one_line_exit_2(capsys, ["build", "inv"] + paths, "max_step_ps 1000000000.0 is past the "
                                                      "bound of 50 ps")
    assert liberty.read_text() == "committed\n"


def test_read_only_build_folder(capsys, tmp_path):
    one_line_exit_2(capsys, ["build", "inv", "--lib", str(tmp_path / "lib"), "--build", "/sys"],
                    "/sys")


@pytest.mark.parametrize("option", ["--lib", "--verilog", "--reports", "--summary"])
def test_output_folder_that_is_a_file(capsys, paths, tmp_path, option):
    taken = tmp_path / "taken"
    taken.write_text("a file\n")
    argv = ["build", "inv"] + paths + [option, str(taken)]
    one_line_exit_2(capsys, argv, f"{option} {taken}", "is a file, not a folder")
    assert taken.read_text() == "a file\n"
    assert not (tmp_path / "build" / "runs").exists()


def test_pending_that_is_a_folder(capsys, tmp_path):
    (tmp_path / "pending").mkdir()
    one_line_exit_2(capsys, ["build", "inv", "--lib", str(tmp_path / "lib"), "--pending",
                             str(tmp_path / "pending"), "--build", str(tmp_path / "build")],
                    "is a folder, not a file")
    assert not (tmp_path / "build" / "runs").exists()


def test_keeper_width_under_the_kit_minimum(capsys, paths, monkeypatch, tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    text = (ROOT / "cells" / "th22.sp").read_text()
    (folder / "th22.sp").write_text(text.replace("keeper_wp=0.42", "keeper_wp=0.30"))
    monkeypatch.setattr(cells, "CELLS_DIR", folder)
    line = one_line_exit_2(capsys, ["build", "th22"] + paths,
                           "XKP w=0.3 um is under the kit's minimum width of 0.42 um")
    assert line.startswith("tethra: input error: ")
    assert not (tmp_path / "build").exists() and not (tmp_path / "pending").exists()
