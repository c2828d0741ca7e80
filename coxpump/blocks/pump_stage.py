"""pump_stage: one dual-branch cross-coupled stage with its two pumping capacitors on top.

Circuit (cells/pump_stage/pump_stage.sch): MN1/MN2/MP1/MP2 cross-coupled (the
cross_coupled_pair primitive: NMOS in the isolated p-well tied to vin, PMOS well on vout),
C1 na-clka, C2 nb-clkb (cap_cmim, top plate on the pumped node, bottom plate on the clock),
R1 the isolated well's n-ring tie (kit ntap1, vout -> nwell_iso, the NWell ring).

Ports (subcircuit order): vin vout clka clkb
  vin   Metal2 (the pair's source line), also Metal4 pad `vin` in the gap (for the pump's wiring)
  vout  Metal1 (the PMOS well tap), also Metal4 pad in the gap
  clka  Metal5: the bottom plate sheet of the left capacitor (C1)
  clkb  Metal5: the bottom plate sheet of the right capacitor (C2)

Floorplan (top view): two mim_array cells (1 x 1 unit) side by side with a gap between
their Metal5 sheets; the cross_coupled_pair sits under the gap, its two Metal3 risers
(na on its left, nb on its right) under the sheets. Each riser goes down below the pair,
turns on Metal4 into the gap and climbs there (Via4, a Metal5 island, TopVia1) to a
TopMetal1 strap that runs over to its capacitor's top plate: the top plate can only be
reached from above where there is no bottom plate underneath.

    +--- C1 sheet (clka) ---+  gap  +--- C2 sheet (clkb) ---+
    |  [MIM top = na]    ===|=[na] [nb]=|===  [MIM top = nb] |
    |              +--------|----------|--------+            |
    |              |  cross_coupled_pair (under) |            |
    |              +----------------------------+            |
    +-----------------------+       +-----------------------+

The isolated well's n-ring (nring) is tied to vout on Metal4, its p+ tap (isow) to vin on
Metal2. The pair's substrate strip stays a plain substrate tie (no port of the stage:
the substrate is vss of the pump). The cell is flattened and its labels replaced by the
stage's own, so LVS compares one flat circuit with the schematic. The pair's "well" text
(TEXT layer) stays: the deck extracts the ring's n+ contact ring as an ntap1 (TIE on vout
through the via stacks, WELL on the NWell ring), which the schematic has as R1 (vout ->
nwell_iso, w/l from cross_coupled_pair.well_tie): a ring left off vout, or on another
net, is an LVS mismatch (coxpump/faults/well.py).
"""
from __future__ import annotations

import klayout.db as kdb

from coxpump.primitives._draw import Canvas, pstr, snap, um_to_nm
from coxpump.tech import layers, taps
from coxpump.tech.rules import nm

# The schematic's sizes, fingers included (the kit LVS deck compares W and L only).
DEFAULT = {"cap_um": 40.8, "wn_um": 4.0, "ngn": 2, "wp_um": 8.0, "ngp": 4, "l_um": 0.13}

RISER_DROP = 1500          # risers go this far below the pair before they turn on Metal4
TM1_W = 1640               # TopMetal1 minimum width TM1.a


def check_params(params: dict) -> dict:
    from coxpump.primitives import cross_coupled_pair, mim_array
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    cross_coupled_pair.check_params(_ccp(p))
    mim_array.check_params(_mim(p))
    cap = um_to_nm("cap_um", float(p["cap_um"]))
    if cap < 20000:
        raise ValueError(f"parameter 'cap_um' = {p['cap_um']}: the pair must fit under one capacitor (>= 20 um)")
    return p


def _ccp(p):
    return {"wn_um": float(p["wn_um"]), "ngn": p["ngn"], "wp_um": float(p["wp_um"]), "ngp": p["ngp"],
            "ln_um": float(p["l_um"]), "lp_um": float(p["l_um"])}


def _mim(p):
    return {"rows": 1, "cols": 1, "unit_um": float(p["cap_um"])}


def schematic_params(**params) -> dict:
    p = check_params(params)
    n = {"w": pstr(um_to_nm("wn_um", float(p["wn_um"]))), "l": pstr(um_to_nm("l_um", float(p["l_um"]))),
         "ng": str(p["ngn"])}
    pp = {"w": pstr(um_to_nm("wp_um", float(p["wp_um"]))), "l": pstr(um_to_nm("l_um", float(p["l_um"]))),
          "ng": str(p["ngp"])}
    c = pstr(um_to_nm("cap_um", float(p["cap_um"])))
    # R1: the pair's n-ring tie (kit ntap1, vout -> nwell_iso), sized as in cross_coupled_pair
    from coxpump.primitives import cross_coupled_pair
    tw, tl = taps.ntap1_size(*cross_coupled_pair.well_tie(_ccp(p)))
    return {"MN1": n, "MN2": dict(n), "MP1": pp, "MP2": dict(pp),
            "C1": {"w": c, "l": c}, "C2": {"w": c, "l": c}, "R1": {"w": tw, "l": tl}}


