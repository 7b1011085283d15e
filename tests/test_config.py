# ----------------------------------------------------------------------------
# test_config.py: corners, named configurations and kit paths
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from tethra import config, kit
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
CASES = Path(__file__).resolve().parent / "cases"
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


def options_config(root, name, value):
    """Configuration whose options line is the TOML value text given."""
    text = GOOD.format(name=name, slews=SLEWS, loads=LOADS)
    write_config(root, name, text.replace('options = ""', f"options = {value}"))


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
    with pytest.raises(ConfigError, match="nokit") as error:
        config.load("nocorner", root=tmp_path)
    assert "nocorner.toml" in str(error.value)


@pytest.mark.parametrize("key, line", [
    ("name",          'name    = "noname"\n'),
    ("corner",        'corner  = "tt_025C_1v80"\n'),
    ("grid.slews_ns", "slews_ns = [0.01, 0.0707, 0.5]\n"),
])
def test_config_missing_key(tmp_path, key, line):
    grid_config(tmp_path, "noname")
    path = tmp_path / "configs" / "noname.toml"
    assert line in path.read_text()
    path.write_text(path.read_text().replace(line, ""))
    with pytest.raises(ConfigError, match=f"noname.toml: missing {key}$"):
        config.load("noname", root=tmp_path)


@pytest.mark.parametrize("old, new, reason", [
    ('name    = "wrongtype"',          "name    = 3",
     "name is not a string"),
    ('corner  = "tt_025C_1v80"',       "corner  = 3",
     "corner is not a string"),
    ("slews_ns = [0.01, 0.0707, 0.5]", "slews_ns = [0.01, true]",
     "grid.slews_ns holds true, not a number"),
    ("loads_ff = [1.4, 8.37, 50.0]",   "loads_ff = 8.37",
     "grid.loads_ff needs at least two values"),
])
def test_config_wrong_type(tmp_path, old, new, reason):
    grid_config(tmp_path, "wrongtype")
    path = tmp_path / "configs" / "wrongtype.toml"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(ConfigError) as error:
        config.load("wrongtype", root=tmp_path)
    assert "wrongtype.toml" in str(error.value)
    assert reason in str(error.value)


def test_missing_config(tmp_path):
    (tmp_path / "configs").mkdir()
    with pytest.raises(ConfigError, match="absent.toml"):
        config.load("absent", root=tmp_path)


def test_missing_configs_folder(tmp_path):
    with pytest.raises(ConfigError, match="absent"):
        config.load("absent", root=tmp_path)


# ----------------------------------------------------------------------------
# Simulator options
# ----------------------------------------------------------------------------
def test_fast_sim_options():
    cfg = config.load("fast_options", root=CASES)
    assert cfg.options == "reltol=1e-2 method=trap"


@pytest.mark.parametrize("options", [
    "",
    "   ",
    "reltol=1e-2 method=trap",
    "  reltol=1e-2   method=trap  ",
    "reltol=0.999999",
    "reltol=1m abstol=1p vntol=1u chgtol=10f trtol=7 gmin=1e-12 itl1=100 itl4=10",
    "RELTOL=1e-3 Method=Gear maxord=6",
    "method=gear maxord=1",
    "method=trap maxord=2",
    "maxord=6 method=gear",
    "itl1=1.1k",
    "maxord=2",
    "itl1=1 itl4=1",
    "itl1=1k",
    "abstol=1e-300 gmin=.5e-12 vntol=+1e-6",
    "trtol=1meg",
])
def test_options_accepted(tmp_path, options):
    options_config(tmp_path, "good", f"'{options}'")
    assert config.load("good", root=tmp_path).options == " ".join(options.split())


