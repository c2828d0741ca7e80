"""Layout gates at their edge. Each case is planted one least step past its limit (one
5 nm grid step, or the last digit of the figure) and must be caught; its twin sits exactly
at the limit and must pass the same check. A gate that catches only faults far past its
rule (the statement of work's faults, coxpump/faults/*.py) would not show where it stands.

  m1_space_edge        inverter_driver: a Metal1 island M1.b - 5 nm from the 'in' bar
                       -> DRC (M1.b); twin at M1.b: DRC 0
  mim_space_edge       a MIM test cap (its top-plate contact on the far side) and a
                       bottom-plate TopVia1 pad Mim_e - 5 nm from it -> DRC (MIM.e);
                       twin at Mim_e: DRC 0
  mim_array_pad_edge   mim_array: its bottom-plate TopVia1 pad 5 nm closer to the MIM
                       than the binding space -> DRC (TM1.b); twin at that space: DRC 0.
                       The binding rule here is TM1.b, not MIM.e: the kit cmim's
                       TopMetal1 plate sits inside the MIM, so TM1.b keeps any other
                       TopMetal1 TM1_b - inset (1.29 um) from the MIM, past MIM.e (0.60)
  device_w_edge        cross_coupled_pair: one finger of MP1 drawn 5 nm wider (W 4.005
                       against 4 um) -> LVS (device W); twin as drawn: match
  finger_count         cross_coupled_pair drawn with ngn=1 at the same W (schematic ng=2)
                       -> LVS (fingers); twin ngn=2: match
  ring_gap_edge        guard_ring: a 5 nm cut through its ring (Activ, Metal1, Cont)
                       -> ring check; twin: the closed ring -> ok
  core_area_edge       charge_pump's prBoundary drawn at 0.0601 mm2 -> spec row core_area
                       (limit 0.06); twin at 0.0600 mm2: passes

Every offset comes from the rule values (coxpump.tech.rules, read from the kit deck's
JSON) or from the spec table, not typed here. Scratch copies under build/faults/<name>/.
"""
from __future__ import annotations

import klayout.db as kdb

from coxpump import env
from coxpump.faults import Fault, cut, drc_rules, layer as _li, write as _write

STEP = 5                  # nm: the kit's manufacturing grid, the least step of a drawn shape
AREA_STEP_MM2 = 0.0001    # the last digit of the statement of work's 0.06 mm2


def _drc_rules(name: str, cell: str, ly) -> dict:
    """{rule: count} of the kit deck on this layout (scratch copy `name`)."""
    from coxpump.verify.drc import drc
    drc(_write(name, cell, ly), cell, tag=f"fault_{name}")
    return drc_rules(f"fault_{name}")


# ---- DRC: Metal1 space -----------------------------------------------------------------

def m1_island(gap: int):
    """inverter_driver with a Metal1 island `gap` nm right of the 'in' bar."""
    from coxpump.faults import foundation as F
    return F.plant_space_cut(F._layout(), gap)


def m1_caught() -> bool:
    from coxpump.tech.rules import nm
    rules = _drc_rules("m1_space_edge", "inverter_driver", m1_island(nm("M1_b") - STEP))
    return rules.get("M1.b", 0) > 0


def m1_twin() -> bool:
    from coxpump.tech.rules import nm
    return not _drc_rules("m1_space_edge_twin", "inverter_driver", m1_island(nm("M1_b")))


# ---- DRC: MIM to the bottom-plate via pad ----------------------------------------------