def _texts(ly: kdb.Layout, cell: kdb.Cell) -> dict:
    """{label: (metal, x, y)} of a cell's own port labels."""
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 25:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                out[s.text.string] = (info.layer, s.text.trans.disp.x, s.text.trans.disp.y)
    return out


def _shape_at(ly: kdb.Layout, cell: kdb.Cell, lname: str, x: int, y: int) -> kdb.Box:
    li = ly.find_layer(*layers.gds_layer(lname + ".drawing"))
    reg = kdb.Region(cell.begin_shapes_rec(li)).merged()
    # the part of the shape in a thin column through the point (a riser, not its branches)
    col = reg & kdb.Region(kdb.Box(x - 5, -10**7, x + 5, 10**7))
    for poly in col.each():
        if poly.bbox().contains(kdb.Point(x, y)):
            b = poly.bbox()
            full = [q.bbox() for q in reg.each() if q.bbox().contains(kdb.Point(x, y))][0]
            line = reg & kdb.Region(kdb.Box(full.left, b.bottom, full.right, b.bottom + 10))
            lb = [q.bbox() for q in line.each() if q.bbox().left <= x <= q.bbox().right][0]
            return kdb.Box(lb.left, b.bottom, lb.right, b.top)
    raise ValueError(f"internal: no {lname} at ({x}, {y})")


def _stack(cv: Canvas, lower: str, upper: str, x: int, y: int):
    """Vias from `lower` (already drawn there, e.g. a tap's Metal1) up to `upper`; pads
    on the metals above big enough for the minimum area (Mn.d 0.144 um2)."""
    from coxpump.primitives._draw import STACK, VIA_ABOVE
    i0, i1 = STACK.index(lower), STACK.index(upper)
    a = nm("V1_a") // 2
    for m in STACK[i0:i1]:
        cv.box(VIA_ABOVE[m], x - a, y - a, x + a, y + a)
        cv.box(STACK[STACK.index(m) + 1], x - 200, y - 200, x + 200, y + 200)