@pytest.mark.parametrize("value, reason", [
    # unknown or repeated names
    ("'temp=125'",                   "unknown option temp"),
    ("'nokit=1'",                    "unknown option nokit"),
    ("'reltol=1e-2 reltol=1e-3'",    "reltol given twice"),
    ("'reltol=1e-2 RELTOL=1e-3'",    "RELTOL given twice"),
    # malformed pairs and stray text
    ("'reltol='",                    "reltol has no value"),
    ("'reltol'",                     "'reltol' is not a name=value pair"),
    ("'=1e-2'",                      "'=1e-2' is not a name=value pair"),
    ("'reltol = 1e-2'",              "'reltol' is not a name=value pair"),
    ("'reltol=1e-2 fast'",           "'fast' is not a name=value pair"),
    ("'reltol=1e-2=3'",              "reltol=1e-2=3"),
    ('"reltol=1e-2\\nmethod=trap"',   "control character"),
    ('"reltol=1e-2\\tmethod=trap"',   "control character"),
    ("3",                            "options is not a string"),
    # wrong type
    ("'reltol=abc'",                 "reltol=abc is not a number"),
    ("'reltol=1e-2x'",               "reltol=1e-2x is not a number"),
    ("'reltol=nan'",                 "reltol=nan is not a number"),
    ("'reltol=1e999'",               "reltol=1e999 is not finite"),
    ("'itl4=2.5'",                   "itl4=2.5 is not a whole number"),
    ("'itl1=10m'",                   "itl1=10m is not a whole number"),
    ("'method=foo'",                 "method=foo is not trap or gear"),
    ("'method=1'",                   "method=1 is not trap or gear"),
    ("'maxord=two'",                 "maxord=two is not a number"),
    # just past each limit
    ("'reltol=1'",                   "reltol=1 is not below 1"),
    ("'reltol=0'",                   "reltol=0 is not positive"),
    ("'abstol=0'",                   "abstol=0 is not positive"),
    ("'abstol=-1e-12'",              "abstol=-1e-12 is not positive"),
    ("'abstol=1e-400'",              "abstol=1e-400 is not positive"),
    ("'vntol=0'",                    "vntol=0 is not positive"),
    ("'chgtol=0'",                   "chgtol=0 is not positive"),
    ("'trtol=0'",                    "trtol=0 is not positive"),
    ("'gmin=0'",                     "gmin=0 is not positive"),
    ("'itl1=0'",                     "itl1=0 is below 1"),
    ("'itl4=0'",                     "itl4=0 is below 1"),
    ("'maxord=0'",                   "maxord=0 is below 1"),
    ("'method=gear maxord=0'",       "maxord=0 is below 1"),
    ("'method=gear maxord=7'",       "maxord=7 is above 6 with method gear"),
    ("'method=trap maxord=3'",       "maxord=3 is above 2 with method trap"),
    ("'maxord=3'",                   "maxord=3 is above 2 with method trap"),
])
def test_options_refused(tmp_path, value, reason):
    options_config(tmp_path, "badopt", value)
    with pytest.raises(ConfigError) as error:
        config.load("badopt", root=tmp_path)
    message = str(error.value)
    assert message.startswith("configs/badopt.toml: "), message
    assert reason in message
    assert "\n" not in message


# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------
def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ConfigError, match="PDK_ROOT"):
        kit.record().model_path()


def test_pdk_root_empty_value(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(ConfigError, match="PDK_ROOT"):
        config.pdk_root()


def test_model_library_missing(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as error:
        kit.record().model_path()
    assert str(error.value) == (f"PDK_ROOT {tmp_path}: sky130A has no "
                                "libs.tech/combined/sky130.lib.spice")


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as error:
        kit.record().model_path()
    assert str(error.value) == f"PDK_ROOT {tmp_path} holds no sky130A"


@pytest.mark.parametrize("kind", ["absent", "file"])
def test_pdk_root_not_a_directory(monkeypatch, tmp_path, kind):
    root = tmp_path / kind
    if kind == "file":
        root.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(ConfigError) as error:
        kit.record().model_path()
    assert str(error.value) == f"PDK_ROOT {root} is not a directory"


def test_model_library_unknown_kit():
    with pytest.raises(kit.KitError, match="no kit record 'nokit'"):
        kit.load("nokit").model_path()


def test_model_library_found():
    path = kit.record().model_path()
    assert path.is_file()
    assert path.parts[-3:] == ("libs.tech", "combined", "sky130.lib.spice")
    assert path.parent.parent.parent == config.pdk_root() / "sky130A"


# ----------------------------------------------------------------------------
# Sign-off and cross-check configurations
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, corner, temp, vdd", [
    ("signoff-typical", "tt_025C_1v80", 25.0, 1.80),
    ("slow-sign-off", "ss_125C_1v60", 125.0, 1.60),
    ("keeper-flip", "ff_n40C_1v95", -40.0, 1.95)])
