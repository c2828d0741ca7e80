"""clock_reducer: the switched-capacitor clock-amplitude reducer (CKAR), wrapped in a p+ guard ring.

Circuit: cells/clock_reducer/clock_reducer.sch (read through its CDL, so the layout
follows the schematic): the phase generator and switch-gate logic (kit standard cells),
the switches MS*/MT (kit PCells) and the two flying capacitors C1, C2 (cap_cmim).

Ports (subcircuit order): vdd vss vck ck ckar_en, all labelled on Metal4 spines
(coxpump.blocks._pnr); vss is also the guard ring's own label.

Floorplan: three rows under the two capacitors (std cells; NMOS switches; PMOS
switches), routed by coxpump.blocks._pnr; the capacitors' Metal5 sheets cover them. The
bottom plates (b1, b2) are reached by a Via4 from their spines under each sheet; the top
plates (t1, t2) by their spines running up past the sheets, where they climb to a
TopMetal1 strap that comes back down onto the top plate. A p+ ring (guard_ring.wrap,
net vss) closes round the whole block, capacitors included.

        +====================== p+ guard ring (vss) =========================+
        ||  [t1 TM1]                           [t2 TM1]                      ||
        ||  +---- C1 (t1/b1) ----+   +---- C2 (t2/b2) ----+                  ||
        ||  | PMOS switch row    |   |                    |                  ||
        ||  | NMOS switch row    |   |     (spines)       |                  ||
        ||  | std-cell row       |   |                    |                  ||
        ||  +--------------------+   +--------------------+                  ||
        +=====================================================================+
"""
from __future__ import annotations

import klayout.db as kdb

from coxpump.blocks import _pnr
from coxpump.primitives._draw import pstr, snap

DEFAULT = {"ring_margin_um": 1.0}
LVS_DEEP = True            # kit standard cells inside (see coxpump.verify.lvs)
CORE = "clock_reducer_core"


def check_params(params: dict) -> dict:
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    m = float(p["ring_margin_um"])
    if m < 0.5:
        raise ValueError(f"parameter 'ring_margin_um' = {m} is below the ring check's 0.5 um")
    return p


def _mim(blk: _pnr.Block, w_nm: int):
    from coxpump.primitives import mim_array
    p = {"rows": 1, "cols": 1, "unit_um": w_nm / 1000}
    src = mim_array.generate(**p)
    cell = blk.ly.create_cell("mim_array")
    cell.copy_tree(src.top_cells()[0])
    # its own labels would name nets inside the block: the block labels its ports itself
    for li in blk.ly.layer_indexes():
        if blk.ly.get_info(li).datatype == 25:
            for c in [cell] + [blk.ly.cell(i) for i in cell.called_cells()]:
                c.shapes(li).clear()
    return cell, mim_array.geometry(p)


def core(_drop_tv1: bool = False) -> kdb.Layout:
    """The reducer without its ring: top cell clock_reducer_core."""
    ports, elems = _pnr.elements("clock_reducer")
    blk = _pnr.Block(CORE)
    std_row, n_row, p_row = [], [], []
    caps = []
    for e in elems:
        if e[0] == "std":
            blk.std(e[1], e[2], e[3])
            std_row.append(e[1])
        elif e[0] == "mos":
            _, name, kind, d, g, s, b, w, l, ng = e
            blk.mos(name, kind, w, l, ng, d, g, s, b)
            (n_row if kind == "nmos" else p_row).append(name)
        elif e[0] == "cap":
            caps.append(e)
        else:
            raise ValueError(f"clock_reducer: unexpected element {e[1]}")
    if len(caps) != 2:
        raise ValueError("clock_reducer: the layout expects two flying capacitors")
    w_cap = caps[0][4]
    mim, g = _mim(blk, w_cap)
    sheet_w = g["pad_x0"] + g["tm1_w"] + g["m5_enc"]        # one sheet, from its left edge
    x_c2 = sheet_w + 1500 + g["m5_enc"]                      # C2's origin (MIM lower left)
    enc = g["m5_enc"]
    # spines: bottom plates under their own sheet, top plates under their own MIM
    (_, _, t1, b1, *_), (_, _, t2, b2, *_) = caps
    spine_x = {t1: 3000, b1: 4000, t2: x_c2 + 3000, b2: x_c2 + 4000}
    blk.place_and_route([std_row, n_row, p_row], ports=set(ports), spine_x=spine_x, x0=5000, y0=0)
    y_mim = enc                                 # the sheets start at y = 0, over the rows
    u = g["u"]
    if blk.height > u + 2 * enc:
        raise ValueError(f"clock_reducer: the rows ({blk.height} nm) do not fit under the {u} nm capacitors")
    blk.cv.cell.insert(kdb.CellInstArray(mim.cell_index(), kdb.Trans(enc, y_mim)))
    blk.cv.cell.insert(kdb.CellInstArray(mim.cell_index(), kdb.Trans(x_c2, y_mim)))
    sheet_top = y_mim + u + enc
    extend = {}
    cv = blk.cv
    for net, xo in ((b1, enc), (b2, x_c2)):
        y = blk.spines[net][1]
        cv.box("Via4", spine_x[net] - 95, y - 95, spine_x[net] + 95, y + 95)
        cv.box("Metal5", spine_x[net] - 145, y - 145, spine_x[net] + 145, y + 145)
    y_t = sheet_top + 1200
    for net in (t1, t2):
        x = spine_x[net]
        extend[net] = [y_t]
        cv.box("Via4", x - 95, y_t - 95, x + 95, y_t + 95)
        cv.box("Metal5", x - 400, y_t - 400, x + 400, y_t + 400)
        if not _drop_tv1:
            cv.box("TopVia1", x - 210, y_t - 210, x + 210, y_t + 210)
        cv.box("TopMetal1", x - 820, y_mim + u - 2000, x + 820, y_t + 820)
    blk.finish_spines(extend)
    for net in ports:
        blk.label(net)
    blk.flatten_devices()
    return blk.ly


RING_UM = 0.48


def ring_box(core_bbox: kdb.Box, margin_um: float) -> kdb.Box:
    """The ring's outer box around a core bounding box, as guard_ring.wrap draws it."""
    from coxpump.primitives import guard_ring
    from coxpump.tech import grids
    m, w = guard_ring._check_geometry("p", margin_um, RING_UM)
    g = grids.derivation()
    px, py = g["place_x"], g["place_y"]
    bb = core_bbox
    return kdb.Box(grids.snap(bb.left - m - w, px, up=False), grids.snap(bb.bottom - m - w, py, up=False),
                   grids.snap(bb.right + m + w, px, up=True), grids.snap(bb.top + m + w, py, up=True))


def draw_ring(cv, box: kdb.Box):
    """The p+ guard ring (net vss) with outer box `box`, drawn by guard_ring's own code."""
    from coxpump.primitives import guard_ring
    w = round(RING_UM * 1000)
    guard_ring._ring(cv, "p", box.left, box.bottom, box.right, box.top, w, "vss")


def generate(**params):
    from coxpump.primitives import guard_ring
    p = check_params(params)
    inner = core()
    ly = guard_ring.wrap(inner, "clock_reducer", "p", float(p["ring_margin_um"]), RING_UM, "vss")
    top = ly.cell("clock_reducer")
    for inst in list(top.each_inst()):
        if inst.cell.name == CORE:
            inst.flatten(1)
    c = ly.cell(CORE)
    if c is not None:
        c.prune_cell()
    return ly


def lvs_netlist():
    """The LVS netlist: the schematic's CDL plus the kit's standard-cell subcircuits."""
    return _pnr.lvs_netlist("clock_reducer")