def geometry(p: dict) -> dict:
    """Key coordinates (nm) of the stage, shared with the pump and its planted faults."""
    from coxpump import layout as lay
    from coxpump.primitives import mim_array
    g = mim_array.geometry(_mim(p))
    ccp_ly = lay.build("cross_coupled_pair", _ccp(p))
    cbb = ccp_ly.top_cells()[0].bbox()
    enc = g["m5_enc"]
    sheet_a_x1 = g["pad_x0"] + g["tm1_w"]              # C1's Metal5 sheet ends with its via pad
    # gap: two Metal5 islands with their TopMetal1 pads (TM1.b between them)
    xg_na = sheet_a_x1 + 400 + TM1_W // 2
    xg_nb = xg_na + TM1_W + nm("TM1_b") + 20
    sheet_b_x0 = xg_nb + TM1_W // 2 + 400
    xb = sheet_b_x0 + enc                                  # C2's origin (its MIM's lower left)
    y_low = 2000                                           # the Metal4 turns and the TM1 straps
    ccp_x = snap((xg_na + xg_nb) // 2 - (cbb.left + cbb.right) // 2)
    ccp_y = y_low + RISER_DROP - cbb.bottom
    return {"u": g["u"], "xb": xb, "xg_na": xg_na, "xg_nb": xg_nb, "y_low": y_low,
            "ccp": (ccp_x, ccp_y), "sheet_a_x1": sheet_a_x1, "sheet_b_x0": sheet_b_x0,
            "tm1_inset": g["tm1_inset"], "enc": enc, "width": xb + sheet_a_x1 + enc,
            "height": g["y_mim_top"] + 2 * enc}


def port_spots(params: dict) -> dict:
    """{port: (x, y)}: where each port can be reached on Metal4 (stage frame, nm).
    vin: on the pair's source line (its right end), vout: on the n-ring/well-tap link,
    clka/clkb: Via4 onto the bottom-plate sheets, clear of the pair and the gap."""
    from coxpump import layout as lay
    p = check_params(params)
    g = geometry(p)
    cx, cy = g["ccp"]
    ccp_ly = lay.build("cross_coupled_pair", _ccp(p))
    src = ccp_ly.top_cells()[0]
    pins = _texts(ccp_ly, src)
    _, xi, yi = pins["in"]
    li = ccp_ly.find_layer(*layers.gds_layer("Metal2.drawing"))
    line = [q.bbox() for q in kdb.Region(src.begin_shapes_rec(li)).merged().each()
            if q.bbox().contains(kdb.Point(xi, yi))][0]
    _, xo, yo = pins["out"]
    return {"vin": (line.right - 200 + cx, yi + cy), "vout": (xo + 200 + cx, yo + cy),
            "clka": (2000, 22000), "clkb": (g["xb"] + 20000, 22000)}


def nring_stack_spots(params: dict) -> tuple:
    """((x, y), (x, y)) in the stage frame (nm): the Metal1-Metal4 via stacks that tie the
    pair's n-ring (nring, its contact ring) to vout (the PMOS well tap), joined on Metal4.
    Shared with the planted fault that removes the first (coxpump/faults/well.py)."""
    from coxpump import layout as lay
    p = check_params(params)
    cx, cy = geometry(p)["ccp"]
    ccp_ly = lay.build("cross_coupled_pair", _ccp(p))
    pins = _texts(ccp_ly, ccp_ly.top_cells()[0])
    _, xn, yn = pins["nring"]
    _, xo, yo = pins["out"]
    # +600: clear of the c1 Metal2 line that crosses the ring below the label
    return (xn + cx, yn + 600 + cy), (xo + 200 + cx, yo + cy)


def generate(_mim_via_cut: bool = False, **params):
    """The stage. `_mim_via_cut` moves C1's bottom-plate TopVia1 pad to 0.3 um from its
    MIM (MIM.e asks 0.6; planted fault only)."""
    from coxpump import layout as lay
    p = check_params(params)
    g = geometry(p)
    cv = Canvas("pump_stage")
    ly = cv.layout

    from coxpump.primitives import mim_array
    mim_ly = lay.build("mim_array", _mim(p))
    if _mim_via_cut:
        mg = mim_array.geometry(_mim(p))
        mim_cut = mim_array.generate(_bot_pad_x0=mg["x_mim_right"] + 300, **_mim(p))
    mim = ly.create_cell("mim_array")
    mim.copy_tree(mim_ly.top_cells()[0])
    ccp_ly = lay.build("cross_coupled_pair", _ccp(p))
    ccp_src = ccp_ly.top_cells()[0]
    pins = _texts(ccp_ly, ccp_src)
    ccp = ly.create_cell("cross_coupled_pair")
    ccp.copy_tree(ccp_src)
    cx, cy = g["ccp"]
    if _mim_via_cut:
        mim_a = ly.create_cell("mim_array_cut")
        mim_a.copy_tree(mim_cut.top_cells()[0])
    else:
        mim_a = mim
    cv.cell.insert(kdb.CellInstArray(mim_a.cell_index(), kdb.Trans(0, 0)))
    cv.cell.insert(kdb.CellInstArray(mim.cell_index(), kdb.Trans(g["xb"], 0)))
    cv.cell.insert(kdb.CellInstArray(ccp.cell_index(), kdb.Trans(cx, cy)))

    def at(name):
        _, x, y = pins[name]
        return x + cx, y + cy

    # na (c1, left riser) and nb (c2, right riser): down, across on Metal4, up in the gap
    y_low = g["y_low"]
    for net, xg in (("c1", g["xg_na"]), ("c2", g["xg_nb"])):
        x, y = at(net)
        riser = _shape_at(ccp_ly, ccp_src, "Metal3", *pins[net][1:]).moved(kdb.Vector(cx, cy))
        cv.box("Metal3", riser.left, y_low - 145, riser.right, riser.bottom + 10)
        xr = snap((riser.left + riser.right) // 2)
        cv.via("Metal3", xr, y_low)
        cv.box("Metal4", min(xr, xg) - 200, y_low - 200, max(xr, xg) + 200, y_low + 200)
        cv.via("Metal4", xg, y_low)
        cv.box("Metal5", xg - 400, y_low - 400, xg + 400, y_low + 400)
        cv.via("Metal5", xg, y_low)
        # TopMetal1: a pad on the island and a strap to the capacitor's top plate
        h = TM1_W // 2
        ins = g["tm1_inset"]
        if net == "c1":
            cv.box("TopMetal1", ins + 1000, y_low - h, xg + h, y_low + h)
        else:
            cv.box("TopMetal1", xg - h, y_low - h, g["xb"] + ins + 1000, y_low + h)

    # isow (p+ tap of the isolated well) -> vin: Via1 and a Metal2 stub up to the in line
    xi, yi = at("in")
    xt, yt = at("isow")
    _stack(cv, "Metal1", "Metal2", xi, yt)
    cv.box("Metal2", xi - 200, yt, xi + 200, yi)
    # nring (isolbox ring) -> vout (PMOS well tap) on Metal4
    (xn, yn), (xo, yo) = nring_stack_spots(p)
    _stack(cv, "Metal1", "Metal4", xn, yn)
    _stack(cv, "Metal1", "Metal4", xo, yo)
    cv.box("Metal4", xn - 145, yn - 145, xn + 145, yo + 145)
    cv.box("Metal4", xn - 145, yo - 145, xo + 145, yo + 145)

    # Metal4 access spots for the pump's wiring (see port_spots)
    spots = port_spots(p)
    xv, yv = spots["vin"]
    cv.via("Metal2", xv, yv, pad=200)
    cv.via("Metal3", xv, yv, pad=200)
    for net in ("clka", "clkb"):
        x, y = spots[net]
        cv.via("Metal4", x, y, pad=200)

    # flat, with the stage's own labels only
    cv.cell.flatten(-1, True)
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype == 25:
            cv.cell.shapes(li).clear()
    cv.label("Metal2", "vin", xi, yi)
    cv.label("Metal1", "vout", xo, yo)
    cv.label("Metal5", "clka", -g["enc"] + 100, snap(g["height"] // 2))
    cv.label("Metal5", "clkb", g["xb"] - g["enc"] + 100, snap(g["height"] // 2))
    return ly