def test_sign_off_configurations(name, corner, temp, vdd):
    cfg = config.load(name)
    assert (cfg.corner.name, cfg.corner.temp, cfg.corner.vdd) == (corner, temp, vdd)
    assert cfg.sign_off and cfg.tables and cfg.max_step_ps == 3.0
    assert cfg.slews_ns == THESIS_SLEWS_NS and cfg.loads_ff == THESIS_LOADS_FF


@pytest.mark.parametrize("name, process, temp", [
    ("cross-sf-hot", "sf", 125.0), ("cross-fs-hot", "fs", 125.0),
    ("cross-sf-cold", "sf", -40.0), ("cross-fs-cold", "fs", -40.0)])
def test_cross_check_configurations_write_no_view(name, process, temp):
    cfg = config.load(name)
    assert (cfg.corner.process, cfg.corner.temp) == (process, temp)
    assert not cfg.tables and not cfg.sign_off


def with_line(tmp_path, name, line):
    text = GOOD.format(name=name, slews=SLEWS, loads=LOADS)
    write_config(tmp_path, name, text.replace('options = ""', f'options = ""\n{line}'))


@pytest.mark.parametrize("line, accepted", [
    ("max_step_ps = 1", 1.0), ("max_step_ps = 0.999", "below the 1 ps step"),
    ("max_step_ps = 20", 20.0), ('max_step_ps = "3"', "is not a number"),
    ("max_step_ps = true", "is not a number"), ("max_step_ps = nan", "below the 1 ps step"),
    ("max_step_ps = 50", 50.0), ("max_step_ps = 50.001", "is past the bound of 50 ps"),
    ("max_step_ps = 1e9", "is past the bound of 50 ps")])
def test_max_step_just_past_either_bound(tmp_path, line, accepted):
    with_line(tmp_path, "step", line)
    if isinstance(accepted, str):
        with pytest.raises(ConfigError, match=f"configs/step.toml: max_step_ps .*{accepted}"):
            config.load("step", root=tmp_path)
    else:
        assert config.load("step", root=tmp_path).max_step_ps == accepted


@pytest.mark.parametrize("line", ['sign_off = "yes"', "tables = 1", "sign_off = 0"])
def test_flags_must_be_true_or_false(tmp_path, line):
    with_line(tmp_path, "flag", line)
    with pytest.raises(ConfigError, match="is not true or false"):
        config.load("flag", root=tmp_path)


def test_unknown_key_is_refused(tmp_path):
    with_line(tmp_path, "extra", "max_step = 3")
    with pytest.raises(ConfigError, match="configs/extra.toml: unknown key max_step"):
        config.load("extra", root=tmp_path)


# ----------------------------------------------------------------------------
# Bounds and names
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slews, loads, refused", [
    ("[0.01, 5.0]", "[1.4, 500.0]", None),
    ("[0.01, 5.001]", LOADS, "grid.slews_ns holds 5.001 ns, past the bound of 5 ns"),
    (SLEWS, "[1.4, 500.1]", "grid.loads_ff holds 500.1 fF, past the bound of 500 fF"),
    (SLEWS, "[1.4, 1e6]", "grid.loads_ff holds 1e\\+06 fF, past the bound of 500 fF")])
def test_grid_just_past_its_upper_bounds(tmp_path, slews, loads, refused):
    grid_config(tmp_path, "wide", slews, loads)
    if refused is None:
        cfg = config.load("wide", root=tmp_path)
        assert (cfg.slews_ns[-1], cfg.loads_ff[-1]) == (5.0, 500.0)
    else:
        with pytest.raises(ConfigError, match=f"configs/wide.toml: {refused}"):
            config.load("wide", root=tmp_path)


