"""mim_array: rows x cols unit cap_cmim array, one common bottom plate, room for devices underneath.

Parameters (DEFAULT below)
  rows, cols    number of unit capacitors (>= 1 each)
  unit_um       side of one square unit (MIM), on the 5 nm grid; 2.5 .. 75 um (below 2.5 um
                the unit's TopMetal1 plate is narrower than TopMetal1's minimum width,
                above 75 um one MIM exceeds the kit's maximum area per device, MIM.g)

Pins (ports of cells/mim_array/mim_array.sch): top bot
  top   the top plates, all joined on TopMetal1 (label on TopMetal1)
  bot   the common bottom plate, Metal5 (label on Metal5), also brought up to a
        TopMetal1 pad by a TopVia1 to the right of the array, so both plates can be
        reached from above while Metal1..Metal4 stay free for what sits underneath

Floorplan (top view; units at a pitch of unit + 1.2 um, so the Metal5 plates of
neighbouring units (0.6 um beyond each MIM, rule MIM.c) meet and one Metal5 sheet is
the common bottom plate):

        +--------------------------------------------+
        | [MIM]==[MIM]==[MIM]      TopMetal1 straps  |   ==  TopMetal1 joins the top plates
        |   ||     ||     ||                         |
        | [MIM]==[MIM]==[MIM]            [TV1 bot]   |   Metal5 sheet = bot
        +--------------------------------------------+
          under the whole sheet: Activ .. Metal4 free for switches and drivers
          (`with_devices_under` places another cell there)

The schematic holds one cap_cmim with m = rows*cols; the kit LVS deck combines the
parallel units into it (same w, l; m summed).
"""
from __future__ import annotations

import klayout.db as kdb

from coxpump.primitives._draw import Canvas, pstr, snap, um_to_nm
from coxpump.tech.rules import nm

DEFAULT = {"rows": 2, "cols": 2, "unit_um": 7.0}
MIN_UNIT_NM = 2500
MAX_UNIT_NM = 75000
# Layers a cell placed underneath may use: everything below Metal5 (the bottom plate).
UNDER_ALLOWED_TOP_METAL = "Metal4"


def check_params(params: dict) -> dict:
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    for k in ("rows", "cols"):
        if not isinstance(p[k], int) or isinstance(p[k], bool) or not 1 <= p[k] <= 32:
            raise ValueError(f"parameter '{k}' must be an integer 1..32, not {p[k]!r}")
    u = um_to_nm("unit_um", float(p["unit_um"]))
    if not MIN_UNIT_NM <= u <= MAX_UNIT_NM:
        raise ValueError(f"parameter 'unit_um' = {p['unit_um']} is outside {MIN_UNIT_NM / 1000}..{MAX_UNIT_NM / 1000} um")
    return p


def schematic_params(**p) -> dict:
    p = check_params(p)
    u = pstr(um_to_nm("unit_um", float(p["unit_um"])))
    return {"C1": {"w": u, "l": u, "m": str(p["rows"] * p["cols"])}}


def geometry(p: dict) -> dict:
    """Key coordinates (nm) of the array: used by the generator and the planted fault."""
    u = um_to_nm("unit_um", float(p["unit_um"]))
    m5_enc = nm("Mim_c")
    pitch = u + 2 * m5_enc
    x_mim_right = (p["cols"] - 1) * pitch + u
    tm1_w = nm("TM1_a")
    # Bottom-plate TopVia1: its TopMetal1 pad keeps TM1.b (1.64) from the last column's
    # top plate (0.345 inside the MIM) and MIM.e (0.6) from the MIM itself.
    tm1_inset = _tm1_inset(u)
    gap = max(nm("TM1_b") - tm1_inset, nm("Mim_e")) + 200
    pad_x0 = x_mim_right + gap
    return {"u": u, "pitch": pitch, "m5_enc": m5_enc, "x_mim_right": x_mim_right,
            "y_mim_top": (p["rows"] - 1) * pitch + u, "tm1_w": tm1_w, "pad_x0": pad_x0,
            "tm1_inset": tm1_inset}


def _tm1_inset(u: int) -> int:
    """How far the PCell's TopMetal1 plate sits inside its MIM (read from the PCell;
    negative if the plate overhangs the MIM)."""
    from coxpump.tech import pcell
    from coxpump.tech.layers import gds_layer
    ly, c = pcell.load("cmim", {"w": pstr(u), "l": pstr(u)})
    tm1 = kdb.Region(c.begin_shapes_rec(ly.find_layer(*gds_layer("TopMetal1.drawing")))).bbox()
    return tm1.left


