# ----------------------------------------------------------------------------
# test_kit.py: kit record, Liberty location and header reading
# ----------------------------------------------------------------------------
import dataclasses
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tethra import kit
from tethra.kit import KitError, KitHeader, kit_liberty, read_header

CASES = Path(__file__).resolve().parent / "cases" / "kit"
HEADER = CASES / "header.lib"


def rewrite(tmp_path: Path, old: str, new: str) -> Path:
    text = HEADER.read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Kit header
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit_header() -> KitHeader:
    return read_header(kit_liberty())


def test_kit_thresholds(kit_header):
    assert kit_header.input_threshold_pct_rise      == 50.0
    assert kit_header.input_threshold_pct_fall      == 50.0
    assert kit_header.output_threshold_pct_rise     == 50.0
    assert kit_header.output_threshold_pct_fall     == 50.0
    assert kit_header.slew_lower_threshold_pct_rise == 20.0
    assert kit_header.slew_lower_threshold_pct_fall == 20.0
    assert kit_header.slew_upper_threshold_pct_rise == 80.0
    assert kit_header.slew_upper_threshold_pct_fall == 80.0
    assert kit_header.slew_derate_from_library      == 1.0


def test_kit_units(kit_header):
    assert kit_header.time_unit               == "1ns"
    assert kit_header.voltage_unit            == "1V"
    assert kit_header.current_unit            == "1mA"
    assert kit_header.leakage_power_unit      == "1nW"
    assert kit_header.pulling_resistance_unit == "1kohm"
    assert kit_header.capacitive_load_unit    == (1.0, "pf")


def test_kit_source(kit_header):
    assert kit_header.source == kit_liberty()
    assert kit_header.source.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_kit_ramp_time(kit_header):
    assert kit_header.ramp_time(0.0707) == 0.0707 / 0.6


def test_kit_header_is_frozen(kit_header):
    with pytest.raises(AttributeError):
        kit_header.time_unit = "1ps"


# ----------------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------------
def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit_liberty(kit="nokit")


def test_unknown_library():
    with pytest.raises(KitError, match="nolibrary"):
        kit_liberty(library="nolibrary")


def test_missing_corner_file():
    with pytest.raises(KitError, match="xx_000C_0v00"):
        kit_liberty(corner="xx_000C_0v00")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_liberty()


def test_pdk_root_not_a_directory(tmp_path):
    root = tmp_path / "absent"
    with pytest.raises(KitError, match=re.escape(str(root))):
        kit_liberty(pdk_root=root)


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as error:
        kit_liberty()
    assert str(error.value) == f"PDK_ROOT {tmp_path} holds no sky130A"


def test_pdk_root_variable_not_a_directory(monkeypatch, tmp_path):
    root = tmp_path / "absent"
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(KitError) as error:
        kit_liberty()
    assert str(error.value) == f"PDK_ROOT {root} is not a directory"