def test_name_must_equal_the_files_name(tmp_path):
    write_config(tmp_path, "copy", GOOD.format(name="signoff-typical", slews=SLEWS, loads=LOADS))
    with pytest.raises(ConfigError, match="configs/copy.toml: name 'signoff-typical' differs "
                                          "from the file's name 'copy'"):
        config.load("copy", root=tmp_path)


@pytest.mark.parametrize("name", ["", "a b", "../configs/tiny", "x:y", 3])
def test_configuration_name_of_a_file_and_a_key(name):
    with pytest.raises(ConfigError, match="may hold only letters, digits and _ . -"):
        config.load(name, root=CASES)


# ----------------------------------------------------------------------------
# Corner roles
# ----------------------------------------------------------------------------
ROLE_CONFIG = """\
name     = "{name}"
corner   = "{corner}"
options  = ""
sign_off = {sign_off}
roles    = {roles}

[grid]
slews_ns = [0.01, 0.5]
loads_ff = [1.4, 50.0]
"""


def role_root(root, entries):
    for name, corner, roles, *sign_off in entries:
        write_config(root, name, ROLE_CONFIG.format(
            name=name, corner=corner, roles=roles,
            sign_off=str(sign_off[0] if sign_off else True).lower()))
    return root


def test_project_roles():
    roles = config.roles()
    assert roles.hold == "ss_125C_1v60"
    assert roles.flip == ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95",
                          "tt_n40C_1v60", "ss_n40C_1v60", "ff_n40C_1v60")
    assert roles.verilog == "tt_025C_1v80"
    assert roles.flip_configs == ("signoff-typical", "slow-sign-off", "keeper-flip",
                                  "cross-tt-cold-1v60", "cross-ss-cold-1v60",
                                  "cross-ff-cold-1v60")


def test_flip_corners_follow_the_corner_table_in_either_file_order(tmp_path):
    for names in (("a", "b", "c"), ("c", "b", "a")):
        (tmp_path / "".join(names)).mkdir()
        root = role_root(tmp_path / "".join(names), [
            (names[0], "ff_n40C_1v95", '["keeper-flip"]'),
            (names[1], "ss_125C_1v60", '["keeper-hold", "keeper-flip"]'),
            (names[2], "tt_025C_1v80", '["keeper-flip", "verilog"]')])
        assert config.roles(root).flip == ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95")


@pytest.mark.parametrize("entries, reason", [
    ([("a", "tt_025C_1v80", '["keeper-flip", "verilog"]')], "no configuration has the role "
                                                               "keeper-hold"),
    ([("a", "tt_025C_1v80", '["keeper-hold", "keeper-flip", "verilog"]'),
      ("b", "ss_125C_1v60", '["keeper-hold", "keeper-flip"]')],
     "the role keeper-hold stands at more than one corner (a, b)"),
    ([("a", "tt_025C_1v80", '["keeper-flip", "verilog"]'),
      ("b", "ss_125C_1v60", '["keeper-hold"]')],
     "the keeper-hold corner ss_125C_1v60 has no keeper-flip configuration"),
])
def test_roles_that_do_not_close_fail(tmp_path, entries, reason):
    with pytest.raises(ConfigError) as error:
        config.roles(role_root(tmp_path, entries))
    assert reason in str(error.value) and "\n" not in str(error.value)


@pytest.mark.parametrize("roles, sign_off, reason", [
    ('["keeper-hold", "nokit"]', True, "unknown role nokit"),
    ('["verilog", "verilog"]', True, "roles name one role twice"),
    ('["verilog"]', False, "the role verilog needs sign_off = true"),
    ('["keeper-flip", "keeper-hold"]', False, "the role keeper-hold needs sign_off = true"),
    ('"verilog"', True, "roles is not a list of names"),
])
def test_wrong_roles_fail(tmp_path, roles, sign_off, reason):
    role_root(tmp_path, [("a", "tt_025C_1v80", roles, sign_off)])
    with pytest.raises(ConfigError) as error:
        config.load("a", tmp_path)
    assert str(error.value).startswith("configs/a.toml: ") and reason in str(error.value)
