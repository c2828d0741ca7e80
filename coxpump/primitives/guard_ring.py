"""guard_ring: a closed p+ substrate ring (or n+ well ring) around any template.

Parameters (DEFAULT below)
  wrap        the cell to wrap, by generator name (its default parameters); '' is refused
              (a guard ring around nothing)
  kind        'p': p+ Activ in the substrate (pSD), ties the substrate; 'n': n+ Activ in
              its own NWell ring
  margin_um   clearance from the wrapped cell's bounding box (wells included) to the
              ring's Activ; at least 0.5 um for 'p' (the ring check's minimum) and 2.2 um
              for 'n' (its NWell must keep NW.b1 = 1.8 um from the wrapped cell's wells)
  ring_um     width of the ring's Activ and Metal1 (>= 0.30 um: one contact with its
              Activ enclosure on both sides)
  ring_net    the ring's own pin name (label on the ring's Metal1). For a 'p' ring in
              the substrate this is the wrapped cell's substrate net (vss by default):
              the substrate joins the ring to the cell's p-well, so it is one net

Pins: the wrapped cell's pins (its labels, unchanged) and ring_net on the ring.

Floorplan: the ring's outer box is the wrapped bounding box grown by margin + ring,
snapped outwards to the placement grid (x 0.48, y 0.42 um: the Metal2/Metal1 pitches of
coxpump.tech.grids), so the ring's sides sit on routing tracks.

      +===================================+   Activ + Metal1 ring, one row of
      ||  margin                         ||   contacts down the middle of every
      ||     +-----------------------+   ||   side (pitch 0.34 um), pSD ring
      ||     |   wrapped template    |   ||   over the Activ ('p'), or an NWell
      ||     +-----------------------+   ||   ring around it ('n')
      +===================================+

`wrap(layout, ...)` does the same for any klayout layout (e.g. the clock reducer);
`cdl(params)` writes the LVS netlist for a wrapped cell other than the default one.
coxpump.verify.ring_check checks the result.
"""
from __future__ import annotations

import re

import klayout.db as kdb

from coxpump import env
from coxpump.primitives._draw import Canvas, snap, um_to_nm
from coxpump.tech import grids
from coxpump.tech.rules import nm

DEFAULT = {"wrap": "inverter_driver", "kind": "p", "margin_um": 1.0, "ring_um": 0.48,
           "ring_net": "vss"}
MIN_MARGIN_NM = {"p": 500, "n": 2200}
MIN_RING_NM = 300


def check_params(params: dict) -> dict:
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    if not p["wrap"]:
        raise ValueError("parameter 'wrap' is empty: a guard ring around nothing")
    if p["wrap"] == "guard_ring":
        raise ValueError("parameter 'wrap' = guard_ring: a ring cannot wrap itself by name")
    if p["kind"] not in ("p", "n"):
        raise ValueError(f"parameter 'kind' must be 'p' or 'n', not {p['kind']!r}")
    _check_geometry(p["kind"], float(p["margin_um"]), float(p["ring_um"]))
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_!]*", str(p["ring_net"])):
        raise ValueError(f"parameter 'ring_net' must be a net name, not {p['ring_net']!r}")
    return p


def _check_geometry(kind: str, margin_um: float, ring_um: float) -> tuple:
    m = um_to_nm("margin_um", margin_um)
    w = um_to_nm("ring_um", ring_um)
    if m < MIN_MARGIN_NM[kind]:
        raise ValueError(f"parameter 'margin_um' = {margin_um} is below {MIN_MARGIN_NM[kind] / 1000} um for a {kind}+ ring")
    if w < MIN_RING_NM:
        raise ValueError(f"parameter 'ring_um' = {ring_um} is below {MIN_RING_NM / 1000} um")
    if w % 10:
        raise ValueError(f"parameter 'ring_um' = {ring_um} must be a multiple of 0.01 um (the contacts sit in its middle)")
    return m, w


