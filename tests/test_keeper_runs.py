# ----------------------------------------------------------------------------
# test_keeper_runs.py: keeper hold and flip against ngspice at ss_125C_1v60
# ----------------------------------------------------------------------------
import re

from conftest import CASES, ahead, kit_header
from tethra import cells, config, decks, keeper, netlist, truth
from tethra.ngspice import Expect, Session, run

SS       = config.load("slow-sign-off")
FF       = config.load("keeper-flip")
VDD      = SS.corner.vdd
FACTOR   = 1.5
NO_KEEPER = CASES / "cells" / "th22_no_keeper.sp"


def probe(cell, header, run_dir, extra=None, cfg=SS):
    """Keeper probes of one cell at one corner in its own session; the records of
    an extra round (text, expects) follow when given."""
    deck = decks.render(cell, cfg, header, points=[], with_sweep=False, probes=True)
    with Session(deck.deck, run_dir, cell.name, cfg.corner.name) as session:
        session.start(deck.expects)
        records = keeper.probe_session(cell, cfg, session)
        later = session.send(*extra) if extra else []
        session.close()
    return keeper.from_records(cell, cfg, records), later


@ahead()
def drawn(root):
    return probe(cells.cell("th22"), kit_header(), root / "run")[0]


@ahead()
def drawn_ff(root):
    return probe(cells.cell("th22"), kit_header(), root / "run", cfg=FF)[0]


# ----------------------------------------------------------------------------
# Hold at DC, not in a transient
# ----------------------------------------------------------------------------
HOLD_ONE_US = """alter @vA[pwl] = [ 0 0 0.2n 0 0.25n {vdd} ]
alter @vB[pwl] = [ 0 0 1n 0 ]
tran 10p 1.2u 0 1n
meas tran z find v(out) at=1.2u
echo "@@ transient id=a1b0 z=$&z"
"""


@ahead()
def no_keeper_held(root):
    cell = cells.cell("th22", NO_KEEPER)
    extra = (HOLD_ONE_US.format(vdd=VDD), [Expect("transient", "a1b0", ("z",))])
    return probe(cell, kit_header(), root / "run", extra)


def test_no_keeper_fails_dc_hold_where_a_microsecond_holds(no_keeper_held):
    result, transient = no_keeper_held

    failed = {(label, level) for label, level, _ in result.hold_failures(VDD)}
    assert failed == {("01", 0), ("10", 0)}
    assert truth.on_rail(transient[0].values["z"], 0, VDD)


def test_drawn_keeper_holds_every_state(drawn):
    assert drawn.hold_failures(VDD) == []
    assert len(drawn.committed) == 4
    assert all(d.hold.minimum for d in drawn.devices)


# ----------------------------------------------------------------------------
# Flip limit against a hand estimate
# ----------------------------------------------------------------------------
HAND = """* hand check: set stack against keeper PMOS at n = output switching voltage
.lib "{models}" ss
.temp 125
VDD vdd 0 {vdd}
VIN vin 0 0
XON zo vin 0 0 sky130_fd_pr__nfet_01v8 w={won} l={lon}
XOP zo vin vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wop} l={lop}
VN n 0 0
XSA n vdd sa 0 sky130_fd_pr__nfet_01v8 w={wsa} l={lsa}
XSB sa vdd 0 0 sky130_fd_pr__nfet_01v8 w={wsb} l={lsb}
VK nk 0 0
XKP nk 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wkp} l={lkp}
.control
set num_threads=1
dc VIN 0 {vdd} 0.001
let d = v(zo) - v(vin)
meas dc vm when d=0
set switching = "$&vm"
alter VN dc=$switching
alter VK dc=$switching
op
let iset = -i(vn)
let ik = i(vk)
echo "@@ hand id=ss vm=$switching iset=$&iset ik=$&ik"
.endc
.end
"""


@ahead("drawn")
def hand_check(root, drawn):
    pmos = drawn.devices[0]
    sizes = {d.name: d for d in netlist.devices(cells.CELLS_DIR / "th22.sp", "th22")}
    deck = HAND.format(models=config.model_library(), vdd=VDD, wkp=pmos.limit.low,
                       won=sizes["XON"].width, lon=sizes["XON"].length,
                       wop=sizes["XOP"].width, lop=sizes["XOP"].length,
                       wsa=sizes["XSA"].width, lsa=sizes["XSA"].length,
                       wsb=sizes["XSB"].width, lsb=sizes["XSB"].length,
                       lkp=sizes["XKP"].length)
    return run(deck, root / "hand", [Expect("hand", "ss", ("vm", "iset", "ik"))],
               "th22", "ss_125C_1v60")[0].values


def test_flip_limit_of_the_keeper_pmos_within_a_factor_of_the_hand_width(drawn, hand_check):
    """The keeper PMOS width whose current equals the set stack's, both with n at the
    output inverter's switching voltage and the keeper read at its bisected width,
    at ss_125C_1v60, the PMOS's binding corner (reports/keeper.md)."""
    pmos = drawn.devices[0]
    assert pmos.keeper.device == "XKP"
    hand = hand_check
    assert 0.3 * VDD < hand["vm"] < 0.7 * VDD
    width = hand["iset"] / (hand["ik"] / pmos.limit.low)
    assert 1 / FACTOR <= pmos.limit.low / width <= FACTOR, (pmos.limit, width)


# ----------------------------------------------------------------------------
# Sweep against the flip limit
# ----------------------------------------------------------------------------
def sweep_fails(root, param, width, cfg):
    path = root / f"th22_{param}_{width:.4f}.sp"
    text = re.sub(rf"{param}=[0-9.]+", f"{param}={width:.4f}",
                  (cells.CELLS_DIR / "th22.sp").read_text())
    path.write_text(text)
    cell = cells.cell("th22", path)
    deck = decks.render(cell, cfg, kit_header(), points=[])
    records = run(deck.deck, root / f"run_{param}_{width:.4f}", deck.expects, "th22",
                  cfg.corner.name)
    return [v for v in truth.judge(records, deck.sweep, cfg.corner.vdd) if not v.passed]


# The keeper PMOS is bound at ss_125C_1v60 and the keeper NMOS at ff_n40C_1v95
# (reports/keeper.md), so each is tried at its own binding corner.
@ahead("drawn")
def pmos_twice(root, drawn):
    return sweep_fails(root, "keeper_wp", 2 * drawn.devices[0].limit.low, SS)


@ahead("drawn")
def pmos_under(root, drawn):
    return sweep_fails(root, "keeper_wp", drawn.devices[0].limit.low - keeper.RESOLUTION_UM, SS)


@ahead("drawn_ff")
def nmos_twice(root, drawn_ff):
    return sweep_fails(root, "keeper_wn", 2 * drawn_ff.devices[1].limit.low, FF)


@ahead("drawn_ff")
def nmos_under(root, drawn_ff):
    return sweep_fails(root, "keeper_wn", drawn_ff.devices[1].limit.low - keeper.RESOLUTION_UM,
                       FF)


def test_keeper_pmos_at_twice_the_flip_limit_fails_the_sweep(pmos_twice):
    failed = pmos_twice
    assert failed and all(v.expected == 1 for v in failed)


def test_keeper_pmos_just_under_the_flip_limit_passes_the_sweep(pmos_under):
    assert pmos_under == []


def test_keeper_nmos_at_twice_the_flip_limit_fails_the_sweep(nmos_twice):
    failed = nmos_twice
    assert failed and all(v.expected == 0 for v in failed)


def test_keeper_nmos_just_under_the_flip_limit_passes_the_sweep(nmos_under):
    assert nmos_under == []
