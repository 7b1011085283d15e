# ----------------------------------------------------------------------------
# test_keeper_runs.py: keeper hold and flip against ngspice
# ----------------------------------------------------------------------------
import re

import pytest

from conftest import CASES, ahead, kit_header
from tethra import cells, config, decks, keeper, kit, netlist, truth
from tethra.ngspice import Expect, Session, run

SS          = config.load("slow-sign-off")
COLD        = config.load("cross-ss-cold-1v60")
VDD         = SS.corner.vdd
FACTOR      = 1.5
NO_KEEPER   = CASES / "cells" / "th22_no_keeper.sp"
HELD        = "01"
HOLD_MATCH  = 1e-3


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
def drawn_cold(root):
    return probe(cells.cell("th22"), kit_header(), root / "run", cfg=COLD)[0]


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
# The output inverter's switching voltage, where both hand checks hold n and
# nk before they read the opposing stack's current and the keeper's.
INVERTER = """VIN vin 0 0
XON zo vin 0 0 sky130_fd_pr__nfet_01v8 w={won} l={lon}
XOP zo vin vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wop} l={lop}
"""
AT_SWITCHING = """set num_threads=1
dc VIN 0 {vdd} 0.001
let d = v(zo) - v(vin)
meas dc vm when d=0
set switching = "$&vm"
alter VN dc=$switching
alter VK dc=$switching
op
"""

# The drawn th22 is solved in held state HELD by the same op as the PMOS hand
# check, so that one model load at ss serves both checks.
HAND = """* hand check: set stack against keeper PMOS, and th22 held at DC
.lib "{models}" {process}
.temp {temp}
.include "{netlist}"
.nodeset v(xdut.n)={vdd}
VDD vdd 0 {vdd}
""" + INVERTER + """VN n 0 0
XSA n vdd sa 0 sky130_fd_pr__nfet_01v8 w={wsa} l={lsa}
XSB sa vdd 0 0 sky130_fd_pr__nfet_01v8 w={wsb} l={lsb}
VK nk 0 0
XKP nk 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wkp} l={lkp}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
{inputs}
XDUT {ports} th22
.control
""" + AT_SWITCHING + """let iset = i(vn)
let ik = i(vk)
echo "@@ hand id=ss vm=$switching iset=$&iset ik=$&ik"
let z = v(out)
let node_n = v(xdut.n)
{widths}
echo "@@ hold id={held} z=$&z node_n=$&node_n{width_fields}"
.endc
.end
"""

NULL_HAND = """* hand check: go-to-null stack against keeper NMOS
.lib "{models}" {process}
.temp {temp}
VDD vdd 0 {vdd}
""" + INVERTER + """VN n 0 0
XGA ga 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wga} l={lga}
XGB n 0 ga vdd sky130_fd_pr__pfet_01v8_hvt w={wgb} l={lgb}
VK nk 0 0
XKN nk vdd 0 0 sky130_fd_pr__nfet_01v8 w={wkn} l={lkn}
.control
""" + AT_SWITCHING + """let inull = i(vn)
let ik = i(vk)
echo "@@ hand id=null vm=$switching inull=$&inull ik=$&ik"
.endc
.end
"""


def drawn_sizes():
    return {d.name: d for d in netlist.devices(cells.CELLS_DIR / "th22.sp", "th22")}


def sized(sizes, **devices):
    """w and l of each named device, under the keys w<key> and l<key>."""
    found = {}
    for key, name in devices.items():
        found[f"w{key}"] = sizes[name].width
        found[f"l{key}"] = sizes[name].length
    return found


