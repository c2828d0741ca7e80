"""cross_coupled_pair: DRC (one batch run for the sweep) + LVS over smallest / default /
large, the mis-sized fault, the isolated well seen as its own net and its n-ring as a
tap, bad input."""
import pytest

from coxpump import env
from coxpump.faults import primitives as faults
from coxpump.primitives import cross_coupled_pair as ccp

from _primitives_common import cases, drc_lvs, sweep_drc

CELL = "cross_coupled_pair"
SWEEP = cases(CELL)


@pytest.fixture(scope="module")
def drc_counts():
    """Every case of the sweep checked by one DRC run; each case's test reads its own count."""
    return sweep_drc(CELL, SWEEP)


@pytest.mark.parametrize("tag", list(SWEEP))
def test_drc_and_lvs(tag, drc_counts):
    drc_lvs(CELL, tag, SWEEP[tag], drc_counts)
    if tag == "default":
        # The NMOS bulk is the isolated well (its own pin), not the substrate, and the
        # PMOS bulk is their source; the n-ring is the TIE of the ring's ntap1.
        # (read from the LVS database: the extracted layout netlist, terminals by name)
        import klayout.db as kdb
        db = kdb.LayoutVsSchematic()
        db.read(str(next((env.BUILD / "lvs" / f"test_{CELL}_{tag}").glob("*.lvsdb"))))
        devs = [d for c in db.netlist().each_circuit() for d in c.each_device()]
        term = lambda d, t: d.net_for_terminal(t).expanded_name()  # noqa: E731
        nmos = [d for d in devs if d.device_class().name == "sg13_lv_nmos"]
        pmos = [d for d in devs if d.device_class().name == "sg13_lv_pmos"]
        assert len(nmos) == 2 and all(term(d, "B") == "isow" for d in nmos)
        assert len(pmos) == 2 and all(term(d, "B") == "out" and term(d, "S") == "out" for d in pmos)
        tap = [d for d in devs if d.device_class().name == "ntap1"]
        assert len(tap) == 1 and term(tap[0], "TIE") == "nring" and term(tap[0], "WELL") != "nring"


def test_missized_pmos_caught_by_lvs():
    assert faults.missized_caught()


def test_isolbox_in_simulation_netlist_only():
    """D1 (isolbox) is simulated, not compared; the ring's tie R1 (ntap1) is in both, with
    the isolbox's NWell pin on the tie's well side (tests/test_well_lvs.py: what LVS sees)."""
    from coxpump.verify.netlist import netlist
    sp = netlist(CELL).read_text()
    cdl = netlist(CELL, cdl=True).read_text()
    assert "XD1 isow nwell_iso vss isolbox" in sp
    assert "isolbox" not in cdl.split(".subckt", 1)[1]
    assert "XR1 nring nwell_iso ntap1 " in sp and "RR1 nring nwell_iso ntap1 " in cdl


@pytest.mark.parametrize("bad, words", [
    ({"wn_um": 0.1, "ngn": 1}, "finger width w/ng outside"),
    ({"wp_um": 1.0, "ngp": 3}, "off the 5 nm grid"),
    ({"ln_um": 0.12}, "'ln_um' = 0.12 is outside"),
    ({"ngp": 0}, "'ngp' must be an integer"),
    ({"w_um": 1.0}, "unknown parameter 'w_um'"),
])
def test_bad_input(bad, words):
    with pytest.raises(ValueError) as e:
        ccp.check_params(bad)
    assert words in str(e.value) and "\n" not in str(e.value)