def wrap(inner: kdb.Layout, name: str, kind: str = "p", margin_um: float = 1.0, ring_um: float = 0.48,
         ring_net: str = "vss") -> kdb.Layout:
    """A new layout whose top cell `name` holds `inner`'s top cell and a ring around it."""
    if kind not in ("p", "n"):
        raise ValueError(f"parameter 'kind' must be 'p' or 'n', not {kind!r}")
    m, w = _check_geometry(kind, margin_um, ring_um)
    tops = inner.top_cells()
    if len(tops) != 1:
        raise ValueError(f"the layout to wrap has {len(tops)} top cells; one is needed")
    if tops[0].bbox().empty():
        raise ValueError(f"cell '{tops[0].name}' is empty: a guard ring around nothing")
    cv = Canvas(name)
    child = cv.layout.create_cell(tops[0].name)
    child.copy_tree(tops[0])
    cv.cell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    bb = child.bbox()
    g = grids.derivation()
    px, py = g["place_x"], g["place_y"]
    ox0 = grids.snap(bb.left - m - w, px, up=False)
    oy0 = grids.snap(bb.bottom - m - w, py, up=False)
    ox1 = grids.snap(bb.right + m + w, px, up=True)
    oy1 = grids.snap(bb.top + m + w, py, up=True)
    _ring(cv, kind, ox0, oy0, ox1, oy1, w, ring_net)
    cv.boundary()
    return cv.layout


def _ring(cv: Canvas, kind: str, x0: int, y0: int, x1: int, y1: int, w: int, net: str):
    outer = kdb.Region(kdb.Box(x0, y0, x1, y1))
    ring = outer - kdb.Region(kdb.Box(x0 + w, y0 + w, x1 - w, y1 - w))
    cv.region("Activ", ring)
    cv.region("Metal1", ring)
    if kind == "p":
        e = nm("pSD_c1")
        cv.region("pSD", ring.sized(e))
    else:
        e = nm("NW_e") + 70      # NWell enclosure of the n+ ring, with margin
        cv.region("NWell", ring.sized(e))
    # Contacts: full rows along bottom and top, columns between them on the sides.
    h = w // 2
    a, s = nm("Cnt_a"), nm("Cnt_b")
    cv.cont_row("Metal1", x0 + 70, x1 - 70, y0 + h)
    cv.cont_row("Metal1", x0 + 70, x1 - 70, y1 - h)
    cv.cont_col(y0 + h + a // 2 + s, y1 - h - a // 2 - s, x0 + h)
    cv.cont_col(y0 + h + a // 2 + s, y1 - h - a // 2 - s, x1 - h)
    cv.label("Metal1", net, x0 + h, snap((y0 + y1) // 2))


def generate(**params):
    from coxpump import layout as lay

    p = check_params(params)
    inner = lay.build(p["wrap"], {})
    return wrap(inner, "guard_ring", p["kind"], float(p["margin_um"]), float(p["ring_um"]), p["ring_net"])


def _ports(cdl_text: str, cell: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", cdl_text, re.M | re.I)
    if not m:
        raise env.SetupError(f"no .subckt {cell} in its CDL")
    return m.group(1).split()


def cdl(params: dict | None = None):
    """The LVS netlist (CDL) of guard_ring for these parameters.

    The default (inverter_driver) comes from cells/guard_ring/guard_ring.sch. For another
    wrapped cell, the ring adds no device (a tap is a plain connection for the kit deck),
    so the netlist is the wrapped cell's own CDL, from its schematic, called once by a
    guard_ring subcircuit with the same ports (plus ring_net if it is not one of them).
    """
    from coxpump.verify.netlist import netlist

    p = check_params(params or {})
    if p == check_params({}):
        return netlist("guard_ring", cdl=True)
    inner = netlist(p["wrap"], cdl=True)
    text = inner.read_text()
    ports = _ports(text, p["wrap"])
    if p["kind"] == "p" and p["ring_net"] not in ports:
        raise ValueError(f"parameter 'ring_net' = {p['ring_net']!r} is not a port of {p['wrap']} "
                         f"({' '.join(ports)}): a p+ ring joins the substrate net, give its name")
    top_ports = ports + ([p["ring_net"]] if p["ring_net"] not in ports else [])
    out = env.build_dir("netlist", f"guard_ring@{p['wrap']}_{p['kind']}") / "guard_ring.cdl"
    out.write_text(text + f"\n.subckt guard_ring {' '.join(top_ports)}\n"
                   f"x1 {' '.join(ports)} {p['wrap']}\n.ends\n")
    return out
