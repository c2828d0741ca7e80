"""coxpump_top: the deliverable's top cell, clock_source driving charge_pump.

Circuit: cells/coxpump_top/coxpump_top.sch (written by its gen_schematic.py).
Ports (subcircuit order): vdd vss vout en sel rst_n man stg_en ckar_en, labelled on
Metal4 spines at the right edge.

Floorplan: charge_pump (its own generator, kept as a cell) at the origin, clock_source
(its own generator, a cell) to its right. Every port of both cells is a label on one of
its Metal4 spines; the spine is carried up (Metal4) into a corridor above both cells,
where a Metal3 run takes it to the top-level spine of its net in a column at the right.
The finished tile (`finished_tile`) adds the fill of coxpump.blocks._fill; `make drc`
checks it on the full deck, density included.
"""
from __future__ import annotations

import klayout.db as kdb

from coxpump import env
from coxpump.blocks import _pnr

DEFAULT: dict = {}
LVS_DEEP = True
RING_CHECK = "clock_reducer"     # the reducer must sit in its guard ring (make verify)
PORTS = ["vdd", "vss", "vout", "en", "sel", "rst_n", "man", "stg_en", "ckar_en"]
GAP = 4000


def check_params(params: dict) -> dict:
    if params:
        raise ValueError(f"unknown parameter '{sorted(params)[0]}' (coxpump_top has none)")
    return {}


def _need_clock_source():
    from coxpump import layout as lay
    if "clock_source" not in lay.generators():
        raise env.SetupError("coxpump_top needs the clock_source layout (coxpump/blocks/clock_source.py), "
                             "which is not there yet")


def generate(**params):
    from coxpump import layout as lay
    from coxpump.blocks.charge_pump import Router, _labels, _merge_tree
    check_params(params)
    _need_clock_source()
    ports, elems = _pnr.elements("coxpump_top")
    subs = {e[2]: e for e in elems if e[0] == "sub"}
    if set(subs) != {"clock_source", "charge_pump"} or len(elems) != 2:
        raise ValueError("coxpump_top: the layout expects one clock_source and one charge_pump")
    blk = _pnr.Block("coxpump_top")
    ly = blk.ly
    placed = {}
    x = 0
    for name in ("charge_pump", "clock_source"):
        src_ly = lay.build(name)
        src = src_ly.cell(name)
        cell = ly.create_cell(name)
        _merge_tree(ly, cell, src_ly, src)
        bb = cell.bbox()
        t = kdb.Trans(x - bb.left, -bb.bottom)
        blk.cv.cell.insert(kdb.CellInstArray(cell.cell_index(), t))
        placed[name] = (cell, t)
        x += bb.width() + GAP
    top_y = max(c.bbox().transformed(t).top for c, t in placed.values())
    x_col = x + 1000
    nets = []
    for e in elems:
        nets += [n for n in e[3] if n not in nets]
    spine_x = {n: x_col + i * _pnr.SPINE_PITCH for i, n in enumerate(nets)}
    r = Router(blk)
    r.refresh()
    ys: dict = {}
    for name, (cell, t) in placed.items():
        e = subs[name]
        sub_ports = _pnr.elements(name)[0]
        labels = _labels(ly, cell)
        for port, net in zip(sub_ports, e[3]):
            spots = [(lx, ly_) for (layer, lx, ly_) in labels.get(port, []) if layer == 50]
            if not spots:
                raise ValueError(f"coxpump_top: {name} has no Metal4 port label {port}")
            p = t * kdb.Point(*spots[0])
            yc = r.run(p.x, p.y, spine_x[net], top_y + 1500, top_y + 1500 + 700 * 40)
            ys.setdefault(net, []).append(yc)
    for net, yy in ys.items():
        xs = spine_x[net]
        lo, hi = min(yy), max(max(yy), min(yy) + 800)
        blk.cv.box("Metal4", xs - _pnr.W // 2, lo - 145, xs + _pnr.W // 2, hi + 145)
        if net in PORTS:
            blk.cv.label("Metal4", net, xs, lo)
    bb = blk.cv.cell.bbox()
    blk.cv.box("prBoundary", bb.left // 10 * 10 - 10, bb.bottom // 10 * 10 - 10,
               bb.right // 10 * 10 + 20, bb.top // 10 * 10 + 20)
    return ly


def finished_tile(params: dict | None = None):
    """build/layout/coxpump_top_tile.gds: the layout with its fill (checked with density)."""
    from coxpump import layout as lay
    from coxpump.blocks import _fill
    from coxpump.tech import gds
    ly = lay.build("coxpump_top", params or {})
    _fill.fill(ly, "coxpump_top")
    return gds.write(ly, env.build_dir("layout") / "coxpump_top_tile.gds")


def lvs_netlist():
    """The top's CDL (clock_source and charge_pump from their schematics), the counter's
    Yosys subcircuit and the kit's standard cells."""
    from coxpump.blocks import counter
    from coxpump.verify.netlist import netlist
    out = env.build_dir("netlist") / "coxpump_top_lvs.cdl"
    out.write_text(netlist("coxpump_top", cdl=True).read_text() + "\n" + counter.spice().read_text()
                   + "\n" + _pnr.std_cdl_text())
    return out
