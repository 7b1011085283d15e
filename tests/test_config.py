# ----------------------------------------------------------------------------
# test_config.py: corners, named configurations and kit paths
# ----------------------------------------------------------------------------
import pytest

from tethra import config
from tethra.config import ConfigError

THESIS_SLEWS_NS = (0.01, 0.0192, 0.0368, 0.0707, 0.136, 0.261, 0.5)
THESIS_LOADS_FF = (1.4, 2.54, 4.61, 8.37, 15.2, 27.6, 50.0)

GOOD = """\
name    = "{name}"
corner  = "tt_025C_1v80"
options = ""

[grid]
slews_ns = {slews}
loads_ff = {loads}
"""
SLEWS = "[0.01, 0.0707, 0.5]"
LOADS = "[1.4, 8.37, 50.0]"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def write_config(root, name, text):
    folder = root / "configs"
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.toml").write_text(text)


def grid_config(root, name, slews=SLEWS, loads=LOADS):
    write_config(root, name, GOOD.format(name=name, slews=slews, loads=loads))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def test_typical_corner():
    corner = config.corner("tt_025C_1v80")
    assert (corner.name, corner.process, corner.temp, corner.vdd) == \
        ("tt_025C_1v80", "tt", 25.0, 1.8)


def test_unknown_corner():
    with pytest.raises(ConfigError, match="nokit"):
        config.corner("nokit")


# ----------------------------------------------------------------------------
# Named configurations
# ----------------------------------------------------------------------------
def test_signoff_typical():
    cfg = config.load("signoff-typical")
    assert cfg.name == "signoff-typical"
    assert cfg.corner.name == "tt_025C_1v80"
    assert cfg.corner.vdd == 1.8
    assert cfg.corner.temp == 25.0
    assert cfg.options == ""
    assert cfg.slews_ns == THESIS_SLEWS_NS
    assert cfg.loads_ff == THESIS_LOADS_FF
    assert (len(cfg.slews_ns), len(cfg.loads_ff)) == (7, 7)


def test_config_in_own_root(tmp_path):
    grid_config(tmp_path, "small")
    cfg = config.load("small", root=tmp_path)
    assert cfg.slews_ns == (0.01, 0.0707, 0.5)
    assert cfg.loads_ff == (1.4, 8.37, 50.0)


@pytest.mark.parametrize("slews, loads, reason", [
    ("[0.01, 0.5, 0.5]", LOADS,               "grid.slews_ns must be positive and increasing"),
    (SLEWS,              "[1.4, 50.0, 8.37]", "grid.loads_ff must be positive and increasing"),
    ("[0.0, 0.5]",       LOADS,               "grid.slews_ns must be positive and increasing"),
    ("[0.0707]",         LOADS,               "grid.slews_ns needs at least two values"),
    (SLEWS,              "[]",                "grid.loads_ff needs at least two values"),
    (SLEWS,              '["a", "b"]',        "bad.toml"),
])
def test_bad_axis(tmp_path, slews, loads, reason):
    grid_config(tmp_path, "bad", slews, loads)
    with pytest.raises(ConfigError) as error:
        config.load("bad", root=tmp_path)
    assert reason in str(error.value)


# A grid value that is not finite must be refused when the configuration is
# read, because it can never be simulated and would fail only at the first table.
@pytest.mark.parametrize("slews, loads, label", [
    ("[0.01, nan]", LOADS,        "grid.slews_ns"),
    (SLEWS,         "[1.4, inf]", "grid.loads_ff"),
])
def test_non_finite_axis(tmp_path, slews, loads, label):
    grid_config(tmp_path, "bad", slews, loads)
    with pytest.raises(ConfigError, match=label):
        config.load("bad", root=tmp_path)


def test_garbled_toml(tmp_path):
    write_config(tmp_path, "garbled", GOOD.format(name="garbled", slews=SLEWS,
                                                  loads=LOADS).replace("]\n", "\n", 1))
    with pytest.raises(ConfigError, match="garbled.toml"):
        config.load("garbled", root=tmp_path)


def test_config_without_grid(tmp_path):
    write_config(tmp_path, "nogrid", 'name = "nogrid"\ncorner = "tt_025C_1v80"\n')
    with pytest.raises(ConfigError, match="nogrid.toml"):
        config.load("nogrid", root=tmp_path)


def test_config_unknown_corner(tmp_path):
    grid_config(tmp_path, "nocorner")
    path = tmp_path / "configs" / "nocorner.toml"
    path.write_text(path.read_text().replace("tt_025C_1v80", "nokit"))
    with pytest.raises(ConfigError, match="nokit"):
        config.load("nocorner", root=tmp_path)


def test_missing_config(tmp_path):
    (tmp_path / "configs").mkdir()
    with pytest.raises(ConfigError, match="absent"):
        config.load("absent", root=tmp_path)


def test_missing_configs_folder(tmp_path):
    with pytest.raises(ConfigError, match="absent"):
        config.load("absent", root=tmp_path)


# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------
def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ConfigError, match="PDK_ROOT"):
        config.model_library()


def test_pdk_root_empty_value(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(ConfigError, match="PDK_ROOT"):
        config.pdk_root()


def test_model_library_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ConfigError) as error:
        config.model_library()
    expected = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert str(expected) in str(error.value)


def test_model_library_unknown_kit():
    with pytest.raises(ConfigError, match="nokit"):
        config.model_library(kit="nokit")


def test_model_library_found():
    path = config.model_library()
    assert path.is_file()
    assert path.parts[-3:] == ("libs.tech", "combined", "sky130.lib.spice")
    assert path.parent.parent.parent == config.pdk_root() / "sky130A"
