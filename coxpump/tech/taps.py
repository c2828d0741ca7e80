"""The kit LVS deck's `ntap1` device as this project uses it: an n-tie made a device by
the text "well" on the TEXT layer (63/0).

What the deck does ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks):
  general_derivations.lvs  ntap1_mk  = NWell polygons touched by a TEXT "well" (any case)
  tap_derivations.lvs      ntap1_tie = n+ Activ (Activ not pSD) in ntap1_mk, less pSD,
                                       GatPoly, nSD, SalBlock, Recog.diode ... (taps_exclude)
                           ntap1_well = ntap1_mk covering the tie
  tap_extraction.lvs       a CustomTap device (element R, model ntap1), terminals TIE (the
                           n+ tie, joined to Cont/Metal1) and WELL (the NWell), parameters
                           A and P: area and perimeter of the tie (a ring counts its inner
                           edge too); parallel taps between the same nets are summed.
  custom_devices.lvs       CustomTap sets no tolerance of its own: A and P are compared
                           all but exactly (measured on cross_coupled_pair: 1e-6 relative
                           passes, 4.8e-6 fails).
The NWell of such a tap is no longer joined to its n+ (the plain `ntap` excludes ntap1_mk):
the tie and the well are two nets with the tap device between them.

The kit's xschem symbol (sg13g2_pr/ntap1.sym) is a w x l rectangle: LVS line
`R<name> TIE WELL ntap1 A=w*l P=2(w+l)`, SPICE `X<name> TIE WELL ntap1 R=...` with
R = 1 / (A / 9.8e-10 + P / 9.8e-4) (A in m^2, P in m; subcircuit ntap1 of the kit's
resistors_mod.lib, which cornerRES.lib loads in every res_* section). A tie of another
shape (a ring) is given the w and l of the rectangle with its area and perimeter
(`ntap1_size`), so both the LVS parameters and the simulated resistance follow the drawn tie.

xschem writes the symbol's A and P with `ev`, which rounds to 4 significant digits (14.5008
-> 1.450e-11): far outside the deck's tolerance. A schematic that uses ntap1 therefore gives
its instance the kit's LVS format with Tcl's `expr` (full double precision) in place of
`ev`: NTAP1_LVS_FORMAT below, the same A = w*l and P = 2(w+l) (the tokens need the spaces
around them, as in the kit's own format; without them xschem writes `?`).
"""
from __future__ import annotations

import math

import klayout.db as kdb

from coxpump.tech import layers

WELL_TEXT = "well"
NTAP1_LVS_FORMAT = 'lvs_format="tcleval(R@name @pinlist @model A=[expr @w * @l ] P=[expr 2 * ( @w + @l ) ])"'


def _region(ly: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    li = ly.find_layer(*layers.gds_layer(name if "." in name else name + ".drawing"))
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def well_texts(ly: kdb.Layout, cell: kdb.Cell | None = None) -> list:
    """Positions of the "well" texts (TEXT layer, any case) in the cell, flattened."""
    cell = cell or ly.top_cell()
    li = ly.find_layer(*layers.gds_layer("TEXT.drawing"))
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text() and s.text_string.lower() == WELL_TEXT:
            out.append(it.trans() * s.text_pos)
        it.next()
    return out


def ntap1_tie(ly: kdb.Layout, cell: kdb.Cell | None = None) -> tuple[int, int]:
    """(area nm^2, perimeter nm) summed over the ntap1 ties of the cell, derived as the deck
    does (n+ Activ inside an NWell polygon that a "well" text touches; the exclusions of
    taps_exclude that can occur here: pSD, GatPoly, nSD, SalBlock, Recog.diode)."""
    cell = cell or ly.top_cell()
    pts = well_texts(ly, cell)
    nwell = _region(ly, cell, "NWell").merged()
    marked = kdb.Region()
    for poly in nwell.each():
        if any(poly.inside(p) for p in pts):        # inside or on the edge
            marked.insert(poly)
    excl = kdb.Region()
    for name in ("pSD", "GatPoly", "nSD", "SalBlock", "Recog.diode"):
        excl += _region(ly, cell, name)
    tie = ((_region(ly, cell, "Activ") - excl) & marked).merged()
    return int(tie.area()), int(tie.perimeter())


def ntap1_size(area_nm2: int, perim_nm: int) -> tuple[str, str]:
    """(w, l) in metres, as the strings the kit symbol takes, of the rectangle with this area
    and perimeter: w + l = P/2, w l = A (w the longer side). ValueError if none exists."""
    if area_nm2 <= 0 or perim_nm <= 0:
        raise ValueError(f"ntap1: no tie to size (area {area_nm2} nm2, perimeter {perim_nm} nm)")
    a = area_nm2 * 1e-6           # um^2
    q = perim_nm * 1e-3 / 4       # um: (w + l) / 2
    d = q * q - a
    if d < 0:
        raise ValueError(f"ntap1: no rectangle has area {a} um2 and perimeter {4 * q} um")
    w, l = q + math.sqrt(d), q - math.sqrt(d)
    return f"{w * 1e-6:.10e}", f"{l * 1e-6:.10e}"


def ntap1_resistance(area_m2: float, perim_m: float) -> float:
    """The kit symbol's resistance of an ntap1 (ohm): 1 / (A / 9.8e-10 + P / 9.8e-4)."""
    return 1.0 / (area_m2 / 9.8e-10 + perim_m / 9.8e-4)
