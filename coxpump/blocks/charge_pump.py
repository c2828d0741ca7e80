"""charge_pump: the pump core laid out whole: 4 stages, bypass switch and level shifter,
clock drivers, the clock-amplitude reducer in its guard ring, the glue logic and the counter.

Circuit: cells/charge_pump/charge_pump.sch (read through its CDL, so the layout follows
the schematic); the counter is the Yosys netlist of coxpump.blocks.counter.

Ports (subcircuit order): vdd vss vout clk rst_n man stg_en ckar_en, labelled on Metal4.

Floorplan (nm, bottom-left at 0, 0):

    +--- stage 4 ---+ |s| +--------------------------------------------+
    +--- stage 3 ---+ |p| |  rows (coxpump.blocks._pnr): glue logic and |
    +--- stage 2 ---+ |i| |  counter cells; NMOS / PMOS drivers; Ma, Mb, |
    +--- stage 1 ---+ |n| |  Mc (bypass switch and its level shifter)   |
                      |e| +--------------------------------------------+
                      |s| +=== clock_reducer (its own p+ guard ring) ===+

Each stage (coxpump.blocks.pump_stage, kept as a cell) offers its ports on Metal4
(pump_stage.port_spots); from there a Metal4 riser reaches a free corridor inside the
stage (above its switch pair, under its capacitors) and a Metal3 run joins the net's
Metal4 spine in the spine column. The reducer (a cell, so the ring check finds it by
name) offers its ports on its own Metal4 spines, which are carried up into the corridor
between it and the rows. The rows' nets use the same spines.
"""
from __future__ import annotations

import klayout.db as kdb

from coxpump import env
from coxpump.blocks import _pnr
from coxpump.primitives._draw import snap

DEFAULT = {"row_um": 60.0}
LVS_DEEP = True
RING_CHECK = "clock_reducer"     # the reducer must sit in its guard ring (make verify)
STAGE_GAP = 1500
DEFAULT_RING_MARGIN_UM = 1.0
W = _pnr.W


def check_params(params: dict) -> dict:
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    if not 20.0 <= float(p["row_um"]) <= 500.0:
        raise ValueError(f"parameter 'row_um' = {p['row_um']} is outside 20..500 um")
    return p


def _labels(ly: kdb.Layout, cell: kdb.Cell, datatype: int = 25) -> dict:
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != datatype:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text.string, []).append((info.layer, s.text.trans.disp.x, s.text.trans.disp.y))
    return out


