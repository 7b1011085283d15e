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
    monkeypatch.setattr(config, "ROOT", CASES)
    one_line_exit_2(capsys, ["build", "inv", "--config", "unknown_corner"] + paths,
                    "unknown_corner.toml", "nokit_025C_1v80")


def test_unknown_option(capsys, paths, monkeypatch):
    monkeypatch.setattr(config, "ROOT", CASES)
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