@ahead("drawn")
def hand_check(root, drawn):
    cell = cells.cell("th22")
    keepers = cells.keepers(cell)
    pmos = drawn.devices[0]
    sizes = drawn_sizes()

    # drawn th22 in the held state, keepers at their committed widths
    inputs = "\n".join(f"V{pin} in_{pin} 0 {int(bit) * VDD}"
                       for pin, bit in zip(cell.gate.inputs, HELD, strict=True))
    widths = "\n".join(f"let {k.field} = {k.vector}" for k in keepers)
    width_fields = "".join(f" {k.field}=$&{k.field}" for k in keepers)

    deck = HAND.format(models=kit.record().model_path(), process=SS.corner.process,
                       temp=SS.corner.temp, vdd=VDD, netlist=cell.netlist, inputs=inputs,
                       ports=cell.connection(), held=HELD, widths=widths,
                       width_fields=width_fields, wkp=pmos.limit.low, lkp=sizes["XKP"].length,
                       **sized(sizes, on="XON", op="XOP", sa="XSA", sb="XSB"))
    expects = [Expect("hand", "ss", ("vm", "iset", "ik")),
               Expect("hold", HELD, ("z", "node_n") + tuple(k.field for k in keepers),
                      {k.field: k.width * 1e-6 for k in keepers})]
    hand, held = run(deck, root / "hand", expects, "th22", SS.corner.name)
    return hand.values, held.values


@ahead("drawn_cold")
def null_hand_check(root, drawn_cold):
    nmos = drawn_cold.devices[1]
    sizes = drawn_sizes()
    deck = NULL_HAND.format(models=kit.record().model_path(), process=COLD.corner.process,
                            temp=COLD.corner.temp, vdd=COLD.corner.vdd, wkn=nmos.limit.low,
                            lkn=sizes["XKN"].length,
                            **sized(sizes, on="XON", op="XOP", ga="XGA", gb="XGB"))
    return run(deck, root / "null_hand", [Expect("hand", "null", ("vm", "inull", "ik"))],
               "th22", COLD.corner.name)[0].values


def hand_ratio(stack, keeper_current, low, stack_sources):
    """Bisected low end over the keeper width whose current equals the opposing
    stack's. The currents are raw branch currents of the sources that hold n and nk:
    a block that pulls n up drives current into its source (positive) and one that
    pulls it down draws current out (negative), and the keeper always fights the
    stack with the opposite sign. At the bisected width the two currents are close,
    so a swapped pair only inverts the ratio and stays within the factor; the signs
    are checked for that reason."""
    sign = 1 if stack_sources else -1
    assert sign * stack > 0 > sign * keeper_current, \
        f"the stack and the keeper must drive n and nk in opposite senses: {stack}, " \
        f"{keeper_current}"
    width = abs(stack) / (abs(keeper_current) / low)
    return low / width


def null_hand_ratio(hand, low):
    """The go-to-null stack pulls n up and the keeper NMOS pulls nk down."""
    return hand_ratio(hand["inull"], hand["ik"], low, stack_sources=True)


def test_flip_limit_of_the_keeper_pmos_within_a_factor_of_the_hand_width(drawn, hand_check):
    """The keeper PMOS width whose current equals the set stack's, both with n at the
    output inverter's switching voltage and the keeper read at its bisected width,
    at ss_125C_1v60, the PMOS's binding corner (reports/keeper.md)."""
    pmos = drawn.devices[0]
    assert pmos.keeper.device == "XKP"
    hand, _ = hand_check
    assert 0.3 * VDD < hand["vm"] < 0.7 * VDD
    ratio = hand_ratio(hand["iset"], hand["ik"], pmos.limit.low, stack_sources=False)
    print(f"\nth22 XKP at {SS.corner.name}: vm {hand['vm']:.4f} V, set stack "
          f"{-hand['iset'] * 1e6:.2f} uA, keeper {hand['ik'] * 1e6:.2f} uA at "
          f"{pmos.limit.low:g} um, hand width {pmos.limit.low / ratio:.4f} um, "
          f"ratio {ratio:.3f}")
    assert 1 / FACTOR <= ratio <= FACTOR, (pmos.limit, ratio)