class Router:
    """Free-space wiring on Metal3 (horizontal) and Metal4 (vertical) between fixed points."""

    def __init__(self, blk: _pnr.Block):
        self.blk = blk
        self.cv = blk.cv
        self.m3 = kdb.Region()
        self.m4 = kdb.Region()

    def refresh(self):
        ly, top = self.blk.ly, self.blk.cv.cell
        self.m3 = kdb.Region(top.begin_shapes_rec(ly.find_layer(30, 0))).merged()
        self.m4 = kdb.Region(top.begin_shapes_rec(ly.find_layer(50, 0))).merged()

    def free(self, layer_region: kdb.Region, box: kdb.Box, own: kdb.Region | None = None) -> bool:
        probe = kdb.Region(box.enlarged(215, 215))
        hits = layer_region.interacting(probe)
        if own is not None:
            hits = hits - own
        return hits.is_empty()

    def run(self, x: int, y: int, x_spine: int, y_lo: int, y_hi: int, step: int = 100) -> int:
        """From a Metal4 spot (x, y): a Metal4 riser to the first free corridor y in
        [y_lo, y_hi], then a Metal3 run to x_spine. Returns the corridor y."""
        own4 = self.m4.interacting(kdb.Region(kdb.Box(x - 5, y - 5, x + 5, y + 5)))
        for yc in range(y_lo, y_hi, step):
            riser = kdb.Box(x - W // 2, min(y, yc) - 145, x + W // 2, max(y, yc) + 145)
            run = kdb.Box(min(x, x_spine) - 145, yc - W // 2, max(x, x_spine) + 145, yc + W // 2)
            if not self.free(self.m4, riser, own4):
                continue
            if not self.free(self.m3, run):
                continue
            self.cv.box("Metal4", *_b(riser))
            self.cv.box("Metal3", *_b(run))
            for vx in (x, x_spine):
                self.cv.box("Via3", vx - 95, yc - 95, vx + 95, yc + 95)
            self.m4 += kdb.Region(riser)
            self.m3 += kdb.Region(run)
            return yc
        raise ValueError(f"internal: no free corridor from ({x}, {y}) between y {y_lo} and {y_hi}")


def _b(box: kdb.Box) -> tuple:
    return box.left, box.bottom, box.right, box.top


def generate(_bypass_drain_open: bool = False, _no_ring: bool = False, _mim_via_cut: bool = False,
             **params):
    """The pump core. Planted faults only: `_bypass_drain_open` leaves Ma's drain
    unconnected, `_no_ring` leaves out the reducer's guard ring, `_mim_via_cut` puts a
    bottom-plate via 0.3 um from a pumping MIM in every stage (MIM.e asks 0.6)."""
    from coxpump import layout as lay
    from coxpump.blocks import clock_reducer, counter, pump_stage
    p = check_params(params)
    ports, elems = _pnr.elements("charge_pump")
    blk = _pnr.Block("charge_pump")
    ly = blk.ly

    logic, drv_n, drv_p, bypass, stages = [], [], [], [], []
    red = None
    for e in elems:
        if e[0] == "std":
            blk.std(e[1], e[2], e[3])
            logic.append(e[1])
        elif e[0] == "mos":
            _, name, kind, d, g, s, b, w, l, ng = e
            if _bypass_drain_open and name.upper() == "MMA":
                d = "ma_drain_open"
            blk.mos(name, kind, w, l, ng, d, g, s, b)
            if name.upper().startswith("MMD"):
                (drv_n if kind == "nmos" else drv_p).append(name)
            else:
                bypass.append(name)
        elif e[0] == "sub" and e[2] == "counter":
            nets = dict(zip(counter.PORTS, e[3]))
            for cname, cell, conns in counter.cells():
                blk.std(f"XCNT_{cname}", cell, {k: nets.get(v, f"cnt_{v}") for k, v in conns.items()})
                logic.append(f"XCNT_{cname}")
        elif e[0] == "sub" and e[2] == "pump_stage":
            stages.append(e)
        elif e[0] == "sub" and e[2] == "clock_reducer":
            red = e
        else:
            raise ValueError(f"charge_pump: unexpected element {e[1]} ({e[2]})")
    if len(stages) != 4 or red is None:
        raise ValueError("charge_pump: the layout expects 4 pump stages and one clock reducer")

    # ---- the fixed blocks: stages (column at x = 0), reducer ----
    sp = pump_stage.check_params({})
    st_ly = pump_stage.generate(_mim_via_cut=_mim_via_cut, **sp)
    st_cell = ly.create_cell("pump_stage")
    st_cell.copy_tree(st_ly.cell("pump_stage"))
    sg = pump_stage.geometry(sp)
    spots = pump_stage.port_spots(sp)
    pitch = sg["height"] + STAGE_GAP
    enc = sg["enc"]
    stage_w = sg["width"]
    for k in range(4):
        blk.cv.cell.insert(kdb.CellInstArray(st_cell.cell_index(), kdb.Trans(enc, enc + k * pitch)))

    # the reducer's core is the cell `clock_reducer` here; its guard ring is drawn around
    # the instance at this level, where the ring check looks for it
    red_ly = clock_reducer.core()
    red_src = red_ly.cell(clock_reducer.CORE)
    red_cell = ly.create_cell("clock_reducer")
    # std cells already in this layout are shared by name
    _merge_tree(ly, red_cell, red_ly, red_src)
    ring = clock_reducer.ring_box(red_cell.bbox(), DEFAULT_RING_MARGIN_UM)
    rbb = ring

    # ---- spine column and rows ----
    stage_nets = []
    for k, e in enumerate(stages):
        vin, vout, clka, clkb = e[3]
        stage_nets += [clka, clkb, vin, vout]
    col_nets = []
    for n in stage_nets:
        if n not in col_nets:
            col_nets.append(n)
    x_col = stage_w + 1500
    spine_x = {n: x_col + i * _pnr.SPINE_PITCH for i, n in enumerate(col_nets)}
    x_rows = x_col + len(col_nets) * _pnr.SPINE_PITCH + 1500
    red_x = x_rows - rbb.left
    red_y = -rbb.bottom
    red_top = rbb.height()
    blk.cv.cell.insert(kdb.CellInstArray(red_cell.cell_index(), kdb.Trans(red_x, red_y)))
    if not _no_ring:
        clock_reducer.draw_ring(blk.cv, ring.moved(kdb.Vector(red_x, red_y)))

    # cells supplied from vck (the drivers' clock gating) get rows of their own: a row's
    # abutted cells share one VDD rail and one n-well
    logic_vdd = [n for n in logic if blk.insts[n].conns.get("VDD") == "vdd"]
    logic_other = [n for n in logic if n not in logic_vdd]
    if logic_other:
        # two small cells leave their rail no via spot between their pin stubs: a fill cell
        # (no devices) at the row's start carries the rail's via
        net = blk.insts[logic_other[0]].conns["VDD"]
        blk.std(f"XFILL_{net}", "sg13g2_fill_4", {"VDD": net, "VSS": "vss"})
        logic_other.insert(0, f"XFILL_{net}")
    rows = (_rows(blk, logic_vdd, float(p["row_um"])) + _rows(blk, logic_other, float(p["row_um"]))
            + [drv_n, drv_p, bypass])
    red_nets = red[3]
    y_rows = red_top + 1000 + 700 * len(red_nets) + 1500
    blk.place_and_route(rows, ports=set(ports) | set(red_nets), spine_x=spine_x, x0=x_rows, y0=y_rows)

    # ---- wiring to the fixed blocks ----
    r = Router(blk)
    r.refresh()
    extend: dict = {}
    ext_only: dict = {}

    def hook(net, yc):
        if net in blk.spines:
            extend.setdefault(net, []).append(yc)
        else:
            ext_only.setdefault(net, []).append(yc)

    for k, e in enumerate(stages):
        vin, vout, clka, clkb = e[3]
        oy = enc + k * pitch
        for port, net in (("clka", clka), ("clkb", clkb), ("vin", vin), ("vout", vout)):
            x, y = spots[port]
            yc = r.run(x + enc, y + oy, spine_x[net], oy + 20500, oy + 40000)
            hook(net, yc)
    # reducer ports: its Metal4 spines carried up into the corridor under the rows
    rl = _labels(ly, red_cell)
    red_ports = ["vdd", "vss", "vck", "ck", "ckar_en"]
    for port, net in zip(red_ports, red_nets):
        cands = [(x, y) for (lay_, x, y) in rl.get(port, []) if lay_ == 50]
        if not cands:
            raise ValueError(f"charge_pump: clock_reducer has no Metal4 port {port}")
        x, y = cands[0]
        yc = r.run(x + red_x, y + red_y, blk.spine_x[net], red_top + 800, y_rows - 800)
        hook(net, yc)
    blk.finish_spines(extend)
    for net, ys in ext_only.items():
        x = spine_x[net]
        blk.cv.box("Metal4", x - W // 2, min(ys) - 145, x + W // 2, max(max(ys), min(ys) + 800) + 145)
        blk.spines[net] = [min(ys), max(ys)]
    for net in ports:
        blk.label(net)
    blk.flatten_devices()
    # prBoundary over the whole core: the area the core_area row reports, and the
    # chip area the density deck divides by on the finished tile
    bb = blk.cv.cell.bbox()
    blk.cv.box("prBoundary", snap(bb.left, 10) - 10, snap(bb.bottom, 10) - 10,
               snap(bb.right, 10) + 10 + 10, snap(bb.top, 10) + 10 + 10)
    return ly


def _merge_tree(ly: kdb.Layout, dst: kdb.Cell, src_ly: kdb.Layout, src: kdb.Cell):
    """Copy src (with its hierarchy) into dst. Kit standard cells already in `ly` are
    instanced from there; any other child whose name is taken gets a new name (suffix
    _<src>), so two blocks never share a cell that only has the same name."""
    mapping = {}
    for ci in src.called_cells():
        c = src_ly.cell(ci)
        have = ly.cell(c.name)
        if have is not None and c.name.startswith("sg13g2_"):
            mapping[ci] = (have, False)
            continue
        name = c.name if have is None else f"{c.name}_{src.name}"
        mapping[ci] = (ly.create_cell(name), True)
    for ci, (have, fresh) in mapping.items():
        if fresh:
            _copy_cell(src_ly.cell(ci), have, mapping)
    _copy_cell(src, dst, mapping)


def _copy_cell(src: kdb.Cell, dst: kdb.Cell, mapping: dict):
    src_ly, ly = src.layout(), dst.layout()
    for li in src_ly.layer_indexes():
        info = src_ly.get_info(li)
        dst.shapes(ly.layer(info)).insert(src.shapes(li))
    for inst in src.each_inst():
        arr = inst.cell_inst.dup()
        arr.cell_index = mapping[inst.cell_index][0].cell_index()
        dst.insert(arr)


def _rows(blk: _pnr.Block, names: list, row_um: float) -> list:
    rows, row, width = [], [], 0
    for n in names:
        w = blk.insts[n].extent.width()
        if row and width + w > row_um * 1000:
            rows.append(row)
            row, width = [], 0
        row.append(n)
        width += w
    if row:
        rows.append(row)
    return rows


def finished_tile(params: dict | None = None):
    """build/layout/charge_pump_tile.gds: the layout with its fill (coxpump.blocks._fill),
    the tile `make drc` checks on the full deck, density included."""
    from coxpump import layout as lay
    from coxpump.blocks import _fill
    from coxpump.tech import gds
    ly = lay.build("charge_pump", params or {})
    _fill.fill(ly, "charge_pump")
    return gds.write(ly, env.build_dir("layout") / "charge_pump_tile.gds")


def lvs_netlist():
    """The schematic's CDL, the counter's (Yosys) subcircuit and the kit's standard cells."""
    from coxpump.blocks import counter
    from coxpump.verify.netlist import netlist
    out = env.build_dir("netlist") / "charge_pump_lvs.cdl"
    out.write_text(netlist("charge_pump", cdl=True).read_text() + "\n" + counter.spice().read_text()
                   + "\n" + _pnr.std_cdl_text())
    return out