def generate(_bot_pad_x0: int | None = None, **params):
    """The array. `_bot_pad_x0` moves the bottom-plate via pad (planted fault only)."""
    p = check_params(params)
    g = geometry(p)
    u, pitch, enc = g["u"], g["pitch"], g["m5_enc"]
    cv = Canvas("mim_array")
    for r in range(p["rows"]):
        for c in range(p["cols"]):
            cv.device("cmim", {"w": pstr(u), "l": pstr(u)}, c * pitch, r * pitch)
    # TopMetal1 straps between neighbouring top plates, as wide as the plate: edges in
    # line with the plate's leave no notch (TM1.b).
    ins = g["tm1_inset"]
    sw = u - 2 * ins
    for r in range(p["rows"]):
        for c in range(p["cols"]):
            x, y = c * pitch, r * pitch
            if c + 1 < p["cols"]:
                cv.box("TopMetal1", x + u - ins - 10, y + ins, x + pitch + ins + 10, y + ins + sw)
            if r + 1 < p["rows"]:
                cv.box("TopMetal1", x + ins, y + u - ins - 10, x + ins + sw, y + pitch + ins + 10)
    # One Metal5 sheet under everything, reaching the bottom-plate via.
    pad_x0 = g["pad_x0"] if _bot_pad_x0 is None else _bot_pad_x0
    tw = g["tm1_w"]
    pad_y0 = snap((g["y_mim_top"] - tw) // 2) if g["y_mim_top"] > tw else 0
    tv1 = nm("TV1_a")
    m5_x1 = max(g["x_mim_right"] + enc, pad_x0 + tw)
    cv.box("Metal5", -enc, -enc, m5_x1, g["y_mim_top"] + enc)
    cv.box("TopMetal1", pad_x0, pad_y0, pad_x0 + tw, pad_y0 + tw)
    vx, vy = pad_x0 + (tw - tv1) // 2, pad_y0 + (tw - tv1) // 2
    cv.box("TopVia1", snap(vx), snap(vy), snap(vx) + tv1, snap(vy) + tv1)
    cv.label("TopMetal1", "top", snap(u // 2), snap(u // 2))
    cv.label("Metal5", "bot", -enc + 100, -enc + 100)
    cv.boundary()
    return cv.layout


def with_devices_under(array_params: dict, cell: str, cell_params: dict | None = None,
                       dx_um: float = 0.0, dy_um: float = 0.0) -> kdb.Layout:
    """A layout whose top cell 'mim_array_under' holds the array and, underneath it,
    the layout of `cell` (another generator) placed at (dx_um, dy_um) from the array's
    origin. The placed cell must use nothing above Metal4 and must lie under the
    Metal5 sheet; otherwise ValueError."""
    from coxpump import layout as lay
    from coxpump.tech import layers

    arr = generate(**array_params)
    other = lay.build(cell, cell_params or {})
    banned = ["Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2", "MIM", "Vmim", "Via4"]
    otop = other.top_cells()[0]
    for name in banned:
        li = other.find_layer(*layers.gds_layer(name + ".drawing"))
        if li is not None and not kdb.Region(otop.begin_shapes_rec(li)).is_empty():
            raise ValueError(f"cell '{cell}' uses {name}: only layers up to {UNDER_ALLOWED_TOP_METAL} fit under the array")
    top = arr.create_cell("mim_array_under")
    atop = arr.cell("mim_array")
    sheet = kdb.Region(atop.begin_shapes_rec(arr.find_layer(*layers.gds_layer("Metal5.drawing")))).bbox()
    new = arr.create_cell(otop.name)
    new.copy_tree(otop)
    t = kdb.Trans(um_to_nm("dx_um", dx_um), um_to_nm("dy_um", dy_um))
    if not sheet.contains(new.bbox().transformed(t).p1) or not sheet.contains(new.bbox().transformed(t).p2):
        raise ValueError(f"cell '{cell}' ({new.bbox().transformed(t)}) does not fit under the array's Metal5 sheet ({sheet})")
    top.insert(kdb.CellInstArray(atop.cell_index(), kdb.Trans()))
    top.insert(kdb.CellInstArray(new.cell_index(), t))
    return arr
