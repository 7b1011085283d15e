# ----------------------------------------------------------------------------
# test_netlist.py: device sizes and area of the cell netlists
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from tethra import netlist
from tethra.netlist import NetlistError, area, devices

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases" / "views"

# Sizes of cells/th22.sp in um, keeper from its .param defaults
TH22_SIZES = {
    "XSA": ("sky130_fd_pr__nfet_01v8",     1.00, 0.15),
    "XSB": ("sky130_fd_pr__nfet_01v8",     1.00, 0.15),
    "XGA": ("sky130_fd_pr__pfet_01v8_hvt", 1.50, 0.15),
    "XGB": ("sky130_fd_pr__pfet_01v8_hvt", 1.50, 0.15),
    "XKP": ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15),
    "XKN": ("sky130_fd_pr__nfet_01v8",     0.42, 1.50),
    "XON": ("sky130_fd_pr__nfet_01v8",     0.65, 0.15),
    "XOP": ("sky130_fd_pr__pfet_01v8_hvt", 1.00, 0.15),
}


# ----------------------------------------------------------------------------
# Cell netlists
# ----------------------------------------------------------------------------
def test_th22_devices():
    found = devices(CELLS / "th22.sp", "th22")
    assert len(found) == len(TH22_SIZES)
    assert [d.name for d in found] == list(TH22_SIZES)
    for device in found:
        assert (device.model, device.width, device.length) == TH22_SIZES[device.name]


def test_th22_keeper_from_params():
    found = {d.name: d for d in devices(CELLS / "th22.sp", "th22")}
    assert (found["XKP"].width, found["XKP"].length) == (0.42, 0.15)
    assert (found["XKN"].width, found["XKN"].length) == (0.42, 1.50)


def test_th22_area():
    by_hand = sum(width * length for _, width, length in TH22_SIZES.values())
    assert by_hand == pytest.approx(1.6905)
    assert area(CELLS / "th22.sp", "th22") == pytest.approx(by_hand, rel=1e-12)


def test_inv_area():
    assert [d.name for d in devices(CELLS / "inv.sp", "inv")] == ["XN", "XP"]
    assert area(CELLS / "inv.sp", "inv") == pytest.approx(0.65 * 0.15 + 1.0 * 0.15, rel=1e-12)


# ----------------------------------------------------------------------------
# Every form the reader takes
# ----------------------------------------------------------------------------
# Sizes of accepted.sp in um, worked out from its text line by line
ACCEPTED_SIZES = {
    "XSA": ("sky130_fd_pr__nfet_01v8",     1.20, 0.15),
    "xsb": ("sky130_fd_pr__nfet_01v8",     1.10, 0.15),
    "XGA": ("sky130_fd_pr__pfet_01v8_hvt", 1.50, 0.25),
    "XGB": ("sky130_fd_pr__pfet_01v8_hvt", 1.70, 0.20),
    "XKP": ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 1.00),
    "XKN": ("sky130_fd_pr__nfet_01v8",     0.36, 1.00),
    "XON": ("sky130_fd_pr__nfet_01v8",     0.65, 0.15),
    "XOP": ("sky130_fd_pr__pfet_01v8",     1.00, 0.15),
}


def test_accepted_devices():
    found = devices(CASES / "accepted.sp", "th22")
    assert [d.name for d in found] == list(ACCEPTED_SIZES)
    for device in found:
        assert (device.model, device.width, device.length) == ACCEPTED_SIZES[device.name]


def test_accepted_area():
    by_hand = 0.180 + 0.165 + 0.375 + 0.340 + 0.420 + 0.360 + 0.0975 + 0.150
    assert by_hand == pytest.approx(2.0875, rel=1e-12)
    assert area(CASES / "accepted.sp", "th22") == pytest.approx(2.0875, rel=1e-12)


