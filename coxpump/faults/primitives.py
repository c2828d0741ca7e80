"""Planted faults on the primitive templates, each in a scratch copy under
build/faults/<name>/, each caught by the check that must catch it:

  mim_array_via_space_cut       the bottom-plate TopVia1 (and its TopMetal1 pad) moved
                                to 0.3 um from the MIM (MIM.e asks 0.6)       -> DRC (MIM.e)
  guard_ring_deleted            the ring around inverter_driver removed        -> ring check
  current_mirror_dummy_removed  the left dummy finger cut out of the row       -> LVS
  cross_coupled_pair_missized   both PMOS drawn at the minimum width 0.3 um (2 fingers;
                                schematic 4 um)                               -> LVS property error

The planting functions are also used by tests/test_primitives_*.py.
"""
from __future__ import annotations


import klayout.db as kdb

from coxpump import env
from coxpump.faults import Fault, cut, layer as _li, write as _write


# ---- mim_array: MIM-to-via spacing cut ----------------------------------------------

def plant_mim_via_space_cut(params: dict | None = None):
    from coxpump.primitives import mim_array
    p = mim_array.check_params(params or {})
    g = mim_array.geometry(p)
    return mim_array.generate(_bot_pad_x0=g["x_mim_right"] + 300, **p)


def mim_via_space_cut_caught(params: dict | None = None, name: str = "mim_array_via_space_cut") -> bool:
    from coxpump.verify.drc import drc
    gds = _write(name, "mim_array", plant_mim_via_space_cut(params))
    n = drc(gds, "mim_array", tag=f"fault_{name}")
    summary = (env.BUILD / "drc" / f"fault_{name}" / "summary.txt").read_text()
    return n > 0 and any(line.startswith("MIM.e:") for line in summary.splitlines())


# ---- guard_ring: ring deleted ---------------------------------------------------------

def plant_ring_deleted(ly):
    """Delete every shape drawn in the guard_ring cell itself (the ring); the wrapped
    cell's instance stays."""
    top = ly.cell("guard_ring")
    for li in ly.layer_indexes():
        top.shapes(li).clear()
    return ly


def ring_deleted_caught(name: str = "guard_ring_deleted") -> bool:
    from coxpump import layout
    from coxpump.verify import ring_check
    gds = _write(name, "guard_ring", plant_ring_deleted(layout.build("guard_ring")))
    wrapped = layout.find_generator("guard_ring").DEFAULT["wrap"]
    r = ring_check.check(gds, wrapped)
    return not r.ok and "missing" in r.line()


# ---- current_mirror: a dummy removed --------------------------------------------------

def plant_dummy_removed(ly):
    """Cut the leftmost finger (a dummy) out of the row: its Activ, gate, contacts and
    Metal1 go; the row then starts at the first source column."""
    top = ly.top_cell()
    top.flatten(-1, True)
    act = kdb.Region(top.shapes(_li(ly, "Activ")))
    poly = kdb.Region(top.shapes(_li(ly, "GatPoly")))
    row = max(act.each(), key=lambda p: p.area())       # the device row, not the tap
    rb = row.bbox()
    gates = sorted((p.bbox() for p in (poly & kdb.Region(rb)).each()), key=lambda b: b.left)
    g0, g1 = gates[0], gates[1]
    conts = [p.bbox() for p in kdb.Region(top.shapes(_li(ly, "Cont"))).each()
             if rb.contains(p.bbox().center()) and g0.right < p.bbox().left < g1.left]
    x_cut = min(c.left for c in conts) - 70
    cut(top, ly, kdb.Region(kdb.Box(rb.left - 150, rb.bottom - 300, x_cut, rb.top + 3000)),
        ("Activ", "GatPoly", "Cont", "Metal1"))
    return ly


def dummy_removed_caught(name: str = "current_mirror_dummy_removed") -> bool:
    from coxpump import layout
    from coxpump.verify.lvs import lvs
    from coxpump.verify.netlist import netlist
    gds = _write(name, "current_mirror", plant_dummy_removed(layout.build("current_mirror")))
    return not lvs(gds, netlist("current_mirror", cdl=True), "current_mirror", tag=f"fault_{name}")


# ---- cross_coupled_pair: a device mis-sized -------------------------------------------

def property_mismatches(tag: str, cell: str) -> list:
    """Device pairs that LVS matched by connection but whose sizes differ:
    [(layout device, schematic device, {param: (layout, schematic)})]."""
    db = kdb.LayoutVsSchematic()
    db.read(str(next((env.BUILD / "lvs" / tag).glob("*.lvsdb"))))
    xref = db.xref()
    out = []
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            bad = (kdb.NetlistCrossReference.Mismatch, kdb.NetlistCrossReference.MatchWithWarning)
            if dp.status() in bad and a is not None and b is not None:
                diff = {}
                for pd in a.device_class().parameter_definitions():
                    if pd.is_primary and abs(a.parameter(pd.name) - b.parameter(pd.name)) > 1e-9:
                        diff[pd.name] = (a.parameter(pd.name), b.parameter(pd.name))
                out.append((a.expanded_name(), b.expanded_name(), diff))
    return out


def plant_missized():
    from coxpump.primitives import cross_coupled_pair
    return cross_coupled_pair.generate(_wp_drawn_um=0.3)


def missized_caught(name: str = "cross_coupled_pair_missized") -> bool:
    """LVS must fail against the design schematic, and the failure must be the size
    alone: the same layout matches the schematic re-sized to what was drawn. (The pair
    is symmetric, so KLayout leaves mis-sized devices unpaired instead of listing them
    as a parameter mismatch; the second run shows that only W differs.) What was drawn:
    PMOS at 0.3 um in the layout planned for the design's sizes, so the n-ring tie (R1,
    compared by area and perimeter) is the one measured on the planted layout, not the one
    a 0.3 um design would have."""
    from coxpump.primitives import cross_coupled_pair
    from coxpump.tech import taps
    from coxpump.verify.lvs import lvs
    from coxpump.verify.netlist import netlist, netlist_with
    cell = "cross_coupled_pair"
    ly = plant_missized()
    gds = _write(name, cell, ly)
    if lvs(gds, netlist(cell, cdl=True), cell, tag=f"fault_{name}"):
        return False
    drawn = cross_coupled_pair.schematic_params(wp_um=0.3)
    drawn["R1"] = dict(zip(("w", "l"), taps.ntap1_size(*taps.ntap1_tie(ly))))
    cdl = netlist_with(cell, drawn, env.build_dir("faults", name, "drawn"), cdl=True)
    return lvs(gds, cdl, cell, tag=f"fault_{name}_drawn")


FAULTS = [
    Fault("mim_array_via_space_cut", "DRC (MIM.e)", mim_via_space_cut_caught),
    Fault("guard_ring_deleted", "ring check", ring_deleted_caught),
    Fault("current_mirror_dummy_removed", "LVS", dummy_removed_caught),
    Fault("cross_coupled_pair_missized", "LVS (property W)", missized_caught),
]
