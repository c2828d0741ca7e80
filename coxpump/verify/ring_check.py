"""Guard-ring check (a layout check, not DRC): a named cell must sit inside a guard ring.

    python -m coxpump.verify.ring_check GDS CELL [--top TOP] [--kind p|n] [--min-clearance-um X]

prints `RING CELL: ok (...)` or `RING CELL: FAIL: <reason>` and exits 1 on failure.

What counts as the guarded cell's devices: every Activ, GatPoly, MIM and PolyRes shape
drawn inside the instances of CELL (its whole subtree). The ring is looked for among the
shapes drawn outside those instances. When CELL is the top cell itself, the ring may be
part of it: then the ring candidate is an Activ polygon with a hole and the devices are
the rest of the cell's Activ/GatPoly/MIM/PolyRes shapes.

The check requires, all around the devices:
  * one Activ polygon whose hole holds every device shape (missing or broken otherwise:
    a cut ring has no hole, so it cannot hold anything);
  * one implant over the whole ring: pSD (p+ substrate ring) or no pSD inside NWell
    (n+ well ring); a mixed ring is refused;
  * one Metal1 polygon over the ring, itself closed around the devices (the strap);
  * Cont along the ring with no gap longer than max_cont_gap_um;
  * at least min_clearance_um between the ring's Activ and any device shape (a ring
    jammed against the devices does not collect the carriers it is there for).

Layer numbers come from coxpump.tech.layers (read from the kit's sg13g2.lyp).
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from coxpump import env

DEFAULT_MIN_CLEARANCE_UM = 0.5
DEFAULT_MAX_CONT_GAP_UM = 1.0
DEVICE_LAYERS = ("Activ", "GatPoly", "MIM", "PolyRes")


def layer(name: str) -> tuple:
    """(layer, datatype) of a layer by the kit's name, e.g. 'Activ' (drawing) or 'Metal1.pin'."""
    from coxpump.tech import layers
    key = name if "." in name else f"{name}.drawing"
    try:
        return layers.gds_layer(key)
    except ValueError as e:
        raise env.SetupError(str(e)) from None


class RingCheckError(ValueError):
    """Bad input: the message is one line naming what is wrong."""


@dataclass
class RingResult:
    cell: str
    ok: bool
    reasons: list = field(default_factory=list)
    kind: str = ""
    clearance_um: float = float("nan")

    def line(self) -> str:
        if self.ok:
            return f"RING {self.cell}: ok ({self.kind}+ ring, clearance {self.clearance_um:.3f} um)"
        return f"RING {self.cell}: FAIL: " + "; ".join(self.reasons)


def _collect(ly: kdb.Layout, top: kdb.Cell, target: int, lname: str):
    """Flattened shapes of one layer in `top`, split into (inside CELL, outside CELL)."""
    inside, outside = kdb.Region(), kdb.Region()
    li = ly.find_layer(*layer(lname))
    if li is None:
        return inside, outside
    is_top = top.cell_index() == target
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        shape = it.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            poly = shape.polygon.transformed(it.trans())
            in_target = is_top or any(e.cell_inst().cell_index == target for e in it.path())
            # A shape drawn in CELL itself (not via an instance) is reached with it.cell() == CELL.
            in_target = in_target or it.cell().cell_index() == target
            (inside if in_target else outside).insert(poly)
        it.next()
    return inside.merged(), outside.merged()


