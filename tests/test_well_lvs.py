"""The isolated well's n-ring seen by LVS (issue 14): the kit deck extracts the ring's n+
contact ring as an ntap1 (the text "well" on the ring's NWell, coxpump.tech.taps), the
schematics carry it as R1, the planted faults of coxpump/faults/well.py are mismatches,
the unfaulted layouts match, hierarchical LVS sees the tap inside every pump stage, and the
tap simulates in both views of pump_stage."""
from __future__ import annotations

import importlib.util
import re

import klayout.db as kdb
import pytest

from coxpump import env, layout
from coxpump.blocks import pump_stage
from coxpump.faults import well
from coxpump.primitives import cross_coupled_pair as ccp
from coxpump.tech import taps
from coxpump.verify.lvs import lvs, lvs_netlist

from _blocks_common import gds_of


def _taps(run: str) -> list:
    """[(circuit, TIE net, WELL net, A um2, P um)] of the ntap1 devices the deck extracted."""
    db = kdb.LayoutVsSchematic()
    db.read(str(next((env.BUILD / "lvs" / run).glob("*.lvsdb"))))
    out = []
    for c in db.netlist().each_circuit():
        for d in c.each_device():
            if d.device_class().name == "ntap1":
                out.append((c.name, d.net_for_terminal("TIE").expanded_name(),
                            d.net_for_terminal("WELL").expanded_name(), d.parameter("A"), d.parameter("P")))
    return out


@pytest.mark.parametrize("cell, tie", [("cross_coupled_pair", "nring"), ("pump_stage", "vout")])
def test_unfaulted_layout_matches_with_the_ring_tap(cell, tie):
    gds = gds_of(cell, "well")
    run = f"test_well_{cell}"
    assert lvs(gds, lvs_netlist(cell), cell, tag=run), f"LVS {cell}: mismatch (build/lvs/{run})"
    params = pump_stage._ccp(pump_stage.check_params({})) if cell == "pump_stage" else {}
    a_nm2, p_nm = ccp.well_tie(params)
    [(_, t, w, a, p)] = _taps(run)
    assert t == tie and w != tie                      # the NWell ring is a net of its own
    assert a == pytest.approx(a_nm2 * 1e-6, rel=1e-9) and p == pytest.approx(p_nm * 1e-3, rel=1e-9)


@pytest.mark.parametrize("name, cell, plant, tie", [
    ("pump_stage_nring_open", "pump_stage", well.plant_stack_removed, lambda t: t != "vout"),
    ("cross_coupled_pair_nring_to_vss", "cross_coupled_pair", well.plant_ring_to_vss,
     lambda t: set(re.split("[,|]", t)) == {"nring", "vss"}),
    ("cross_coupled_pair_nring_unlabelled", "cross_coupled_pair", well.plant_label_removed,
     lambda t: t.startswith("$")),
])
def test_fault_is_an_lvs_mismatch(name, cell, plant, tie):
    ok, run = well.lvs_of(name, cell, plant)
    assert not ok, f"{name}: LVS passed (build/lvs/fault_{name})"
    [(_, t, _, _, _)] = _taps(run.name)
    assert tie(t), f"{name}: the tap's TIE net is {t}"    # mismatched for the planted reason
    assert any(f.name == name for f in well.FAULTS)


def test_stack_fault_removes_exactly_the_ring_stack():
    ly = well.plant_stack_removed(layout.build("pump_stage"))
    ref = layout.build("pump_stage")
    from coxpump.tech import layers
    for v in well.VIAS:
        li = ly.layer(*layers.gds_layer(v + ".drawing"))
        n_ref = kdb.Region(ref.top_cell().begin_shapes_rec(li)).count()
        assert kdb.Region(ly.top_cell().begin_shapes_rec(li)).count() == n_ref - 1, v


@pytest.mark.parametrize("deep_cell", ["charge_pump", "coxpump_top"])
def test_hierarchical_lvs_sees_the_tap_in_every_stage(deep_cell):
    from coxpump.verify.lvs import _wants_deep
    assert _wants_deep(deep_cell)
    gds = gds_of(deep_cell, "well")
    run = f"test_well_{deep_cell}"
    assert lvs(gds, lvs_netlist(deep_cell), deep_cell, tag=run), f"LVS {deep_cell}: mismatch (build/lvs/{run})"
    found = _taps(run)
    # one ntap1 in the pump_stage circuit, which the pump places four times
    assert [(c, t) for c, t, *_ in found] == [("pump_stage", "vout")]
    text = (env.BUILD / "lvs" / run / f"{deep_cell}_extracted.cir").read_text()
    assert len(re.findall(r"^X\S+ .*\bpump_stage\s*$", text, re.M)) == 4