def mim_test_cap(gap: int):
    """A 7 um MIM on its Metal5 plate with a top-plate contact (Vmim under a TopMetal1
    pad) near its left edge, and a bottom-plate TopVia1 pad on TopMetal1 `gap` nm right
    of the MIM: the one TopMetal1 shape that faces the MIM there is the pad."""
    from coxpump.tech.rules import nm
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("mim_edge")
    u, enc, tw, tv = 7000, nm("Mim_c"), nm("TM1_a"), nm("TV1_a")
    y0 = (u - tw) // 2
    top.shapes(_li(ly, "MIM")).insert(kdb.Box(0, 0, u, u))
    top.shapes(_li(ly, "TopMetal1")).insert(kdb.Box(enc, y0, enc + tw, y0 + tw))
    top.shapes(_li(ly, "Vmim")).insert(kdb.Box(enc + (tw - tv) // 2, y0 + (tw - tv) // 2,
                                               enc + (tw + tv) // 2, y0 + (tw + tv) // 2))
    x0 = u + gap
    top.shapes(_li(ly, "Metal5")).insert(kdb.Box(-enc, -enc, x0 + tw, u + enc))
    top.shapes(_li(ly, "TopMetal1")).insert(kdb.Box(x0, y0, x0 + tw, y0 + tw))
    top.shapes(_li(ly, "TopVia1")).insert(kdb.Box(x0 + (tw - tv) // 2, y0 + (tw - tv) // 2,
                                                  x0 + (tw + tv) // 2, y0 + (tw + tv) // 2))
    return ly


def mim_caught() -> bool:
    from coxpump.tech.rules import nm
    return _drc_rules("mim_space_edge", "mim_edge", mim_test_cap(nm("Mim_e") - STEP)).get("MIM.e", 0) > 0


def mim_twin() -> bool:
    from coxpump.tech.rules import nm
    return not _drc_rules("mim_space_edge_twin", "mim_edge", mim_test_cap(nm("Mim_e")))


def array_pad_space() -> int:
    """The binding space (nm) from mim_array's MIM to its bottom-plate pad: TM1.b from the
    top plate (which sits tm1_inset inside the MIM), or MIM.e if that were larger."""
    from coxpump.primitives import mim_array
    from coxpump.tech.rules import nm
    g = mim_array.geometry(mim_array.check_params({}))
    return max(nm("TM1_b") - g["tm1_inset"], nm("Mim_e"))


def mim_array_pad(space: int):
    from coxpump.primitives import mim_array
    g = mim_array.geometry(mim_array.check_params({}))
    return mim_array.generate(_bot_pad_x0=g["x_mim_right"] + space)


def array_caught() -> bool:
    rules = _drc_rules("mim_array_pad_edge", "mim_array", mim_array_pad(array_pad_space() - STEP))
    return rules.get("TM1.b", 0) > 0


def array_twin() -> bool:
    return not _drc_rules("mim_array_pad_edge_twin", "mim_array", mim_array_pad(array_pad_space()))


# ---- LVS: one device's W, and its finger count -----------------------------------------

def widen_one_finger(ly, step: int = STEP):
    """cross_coupled_pair with the first (leftmost) gate of MP1 (the left PMOS) `step` nm
    wider: an Activ sliver on the row's top edge over that gate and part of its two S/D
    regions (not reaching the next gate), so the gate's edges on source and drain grow by
    `step` each and only this finger's W does."""
    top = ly.top_cell()
    top.flatten(-1, True)
    act = kdb.Region(top.shapes(_li(ly, "Activ")))
    poly = kdb.Region(top.shapes(_li(ly, "GatPoly")))
    nwell = kdb.Region(top.shapes(_li(ly, "NWell")))
    rows = [p.bbox() for p in (act & nwell).each() if (poly & kdb.Region(p)).count() > 0]
    row = min(rows, key=lambda b: b.left)                 # MP1: the left PMOS row
    gate = min((g.bbox() for g in (poly & kdb.Region(row)).each()), key=lambda b: b.left)
    reach = 100                                            # into S/D, well short of the next gate
    top.shapes(_li(ly, "Activ")).insert(kdb.Box(gate.left - reach, row.top - 10, gate.right + reach, row.top + step))
    return ly


def _lvs_pair(name: str, ly) -> bool:
    """LVS of a cross_coupled_pair layout against the design schematic. Its n-ring tie (R1,
    compared by area and perimeter) is the one measured on this layout: a layout drawn
    with other fingers has another isolated well, and only the planted difference may
    show."""
    from coxpump.tech import taps
    from coxpump.verify.lvs import lvs
    from coxpump.verify.netlist import netlist_with
    cell = "cross_coupled_pair"
    tie = {"R1": dict(zip(("w", "l"), taps.ntap1_size(*taps.ntap1_tie(ly))))}
    cdl = netlist_with(cell, tie, env.build_dir("faults", name, "schematic"), cdl=True)
    return lvs(_write(name, cell, ly), cdl, cell, tag=f"fault_{name}")


def device_w_caught() -> bool:
    from coxpump import layout
    return not _lvs_pair("device_w_edge", widen_one_finger(layout.build("cross_coupled_pair")))


def device_w_twin() -> bool:
    from coxpump import layout
    return _lvs_pair("device_w_edge_twin", widen_one_finger(layout.build("cross_coupled_pair"), step=0))


def finger_count_caught() -> bool:
    from coxpump.primitives import cross_coupled_pair
    p = cross_coupled_pair.DEFAULT
    return not _lvs_pair("finger_count", cross_coupled_pair.generate(ngn=p["ngn"] // 2, wn_um=p["wn_um"]))


def finger_count_twin() -> bool:
    from coxpump.primitives import cross_coupled_pair
    return _lvs_pair("finger_count_twin", cross_coupled_pair.generate())


# ---- ring check: a gap of one grid step ------------------------------------------------

def cut_ring(ly, width: int = STEP):
    """guard_ring with a `width` nm cut through the bottom side of its ring, on every layer
    the ring is drawn in (Activ, Metal1, Cont, the implant)."""
    ring_cell = ly.cell("guard_ring")
    act = kdb.Region(ring_cell.shapes(_li(ly, "Activ")))
    ring = next(p for p in act.each() if p.holes() > 0)
    bb, hole = ring.bbox(), kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    x = (bb.left + bb.right) // 2 // STEP * STEP
    gap = kdb.Region(kdb.Box(x, bb.bottom - 1000, x + width, hole.bottom))
    if width:
        cut(ring_cell, ly, gap, ("Activ", "Metal1", "Cont", "pSD"))
    return ly


def _ring_ok(name: str, width: int) -> bool:
    from coxpump import layout
    from coxpump.verify import ring_check
    gds = _write(name, "guard_ring", cut_ring(layout.build("guard_ring"), width))
    return ring_check.check(gds, layout.find_generator("guard_ring").DEFAULT["wrap"]).ok


def ring_gap_caught() -> bool:
    return not _ring_ok("ring_gap_edge", STEP)


def ring_gap_twin() -> bool:
    return _ring_ok("ring_gap_edge_twin", 0)


# ---- area: the core's prBoundary at 0.0601 mm2 -----------------------------------------

def core_area_verdict(area_mm2: float) -> bool:
    """The spec verdict on charge_pump's layout with its prBoundary redrawn to `area_mm2`
    (a box from the cell's lower left, 250 um wide: wider and taller than the core)."""
    from coxpump import layout
    from coxpump.sim.benches import core_area
    from coxpump.sizing import spec_table
    from coxpump.spec import run
    ly = layout.build("charge_pump")
    top = ly.cell("charge_pump")
    li = _li(ly, "prBoundary")
    bb = top.bbox()
    top.flatten(-1, True)
    top.shapes(li).clear()
    w_um = 250.0
    h_um = area_mm2 * 1e6 / w_um
    top.shapes(li).insert(kdb.DBox(bb.left * ly.dbu, bb.bottom * ly.dbu, bb.left * ly.dbu + w_um,
                                   bb.bottom * ly.dbu + h_um))
    row = core_area.run_on(ly)
    return run.judge(row, spec_table.load()["rows"]["core_area"])


def core_area_caught() -> bool:
    from coxpump.sizing import spec_table
    return not core_area_verdict(spec_table.load()["rows"]["core_area"]["limit_max"] + AREA_STEP_MM2)


def core_area_twin() -> bool:
    from coxpump.sizing import spec_table
    return core_area_verdict(spec_table.load()["rows"]["core_area"]["limit_max"])


FAULTS = [
    Fault("m1_space_edge", "DRC (M1.b)", m1_caught, twin=m1_twin),
    Fault("mim_space_edge", "DRC (MIM.e)", mim_caught, twin=mim_twin),
    Fault("mim_array_pad_edge", "DRC (TM1.b)", array_caught, twin=array_twin),
    Fault("device_w_edge", "LVS (device W)", device_w_caught, twin=device_w_twin),
    Fault("finger_count", "LVS (fingers)", finger_count_caught, twin=finger_count_twin),
    Fault("ring_gap_edge", "ring check", ring_gap_caught, twin=ring_gap_twin),
    Fault("core_area_edge", "spec core_area (tt/typ/typ 27C 1.2V: the drawn area)", core_area_caught,
          twin=core_area_twin, row="core_area", corner="tt/typ/typ 27C 1.2V"),
]