def check(gds, cell: str, top: str = "", kind: str = "",
          min_clearance_um: float = DEFAULT_MIN_CLEARANCE_UM,
          max_cont_gap_um: float = DEFAULT_MAX_CONT_GAP_UM) -> RingResult:
    """Check the guard ring around `cell` in `gds`; returns a RingResult (ok or reasons)."""
    gds = Path(gds)
    if not gds.is_file():
        raise RingCheckError(f"GDS file not found: {gds}")
    if kind not in ("", "p", "n"):
        raise RingCheckError(f"kind must be 'p' or 'n', not {kind!r}")
    if min_clearance_um < 0 or max_cont_gap_um <= 0:
        raise RingCheckError("min_clearance_um must be >= 0 and max_cont_gap_um > 0")
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise RingCheckError(f"cell {cell!r} is not in {gds.name}")
    target = ly.cell(cell).cell_index()
    if top:
        if not ly.has_cell(top):
            raise RingCheckError(f"top cell {top!r} is not in {gds.name}")
        top_cell = ly.cell(top)
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise RingCheckError(f"{gds.name} has {len(tops)} top cells: name one with --top")
        top_cell = tops[0]
    if top_cell.cell_index() != target and target not in set(top_cell.each_child_cell()) \
            and target not in _descendants(ly, top_cell):
        raise RingCheckError(f"cell {cell!r} is not placed under top cell {top_cell.name!r}")
    is_top = top_cell.cell_index() == target
    dbu = ly.dbu
    um = lambda v: int(round(v / dbu))  # noqa: E731

    reg = {n: _collect(ly, top_cell, target, n)
           for n in ("Activ", "GatPoly", "MIM", "PolyRes", "pSD", "NWell", "Cont", "Metal1")}
    res = RingResult(cell=cell, ok=False)

    # Ring candidates: Activ polygons with holes (drawn outside CELL, or anywhere if CELL is top).
    activ_ring_src = reg["Activ"][0] if is_top else reg["Activ"][1]
    rings = [p for p in activ_ring_src.each() if p.holes() > 0]
    ring_region = kdb.Region()
    for p in rings:
        ring_region.insert(p)

    devices = kdb.Region()
    for n in DEVICE_LAYERS:
        devices += reg[n][0]
    if is_top:
        devices = devices - ring_region
    devices.merge()
    if devices.is_empty():
        raise RingCheckError(f"cell {cell!r} has no devices (Activ/GatPoly/MIM/PolyRes): "
                             "a guard ring around nothing")

    enclosing = None
    for p in rings:
        for h in range(p.holes()):
            hole = kdb.Region(kdb.Polygon(list(p.each_point_hole(h))))
            if (devices - hole).is_empty():
                enclosing = p
                break
        if enclosing is not None:
            break
    if enclosing is None:
        window = kdb.Region(devices.bbox().enlarged(um(5.0), um(5.0)))
        near = (activ_ring_src & window) - kdb.Region(devices.bbox())
        res.reasons.append("guard ring broken (no closed Activ ring holds every device)"
                           if not near.is_empty() else "guard ring missing (no Activ ring around the devices)")
        return res
    ring = kdb.Region(enclosing)

    # Implant: all p+ (pSD) or all n+ (no pSD, inside NWell).
    psd = reg["pSD"][0] + reg["pSD"][1]
    nwell = reg["NWell"][0] + reg["NWell"][1]
    if (ring - psd).is_empty():
        res.kind = "p"
    elif (ring & psd).is_empty() and (ring - nwell).is_empty():
        res.kind = "n"
    else:
        res.reasons.append("ring implant mixed (neither all pSD nor all n+ in NWell)")
    if kind and res.kind and res.kind != kind:
        res.reasons.append(f"ring is {res.kind}+, {kind}+ required")

    # Metal1 strap, closed around the devices and lying on the ring.
    m1 = (reg["Metal1"][0] if is_top else reg["Metal1"][1])
    strap_ok = False
    for p in m1.each():
        if p.holes() == 0 or (kdb.Region(p) & ring).is_empty():
            continue
        for h in range(p.holes()):
            if (devices - kdb.Region(kdb.Polygon(list(p.each_point_hole(h))))).is_empty():
                strap_ok = True
    if not strap_ok:
        res.reasons.append("Metal1 strap over the ring missing or broken")

    # Contacts along the ring: every point of the ring within max_cont_gap/2 of a Cont.
    cont = (reg["Cont"][0] if is_top else reg["Cont"][1]) & ring
    if cont.is_empty():
        res.reasons.append("no Cont on the ring")
    else:
        uncovered = ring - cont.sized(um(max_cont_gap_um / 2))
        if not uncovered.is_empty():
            res.reasons.append(f"Cont gap along the ring longer than {max_cont_gap_um} um")

    # Clearance between ring Activ and devices.
    hits = ring.separation_check(devices, um(min_clearance_um))
    # separation_check misses overlaps; an overlap is the closest possible.
    if not hits.is_empty() or not (ring & devices).is_empty():
        res.reasons.append(f"ring too close to the devices (< {min_clearance_um} um)")
    # Report the actual clearance (inner edge of the ring to the device bbox, the
    # distance that matters on all four sides).
    inner = kdb.Region(ring.bbox()) - ring
    bb_ring_hole = inner.bbox()
    bd = devices.bbox()
    res.clearance_um = dbu * min(bd.left - bb_ring_hole.left, bb_ring_hole.right - bd.right,
                                 bd.bottom - bb_ring_hole.bottom, bb_ring_hole.top - bd.top)
    res.ok = not res.reasons
    return res


def _descendants(ly: kdb.Layout, cell: kdb.Cell) -> set:
    out, todo = set(), [cell.cell_index()]
    while todo:
        for c in ly.cell(todo.pop()).each_child_cell():
            if c not in out:
                out.add(c)
                todo.append(c)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m coxpump.verify.ring_check",
                                 description="require a closed guard ring around a named cell")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--top", default="")
    ap.add_argument("--kind", default="", choices=["", "p", "n"])
    ap.add_argument("--min-clearance-um", type=float, default=DEFAULT_MIN_CLEARANCE_UM)
    ap.add_argument("--max-cont-gap-um", type=float, default=DEFAULT_MAX_CONT_GAP_UM)
    a = ap.parse_args(argv)
    try:
        r = check(a.gds, a.cell, top=a.top, kind=a.kind, min_clearance_um=a.min_clearance_um,
                  max_cont_gap_um=a.max_cont_gap_um)
    except (RingCheckError, env.SetupError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(r.line())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
