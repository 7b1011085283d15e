# ----------------------------------------------------------------------------
# test_netlist.py: device sizes and area of the cell netlists
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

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
    "XKP": ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 1.00),
    "XKN": ("sky130_fd_pr__nfet_01v8",     0.42, 1.00),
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
    assert (found["XKP"].width, found["XKP"].length) == (0.42, 1.00)
    assert (found["XKN"].width, found["XKN"].length) == (0.42, 1.00)


def test_th22_area():
    by_hand = sum(width * length for _, width, length in TH22_SIZES.values())
    assert by_hand == pytest.approx(1.8375)
    assert area(CELLS / "th22.sp", "th22") == pytest.approx(by_hand, rel=1e-12)


def test_inv_area():
    assert [d.name for d in devices(CELLS / "inv.sp", "inv")] == ["XN", "XP"]
    assert area(CELLS / "inv.sp", "inv") == pytest.approx(0.65 * 0.15 + 1.0 * 0.15, rel=1e-12)


# ----------------------------------------------------------------------------
# Faulty netlists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, reason", [
    ("undefined_param.sp", "undefined parameter keeper_wn"),
    ("no_length.sp",       "device XON lacks w or l"),
    ("no_sizes.sp",        "device XON lacks w or l"),
    ("no_subckt.sp",       "no devices in .subckt th22"),
    ("missing.sp",         "not found"),
])
def test_faulty_netlist(name, reason):
    with pytest.raises(NetlistError, match=r"^th22: ") as error:
        devices(CASES / name, "th22")
    assert reason in str(error.value)


def test_faulty_area():
    with pytest.raises(NetlistError, match=r"^th22: "):
        area(CASES / "undefined_param.sp", "th22")