def test_flip_limit_of_the_keeper_nmos_within_a_factor_of_the_hand_width(drawn_cold,
                                                                         null_hand_check):
    """The keeper NMOS width whose current equals the go-to-null stack's, at
    ss_n40C_1v60, the NMOS's binding corner (reports/keeper.md). Every input is low,
    the keeper's gate is at VDD, n is at the output inverter's switching voltage and
    the keeper is read at its bisected width. A missing or garbled record fails the
    run, and swapped currents fail null_hand_ratio on their signs."""
    nmos = drawn_cold.devices[1]
    assert nmos.keeper.device == "XKN"
    assert nmos.limit.low is not None
    hand = null_hand_check
    vdd = COLD.corner.vdd
    assert 0.3 * vdd < hand["vm"] < 0.7 * vdd

    ratio = null_hand_ratio(hand, nmos.limit.low)
    print(f"\nth22 XKN at {COLD.corner.name}: vm {hand['vm']:.4f} V, go-to-null stack "
          f"{hand['inull'] * 1e6:.2f} uA, keeper {-hand['ik'] * 1e6:.2f} uA at "
          f"{nmos.limit.low:g} um, hand width {nmos.limit.low / ratio:.4f} um, "
          f"ratio {ratio:.3f}")
    assert 1 / FACTOR <= ratio <= FACTOR, (nmos.limit, ratio)


def test_swapped_currents_fail_the_keeper_nmos_hand_check(drawn_cold, null_hand_check):
    hand = null_hand_check
    swapped = dict(hand, inull=hand["ik"], ik=hand["inull"])
    with pytest.raises(AssertionError, match="opposite senses"):
        null_hand_ratio(swapped, drawn_cold.devices[1].limit.low)


def test_swapped_currents_fail_the_keeper_pmos_hand_check(drawn, hand_check):
    hand, _ = hand_check
    with pytest.raises(AssertionError, match="opposite senses"):
        hand_ratio(hand["ik"], hand["iset"], drawn.devices[0].limit.low, stack_sources=False)


# ----------------------------------------------------------------------------
# Hold point against a second operating point
# ----------------------------------------------------------------------------
def test_held_state_of_the_probe_matches_a_second_operating_point(drawn, hand_check):
    """Z of the drawn th22 in held state HELD at the committed widths, from the probe
    session and from an op of the cell alone in the ss hand deck, with n set at VDD."""
    probed = [z for label, level, z in drawn.committed if (label, level) == (HELD, 0)]
    assert len(probed) == 1, drawn.committed
    _, held = hand_check
    print(f"\nth22 {HELD} Z=0 at {SS.corner.name}: probe z {probed[0]:.6g} V, "
          f"second op z {held['z']:.6g} V, n {held['node_n']:.6g} V")
    assert abs(held["z"] - probed[0]) <= HOLD_MATCH, (held, probed[0])
    assert truth.on_rail(held["node_n"], 1, VDD), held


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


# The keeper PMOS is bound at ss_125C_1v60 and the keeper NMOS at ss_n40C_1v60
# (reports/keeper.md), so each is tried at its own binding corner.
@ahead("drawn")
def pmos_twice(root, drawn):
    return sweep_fails(root, "keeper_wp", 2 * drawn.devices[0].limit.low, SS)


@ahead("drawn")
def pmos_under(root, drawn):
    return sweep_fails(root, "keeper_wp", drawn.devices[0].limit.low - keeper.RESOLUTION_UM, SS)


@ahead("drawn_cold")
def nmos_twice(root, drawn_cold):
    return sweep_fails(root, "keeper_wn", 2 * drawn_cold.devices[1].limit.low, COLD)


@ahead("drawn_cold")
def nmos_under(root, drawn_cold):
    return sweep_fails(root, "keeper_wn",
                       drawn_cold.devices[1].limit.low - keeper.RESOLUTION_UM, COLD)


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
