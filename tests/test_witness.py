# ----------------------------------------------------------------------------
# test_witness.py: corner witness against a second simulation
# ----------------------------------------------------------------------------
import pytest

from conftest import ahead, kit_header
from tethra import config, decks, kit
from tethra.jobs import Job, run_jobs
from tethra.ngspice import Expect

SWEEP = """* Tethra witness cross-check: drain currents by a DC sweep
.lib "{models}" tt
.temp 25
VDN dn 0 0
XN dn dn 0 0 sky130_fd_pr__nfet_01v8     w=1.00 l=0.15
VDP dp 0 0
XP 0 0 dp dp sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.control
dc VDN 0 1.8 0.1
let id = -i(vdn)[length(i(vdn)) - 1]
let vds = v(dn)[length(v(dn)) - 1]
echo "@@ sweep id=nmos current=$&id vds=$&vds"
dc VDP 0 1.8 0.1
let id = -i(vdp)[length(i(vdp)) - 1]
let vds = v(dp)[length(v(dp)) - 1]
echo "@@ sweep id=pmos current=$&id vds=$&vds"
.endc
.end
"""


@ahead()
def witness_and_sweep(root):
    session = decks.render("inv", config.load("signoff-typical"), kit_header(), points=[],
                           with_sweep=False)
    sweep = SWEEP.format(models=kit.record().model_path())
    return run_jobs(
        [Job("inv", "tt_025C_1v80", session.deck, session.expects, "session"),
         Job("witness", "tt_025C_1v80", sweep,
             [Expect("sweep", "nmos", ("current", "vds"), {"vds": 1.8}),
              Expect("sweep", "pmos", ("current", "vds"), {"vds": 1.8})], "sweep")],
        workers=2, cache_root=root / "cache", runs_root=root / "runs")


def test_witness_currents_agree_with_a_dc_sweep(witness_and_sweep):
    results = witness_and_sweep

    witness = next(r for r in results["session"] if r.kind == "witness").values
    nmos, pmos = (r.values["current"] for r in results["sweep"])
    assert witness["id_n"] == pytest.approx(nmos, rel=0.01)
    assert witness["id_p"] == pytest.approx(pmos, rel=0.01)

    # an NMOS of equal width carries about three times the hvt PMOS current
    assert 2.0 < witness["id_n"] / witness["id_p"] < 5.0
    assert 200e-6 < witness["id_n"] < 1000e-6