def test_pdk_root_without_library(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.ref").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as error:
        kit_liberty()
    message = str(error.value)
    assert message.startswith(f"PDK_ROOT {tmp_path}: sky130A has no library "
                              "sky130_fd_sc_hd"), message


def test_pdk_root_argument(tmp_path):
    library_dir = tmp_path / "nokit" / "libs.ref" / "probe_lib" / "lib"
    library_dir.mkdir(parents=True)
    path = library_dir / "probe_lib__tt.lib"
    path.write_text(HEADER.read_text())
    assert kit_liberty("nokit", "probe_lib", "tt", pdk_root=tmp_path) == path


# ----------------------------------------------------------------------------
# Header reading
# ----------------------------------------------------------------------------
def test_header_stops_at_first_cell():
    header = read_header(HEADER)
    assert header.source == HEADER
    assert header.slew_derate_from_library == 1.0
    assert header.capacitive_load_unit == (1.0, "pf")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(KitError, match="absent.lib"):
        read_header(path)


def test_garbled_brace():
    with pytest.raises(KitError, match="garbled_brace.lib.*does not parse"):
        read_header(CASES / "garbled_brace.lib")


def test_garbled_threshold():
    with pytest.raises(KitError,
                       match="garbled_fifty.lib.*input_threshold_pct_rise"):
        read_header(CASES / "garbled_fifty.lib")


def test_missing_derate():
    with pytest.raises(KitError,
                       match="no_derate.lib.*slew_derate_from_library"):
        read_header(CASES / "no_derate.lib")


def test_no_cell_group():
    with pytest.raises(KitError, match="no_cell.lib.*no cell group"):
        read_header(CASES / "no_cell.lib")


def test_split_slew_thresholds():
    header = read_header(CASES / "slew_split.lib")
    assert header.slew_lower_threshold_pct_rise == 20.0
    assert header.slew_lower_threshold_pct_fall == 30.0
    with pytest.raises(KitError, match="slew_split.lib"):
        header.ramp_time(0.0707)


@pytest.mark.parametrize("line", [
    'time_unit : "1ns";',
    'voltage_unit : "1V";',
    'current_unit : "1mA";',
    'leakage_power_unit : "1nW";',
    'pulling_resistance_unit : "1kohm";',
    'capacitive_load_unit(1.0000000000, "pf");',
    "output_threshold_pct_fall : 50.000000000;",
    "slew_upper_threshold_pct_rise : 80.000000000;",
])
def test_missing_attribute(tmp_path, line):
    name = re.match(r"\w+", line).group()
    path = rewrite(tmp_path, f"    {line}\n", "")
    with pytest.raises(KitError, match=f"edited.lib.*{name}"):
        read_header(path)


def test_unquoted_unit(tmp_path):
    path = rewrite(tmp_path, 'time_unit : "1ns";', "time_unit : 1ns;")
    with pytest.raises(KitError, match="time_unit"):
        read_header(path)


def test_repeated_attribute(tmp_path):
    path = rewrite(tmp_path, "slew_derate_from_library : 1.0000000000;",
                   "slew_derate_from_library : 1.0000000000;\n"
                   "    slew_derate_from_library : 0.5;")
    with pytest.raises(KitError, match="slew_derate_from_library"):
        read_header(path)


# ----------------------------------------------------------------------------
# Header limits
# ----------------------------------------------------------------------------
THRESHOLD_LINE = "output_threshold_pct_rise : 50.000000000;"
DERATE_LINE    = "slew_derate_from_library : 1.0000000000;"


@pytest.mark.parametrize("value", ["0", "100"])
def test_threshold_at_limit(tmp_path, value):
    path = rewrite(tmp_path, THRESHOLD_LINE,
                   f"output_threshold_pct_rise : {value};")
    assert read_header(path).output_threshold_pct_rise == float(value)


@pytest.mark.parametrize("value", ["-0.000001", "100.000001"])
def test_threshold_past_limit(tmp_path, value):
    path = rewrite(tmp_path, THRESHOLD_LINE,
                   f"output_threshold_pct_rise : {value};")
    with pytest.raises(KitError, match="output_threshold_pct_rise"):
        read_header(path)


@pytest.mark.parametrize("name, value", [
    ("derate_least.lib",     0.000001),
    ("derate_below_one.lib", 0.999999),
])
def test_derate_just_inside(name, value):
    assert read_header(CASES / name).slew_derate_from_library == value


@pytest.mark.parametrize("name", ["derate_zero.lib", "derate_past_one.lib"])
def test_derate_just_past(name):
    with pytest.raises(KitError, match=f"{name}: slew_derate_from_library"):
        read_header(CASES / name)


def test_derate_at_limit(tmp_path):
    path = rewrite(tmp_path, DERATE_LINE, "slew_derate_from_library : 1;")
    assert read_header(path).slew_derate_from_library == 1.0


@pytest.mark.parametrize("value", ["0", "1.000001", "-0.5"])
def test_derate_past_limit(tmp_path, value):
    path = rewrite(tmp_path, DERATE_LINE,
                   f"slew_derate_from_library : {value};")
    with pytest.raises(KitError, match="slew_derate_from_library"):
        read_header(path)


def test_slew_window_closed(tmp_path):
    path = rewrite(tmp_path, "slew_lower_threshold_pct_fall : 20.000000000;",
                   "slew_lower_threshold_pct_fall : 80.000000000;")
    with pytest.raises(KitError, match="slew_lower_threshold_pct_fall"):
        read_header(path)


def test_slew_window_just_open(tmp_path):
    path = rewrite(tmp_path, "slew_lower_threshold_pct_fall : 20.000000000;",
                   "slew_lower_threshold_pct_fall : 79.999999;")
    assert read_header(path).slew_lower_threshold_pct_fall == 79.999999


@pytest.mark.parametrize("name, reason", [
    ("cap_unit_unclosed.lib", "does not parse"),
    ("cap_unit_word.lib",     "capacitive_load_unit scale is not a positive number (one)"),
    ("cap_unit_unknown.lib",  "capacitive_load_unit unit nf is not ff or pf"),
    ("cap_unit_zero.lib",     "capacitive_load_unit scale is not a positive number (0)"),
    ("cap_unit_negative.lib", "capacitive_load_unit scale is not a positive number (-1)"),
])
def test_capacitive_unit_refused(name, reason):
    with pytest.raises(KitError) as error:
        read_header(CASES / name)
    message = str(error.value)
    assert message.startswith(f"{CASES / name}: "), message
    assert reason in message
    assert "\n" not in message


def test_units_other_than_the_tables_are_refused(tmp_path):
    with pytest.raises(KitError, match=r"cap_unit_ff.lib: capacitive_load_unit is \(1, ff\), "
                                       r"but the tables are written in \(1, pf\)"):
        read_header(CASES / "cap_unit_ff.lib")
    path = rewrite(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(KitError, match="edited.lib: time_unit is 1ps, but the tables are written in 1ns"):
        read_header(path)


# ----------------------------------------------------------------------------
# Ramp time
# ----------------------------------------------------------------------------
def test_ramp_time_with_derate(tmp_path):
    path = rewrite(tmp_path, DERATE_LINE, "slew_derate_from_library : 0.5;")
    header = read_header(path)
    assert header.ramp_time(0.12) == 0.12 * 0.5 / 0.6


@pytest.mark.parametrize("slew", [0.0, -0.01, float("nan"), float("inf")])
def test_ramp_time_bad_slew(slew):
    with pytest.raises(ValueError):
        read_header(HEADER).ramp_time(slew)


# ----------------------------------------------------------------------------
# Liberty write-back
# ----------------------------------------------------------------------------
def test_liberty_lines_text(kit_header):
    lines = kit_header.liberty_lines()
    assert 'time_unit : "1ns" ;' in lines
    assert 'voltage_unit : "1V" ;' in lines
    assert "capacitive_load_unit (1, pf) ;" in lines
    assert "input_threshold_pct_rise : 50 ;" in lines
    assert "slew_lower_threshold_pct_fall : 20 ;" in lines
    assert "slew_derate_from_library : 1 ;" in lines
    assert len(lines) == 15


def test_liberty_lines_round_trip(tmp_path, kit_header):
    body = "".join(f"    {line}\n" for line in kit_header.liberty_lines())
    text = f"library (round_trip) {{\n{body}}}\n"
    parse_liberty(text)

    path = tmp_path / "round_trip.lib"
    path.write_text(f"library (round_trip) {{\n{body}    cell (a) {{\n")
    again = read_header(path)
    for name in KitHeader.__dataclass_fields__:
        if name != "source":
            assert getattr(again, name) == getattr(kit_header, name), name


# ----------------------------------------------------------------------------
# Model bins
# ----------------------------------------------------------------------------
BINNED = """* two-bin model for the bin reader
.subckt fet d g s b
.param l = 1 w = 1
Mfet d g s b nmodel l = {l} w = {w}
.ends fet
.model nmodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
.model nmodel.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5
"""


@pytest.mark.parametrize("width, name", [(0.42, "nmodel.1"), (0.5499, "nmodel.1"),
                                         (0.55, "nmodel.2"), (0.9999, "nmodel.2")])
def test_model_bin_holds_its_lower_edge_and_not_its_upper(tmp_path, width, name):
    path = tmp_path / "models.spice"
    path.write_text(BINNED)
    assert kit.model_bin("fet", width, 0.15, path).name == name


@pytest.mark.parametrize("width, length", [(0.4199, 0.15), (1.0, 0.15), (0.5, 0.18)])
def test_size_outside_every_bin_is_refused(tmp_path, width, length):
    path = tmp_path / "models.spice"
    path.write_text(BINNED)
    with pytest.raises(kit.KitError, match="falls in 0 model bins"):
        kit.model_bin("fet", width, length, path)


def test_bins_of_a_missing_device_or_file_or_a_garbled_bin_are_refused(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(BINNED)
    with pytest.raises(kit.KitError, match="no subcircuit other"):
        kit.model_bins("other", path)
    with pytest.raises(kit.KitError, match="model file not found"):
        kit.model_bins("fet", tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(BINNED.replace("+ wmax = 1E-6 version = 4.5", "+ version = 4.5"))
    with pytest.raises(kit.KitError, match="nmodel.2 lacks wmax"):
        kit.model_bins("fet", garbled)


def test_kit_keeper_bins_at_the_bracket_ends():
    assert kit.model_bin("sky130_fd_pr__nfet_01v8", 0.6103, 1.0).name == "nshort_model.36"
    assert kit.model_bin("sky130_fd_pr__pfet_01v8_hvt", 1.87, 0.15).name == "phighvt_model.32"


# ----------------------------------------------------------------------------
# Kit record
# ----------------------------------------------------------------------------
RECORD = kit.RECORDS / "sky130.toml"


def edited_record(tmp_path, old, new, name="sky130"):
    text = RECORD.read_text()
    assert text.count(old) == 1, old
    (tmp_path / f"{name}.toml").write_text(text.replace(old, new))
    return tmp_path


def test_record_fields():
    record = kit.load("sky130")
    assert record.pdk == "sky130A"
    assert record.model_library == "libs.tech/combined/sky130.lib.spice"
    assert record.sections == ("tt", "ss", "ff", "sf", "fs")
    assert record.size_unit == "um"
    assert {m: (d.polarity, d.min_width, d.min_length) for m, d in record.devices.items()} == {
        "sky130_fd_pr__nfet_01v8":     ("n", 0.42, 0.15),
        "sky130_fd_pr__pfet_01v8":     ("p", 0.42, 0.15),
        "sky130_fd_pr__pfet_01v8_hvt": ("p", 0.42, 0.15),
    }
    assert record.witness["p"].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert record.supplies == {"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"}
    assert record.liberty_corners == ("tt_025C_1v80", "ff_n40C_1v95")
    assert record.bench == ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor2_1")


@pytest.mark.parametrize("old, new, reason", [
    ('pdk  = "sky130A"\n', "", "missing pdk"),
    ('polarity   = "n"\n', "", "missing device[0].polarity"),
    ('loading  = "lib"\n', "", "missing models.loading"),
    ('ground = "VGND"\n', "", "missing supplies.ground"),
    ('voltage_map = true\n', "", "missing liberty.voltage_map"),
    ('[witness.p]', '[witness.q]', "unknown key witness.q"),
    ('[witness.p]\nmodel  = "sky130_fd_pr__pfet_01v8_hvt"\nwidth  = { value = 1.00, unit = "um" }\n'
     'length = { value = 0.15, unit = "um" }\n', '', "missing witness.p"),
    ('size_unit = "um"', 'size_unit = "mil"', "models.size_unit 'mil' is not um or m"),
    ('polarity   = "n"', 'polarity   = "x"', "device[0].polarity 'x' is not n or p"),
    ('min_width  = { value = 0.42, unit = "um" }\nmin_length = { value = 0.15, unit = "um" }\n\n'
     '[[device]]\nmodel      = "sky130_fd_pr__pfet_01v8"\n',
     'min_width  = { value = 0.42 }\nmin_length = { value = 0.15, unit = "um" }\n\n'
     '[[device]]\nmodel      = "sky130_fd_pr__pfet_01v8"\n', "missing device[0].min_width.unit"),
    ('width  = { value = 1.00, unit = "um" }\nlength = { value = 0.15, unit = "um" }\n\n[witness.p]',
     'width  = { value = 0.0, unit = "um" }\nlength = { value = 0.15, unit = "um" }\n\n[witness.p]',
     "witness.n.width.value is not a positive number"),
    ('header      = "tt_025C_1v80"', 'header      = "ss_125C_1v60"',
     "liberty.header ss_125C_1v60 is not one of liberty.corners"),
    ('model  = "sky130_fd_pr__pfet_01v8_hvt"\nwidth',
     'model  = "sky130_fd_pr__nfet_01v8"\nwidth', "witness.p.model sky130_fd_pr__nfet_01v8 is no p"),
    ('pdk  = "sky130A"', 'pdk  = "sky130A"\nnotes = "nokit"', "unknown key notes"),
    ('polarity   = "n"', 'polarity   = "n"\npolarty    = "n"', "unknown key device[0].polarty"),
    ('ground = "VGND"', 'ground = "VGND"\nsubstrate = "VNB"', "unknown key supplies.substrate"),
    ('min_width  = { value = 0.42, unit = "um" }\nmin_length = { value = 0.15, unit = "um" }\n\n'
     '[[device]]\nmodel      = "sky130_fd_pr__pfet_01v8"\n',
     'min_width  = { value = 0.42, unit = "um", scale = 1 }\nmin_length = { value = 0.15, unit = '
     '"um" }\n\n[[device]]\nmodel      = "sky130_fd_pr__pfet_01v8"\n',
     "unknown key device[0].min_width.scale"),
    ('time_unit               = "1ns"', 'time_unit               = "1ns"\nlength_unit = "1um"',
     "unknown key liberty.units.length_unit"),
])
def test_record_with_a_missing_or_wrong_field_fails_in_one_line(tmp_path, old, new, reason):
    folder = edited_record(tmp_path, old, new)
    with pytest.raises(KitError) as error:
        kit.load("sky130", folder)
    message = str(error.value)
    assert message.startswith(f"{folder / 'sky130.toml'}: "), message
    assert reason in message and "\n" not in message


def test_record_just_inside_its_limits_loads(tmp_path):
    folder = edited_record(tmp_path, 'width  = { value = 1.00, unit = "um" }\nlength = { value = '
                           '0.15, unit = "um" }\n\n[witness.p]',
                           'width  = { value = 1e-6, unit = "m" }\nlength = { value = '
                           '0.15, unit = "um" }\n\n[witness.p]')
    assert kit.load("sky130", folder).witness["n"].width == pytest.approx(1.0)


def test_record_of_a_wrong_kit_name_fails():
    with pytest.raises(KitError) as error:
        kit.load("nokit")
    assert "no kit record 'nokit'" in str(error.value) and "sky130" in str(error.value)


def test_record_whose_name_differs_from_its_file(tmp_path):
    folder = edited_record(tmp_path, 'name = "sky130"', 'name = "nokit"')
    with pytest.raises(KitError, match="name 'nokit' differs from the file's name 'sky130'"):
        kit.load("sky130", folder)


def test_header_units_must_equal_the_record(tmp_path):
    record = kit.record()
    units = dict(record.units, current_unit="1uA")
    with pytest.raises(KitError, match="current_unit is 1mA, the kit record gives 1uA"):
        read_header(HEADER, units)
    assert read_header(HEADER, record.units).current_unit == "1mA"


def test_kit_of_a_cell_name():
    assert kit.kit_of("sky130_fd_sc_hd__inv_4").name == "sky130"
    assert kit.kit_of("th22") is None
    assert kit.kit_of("nokit__inv_2") is None


def test_macro_area_from_the_kit_lef():
    assert kit.record().area("sky130_fd_sc_hd__inv_2") == pytest.approx(1.38 * 2.72)
    with pytest.raises(KitError, match="no SIZE for macro sky130_fd_sc_hd__nokit_1"):
        kit.record().area("sky130_fd_sc_hd__nokit_1")


def test_size_text_in_the_kit_unit():
    assert kit.record().size_text(1.0) == "1.00"
    assert kit.record().vector("xdut.xkp", "m1") == "@m.xdut.xkp.mm1[w]"


def test_record_liberty_is_the_kit_liberty_at_each_of_its_corners():
    record = kit.record()
    for corner in record.liberty_corners:
        assert record.liberty_path(corner) == kit_liberty(corner=corner)
    with pytest.raises(KitError, match="Liberty .*sky130_fd_sc_hd__ss_125C_1v60.lib not found"):
        record.liberty_path("ss_125C_1v60")


def test_record_liberty_file_must_name_the_corner(tmp_path):
    folder = edited_record(tmp_path, 'sky130_fd_sc_hd__{corner}.lib"', 'sky130_fd_sc_hd__tt.lib"')
    with pytest.raises(KitError, match="liberty.file .* must hold {corner}"):
        kit.load("sky130", folder)


def test_process_outside_the_model_sections_fails():
    record = dataclasses.replace(kit.record(), sections=("tt", "ss"))
    assert record.section("ss") == "ss"
    with pytest.raises(KitError, match="process ff is no section of "
                                       "libs.tech/combined/sky130.lib.spice"):
        record.section("ff")