def test_schematic_sizes_follow_the_generators():
    def inst(cell, name):
        text = (env.CELLS / cell / f"{cell}.sch").read_text()
        m = re.search(r"^C \{sg13g2_pr/ntap1\.sym\}[^{]*\{(.*?)\}$", text, re.S | re.M)
        attrs = m.group(1)
        assert re.search(rf"(^|\s)name={name}(\s|$)", attrs)
        assert taps.NTAP1_LVS_FORMAT in attrs                     # the full-precision A and P
        return {k: re.search(rf"(^|\s){k}=(\S+)", attrs).group(2) for k in ("w", "l")}
    assert inst("cross_coupled_pair", "R1") == ccp.schematic_params()["R1"]
    assert inst("pump_stage", "R1") == pump_stage.schematic_params()["R1"]
    spec = importlib.util.spec_from_file_location("cp_gen", env.CELLS / "charge_pump" / "gen_schematics.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    assert gen.NTAP1_LVS_FORMAT == taps.NTAP1_LVS_FORMAT
    assert {"w": gen.STAGE_TIE_W, "l": gen.STAGE_TIE_L} == pump_stage.schematic_params()["R1"]


def test_placer_netlist_reader_names_the_tap():
    """coxpump.blocks._pnr.elements gives the tap as its own element (the placers refuse it
    rather than drop it silently); pump_stage is not placed from it, the pump is."""
    from coxpump.blocks import _pnr
    _, elems = _pnr.elements("pump_stage")
    [tap] = [e for e in elems if e[0] == "tap"]
    a_nm2, p_nm = ccp.well_tie(pump_stage._ccp(pump_stage.check_params({})))
    assert tap[1:5] == ("RR1", "ntap1", "vout", "nwell_iso")
    assert tap[5] == pytest.approx(a_nm2 * 1e-6) and tap[6] == pytest.approx(p_nm * 1e-3)
    assert not [e for e in _pnr.elements("charge_pump")[1] if e[0] == "tap"]


def test_cdl_carries_area_and_perimeter_in_full():
    from coxpump.verify.netlist import netlist
    line = [l for l in netlist("cross_coupled_pair", cdl=True).read_text().splitlines() if l.startswith("RR1")][0]
    f = line.split()
    assert f[1:4] == ["nring", "nwell_iso", "ntap1"]
    kv = dict(x.split("=") for x in f[4:])
    a_nm2, p_nm = ccp.well_tie({})
    assert float(kv["A"]) == pytest.approx(a_nm2 * 1e-18, rel=1e-9)
    assert float(kv["P"]) == pytest.approx(p_nm * 1e-9, rel=1e-9)
    sp = netlist("cross_coupled_pair").read_text()
    assert "XD1 isow nwell_iso vss isolbox" in sp and re.search(r"^XR1 nring nwell_iso ntap1 R=", sp, re.M)


def test_sized_pair_follows_the_ring():
    """Another size: a larger isolbox, a larger tie, and the sized netlist still matches."""
    big = {"wn_um": 8.0, "ngn": 8, "ln_um": 0.5, "wp_um": 16.0, "ngp": 8, "lp_um": 0.4}
    a0, p0 = ccp.well_tie({})
    a1, p1 = ccp.well_tie(big)
    assert a1 > a0 and p1 > p0
    from coxpump.verify.netlist import netlist
    gds = layout.write("cross_coupled_pair", big, env.build_dir("test", "cross_coupled_pair") / "well_big.gds")
    assert lvs(gds, netlist("cross_coupled_pair", cdl=True, params=big), "cross_coupled_pair",
               tag="test_well_cross_coupled_pair_big")
    [(_, t, _, a, p)] = _taps("test_well_cross_coupled_pair_big")
    assert t == "nring" and a == pytest.approx(a1 * 1e-6) and p == pytest.approx(p1 * 1e-3)


def test_ntap1_size():
    w, l = taps.ntap1_size(14500800, 50880)
    w, l = float(w), float(l)
    assert w * l == pytest.approx(14.5008e-12, rel=1e-9) and 2 * (w + l) == pytest.approx(50.88e-6, rel=1e-9)
    assert w > l > 0
    with pytest.raises(ValueError, match="no rectangle"):
        taps.ntap1_size(10**8, 1000)            # 100 um2 inside a 1 um perimeter
    assert taps.ntap1_resistance(14.5008e-12, 50.88e-6) == pytest.approx(14.99, rel=1e-3)   # as xschem's R


DECK = """* pump_stage with its n-ring tie: a short pumping transient
.include {net}
{libs}
Vin vin 0 1.2
Va clka 0 PULSE(0 1.2 0 2n 2n 498n 1u)
Vb clkb 0 PULSE(1.2 0 0 2n 2n 498n 1u)
IL vout 0 1u
CL vout 0 1p
X1 vin vout clka clkb pump_stage
.control
tran 10n 5u
let dwell_v = abs(v(x1.nwell_iso) - v(vout))
meas tran dwell max dwell_v from=1u to=5u
meas tran vout_avg avg v(vout) from=4u to=5u
echo RESULT vout_avg $&vout_avg
echo RESULT dwell $&dwell
.endc
.end
"""


@pytest.mark.parametrize("view", ["schematic", "pex"])
def test_the_tap_simulates(view):
    """The kit's ntap1 (cornerRES.lib -> resistors_mod.lib) loads in both views; the stage
    pumps and the NWell ring follows vout through the tie (no current flows in it)."""
    from coxpump.sim import corners, ngspice
    from coxpump.verify import netlist as nl, pex
    net = nl.netlist("pump_stage") if view == "schematic" else pex.pex_netlist("pump_stage")
    assert re.search(r"^X\S+ vout nwell_iso ntap1 R=", net.read_text(), re.M)
    r = ngspice.run(DECK.format(net=net.resolve(), libs=corners.TYPICAL.lib_lines()), f"test/well_tap_{view}")
    assert 1.6 < r["vout_avg"] < 2.4, r["vout_avg"]
    assert r["dwell"] < 1e-3, r["dwell"]