# ----------------------------------------------------------------------------
# Faulty netlists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, reason", [
    ("undefined_param.sp", "undefined parameter keeper_wn"),
    ("no_length.sp",       "device XON lacks w or l"),
    ("no_sizes.sp",        "device XON lacks w or l"),
    ("no_subckt.sp",       "no .subckt th22"),
    ("missing.sp",         "not found"),
])
def test_faulty_netlist(name, reason):
    with pytest.raises(NetlistError, match=r"^th22: ") as error:
        devices(CASES / name, "th22")
    assert reason in str(error.value)


def test_faulty_area():
    with pytest.raises(NetlistError, match=r"^th22: "):
        area(CASES / "undefined_param.sp", "th22")


# A line inside the cell that the reader does not take must stop it, because
# the area is summed only over the devices it keeps.
@pytest.mark.parametrize("name, line, reason", [
    ("m_device.sp",          7, "element MSB"),
    ("unknown_model.sp",     7, "model sky130_fd_pr__nfet_01v8_lvt"),
    ("instance.sp",          7, "model inv"),
    ("include.sp",           7, ".include"),
    ("unknown_card.sp",      7, ".model"),
    ("inline_dollar.sp",     7, "inline comment"),
    ("inline_semicolon.sp",  7, "inline comment"),
    ("multiplier_m.sp",      7, "parameter m=2"),
    ("multiplier_nf.sp",     7, "parameter nf=2"),
    ("multiplier_mult.sp",   7, "parameter mult=2"),
    ("stray_text.sp",        7, "'fast'"),
    ("nan_width.sp",         7, "unreadable size 'nan'"),
    ("zero_width.sp",        7, "w=0 is not positive"),
    ("three_nodes.sp",       7, "3 nodes"),
    ("repeated_name.sp",     7, "device XSA given twice"),
    ("continuation.sp",      8, "continuation"),
    ("no_ends.sp",           5, "never closed by .ends"),
    ("wrong_ends.sp",       10, ".ends inv"),
    ("header_params.sp",     5, "parameters on the .subckt line"),
    ("param_expression.sp",  9, "expression {2*keeper_wp}"),
    ("param_no_value.sp",    6, "'keeper_wn'"),
    ("empty_subckt.sp",      5, "no devices in .subckt th22"),
])
def test_refused_line(name, line, reason):
    with pytest.raises(NetlistError) as error:
        devices(CASES / name, "th22")
    message = str(error.value)
    assert message.startswith(f"th22: {CASES / name} line {line}: "), message
    assert reason in message
    assert "\n" not in message


def test_refused_area():
    with pytest.raises(NetlistError, match=r"^th22: .*multiplier_m\.sp line 7: "):
        area(CASES / "multiplier_m.sp", "th22")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def test_params_of_th22():
    from tethra.netlist import params
    assert params(CELLS / "th22.sp", "th22") == {
        "keeper_wp": 0.42, "keeper_lp": 0.15, "keeper_wn": 0.42, "keeper_ln": 1.50}


def test_write_params_refuses_a_name_the_cell_lacks(tmp_path):
    from tethra.netlist import write_params
    path = tmp_path / "th22.sp"
    path.write_text((CELLS / "th22.sp").read_text())
    with pytest.raises(NetlistError, match="has no .param keeper_wq"):
        write_params(path, "th22", {"keeper_wq": 0.5})
    assert path.read_text() == (CELLS / "th22.sp").read_text()


def test_write_params_refuses_a_garbled_netlist(tmp_path):
    from tethra.netlist import write_params
    path = tmp_path / "th22.sp"
    path.write_text((CELLS / "th22.sp").read_text().replace(".ends th22", ""))
    with pytest.raises(NetlistError, match="never closed"):
        write_params(path, "th22", {"keeper_wp": 0.5})


def test_sizes_take_spice_suffixes_as_ngspice_does(tmp_path):
    path = tmp_path / "suffixed.sp"
    path.write_text(".subckt inv A VGND VNB VPB VPWR Y\n"
                    "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=0.15\n"
                    "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=150000U\n"
                    ".ends inv\n")
    assert [(d.width, d.length) for d in netlist.devices(path, "inv")] == \
        [(pytest.approx(0.65), 0.15), (1.0, pytest.approx(0.15))]
