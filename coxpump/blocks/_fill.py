"""Fill for a finished tile, so the kit's density rules hold (klayout.db, nm).

The kit's filler macros (libs.tech/klayout/tech/macros/sg13g2_filler_*.lym) are written
for the GUI and leave the layout unchanged when run in batch here, so the fill is drawn by
this script, on the kit's filler purpose (x/22), with keep-outs taken from the kit's
filler rules (AFil, GFil, MFil, TM2Fil; a little larger to stay clear of rounding):

  Activ   5.0 um squares, 1.0 apart, in bands; 1.0 from Activ, 1.1 from Cont/GatPoly,
          1.0 from NWell/nBuLay, 1.5 from ThickGateOx
  GatPoly 3.0 x 18 um bars, 0.8 apart, in the bands between the Activ bands (0.3 from the
          Activ fill: GFil.d is checked against drawn Activ only); 1.1 from drawn Activ,
          Cont, GatPoly, pSD, nSD:block, SalBlock, NWell, nBuLay
  Metal1..Metal4  4 um squares, 1 um apart; 1 um from the same metal
  Metal5, TopMetal1  only up to a target density (their maximum is 60 / 70 %, and the
          capacitor plates may already be there): 4 um squares 1 um from Metal5 and 1.5 from
          MIM; 8 um TopMetal1 squares 3.5 um from TopMetal1 and MIM; the first squares in
          (y, x) order until the target is met
  TopMetal2       8 um squares, 3 um apart (nothing is drawn on TopMetal2)

Density is over the prBoundary (189/0), which the generator draws over the tile.
"""
from __future__ import annotations

import klayout.db as kdb

BAND_A = 5000
BAND_GAP = 300            # Activ fill to GatPoly fill: no kit rule (GFil.d is to drawn Activ); kept apart
BAND_P = 3000
PERIOD = BAND_A + BAND_GAP + BAND_P + BAND_GAP
EDGE = 1500               # fill stays this far inside the prBoundary


def _reg(ly: kdb.Layout, top: kdb.Cell, layer: int, dt: int = 0) -> kdb.Region:
    li = ly.find_layer(layer, dt)
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def _grid(area: kdb.Box, w: int, h: int, px: int, py: int, y_off: int = 0) -> kdb.Region:
    out = kdb.Region()
    y = area.bottom + y_off
    while y + h <= area.top:
        x = area.left
        while x + w <= area.right:
            out.insert(kdb.Box(x, y, x + w, y + h))
            x += px
        y += py
    return out


def fill(ly: kdb.Layout, cell: str) -> dict:
    """Add fill to `cell` of `ly`; returns {layer: number of fill shapes}."""
    top = ly.cell(cell)
    pr = _reg(ly, top, 189, 0)
    chip = (pr.bbox() if not pr.is_empty() else top.bbox()).enlarged(-EDGE, -EDGE)
    chip_r = kdb.Region(chip)
    R = lambda l, d=0: _reg(ly, top, l, d)  # noqa: E731
    activ, poly, cont = R(1), R(5), R(6)
    nwell, nbl, tgo, psd = R(31), R(32), R(44), R(14)
    counts = {}

    excl_a = activ.sized(1000) + (cont + poly).sized(1100) + (nwell + nbl).sized(1000) + tgo.sized(1500)
    cand = _grid(chip, BAND_A, BAND_A, BAND_A + 1000, PERIOD)
    fill_a = cand.inside(chip_r - excl_a)
    counts["Activ"] = fill_a.count()

    sal, nsdb = R(28), R(7, 21)
    excl_p = (activ + cont + poly + psd + nsdb + sal + nwell + nbl).sized(1100) + tgo.sized(1500) \
        + fill_a.sized(BAND_GAP)
    cand = _grid(chip, 18000, BAND_P, 18800, PERIOD, y_off=BAND_A + BAND_GAP)
    fill_p = cand.inside(chip_r - excl_p)
    # further passes: shorter bars where the long ones did not fit
    for length in (5000, 3000):
        cand = _grid(chip, length, BAND_P, length + 800, PERIOD, y_off=BAND_A + BAND_GAP)
        fill_p += cand.inside(chip_r - excl_p - fill_p.sized(800))
    counts["GatPoly"] = fill_p.count()

    out = {(1, 22): fill_a, (5, 22): fill_p}
    for name, lay in (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50)):
        m = R(lay) + R(lay, 2)
        cand = _grid(chip, 4000, 4000, 5000, 5000)
        f = cand.inside(chip_r - m.sized(1000))
        out[(lay, 22)] = f
        counts[name] = f.count()
    area = (pr if not pr.is_empty() else kdb.Region(top.bbox())).area()
    mim = R(36)
    extra = {}
    for name, lay, size, pitch, keep, keep_mim, target in (("Metal5", 67, 4000, 5000, 1000, 1500, 0.45),
                                                           ("TopMetal1", 126, 8000, 11000, 3500, 3500, 0.35)):
        drawn = R(lay)
        need = target * area - drawn.area()
        picked = kdb.Region()
        if need > 0:
            cand = _grid(chip, size, size, pitch, pitch)
            ok = cand.inside(chip_r - drawn.sized(keep) - mim.sized(keep_mim))
            boxes = sorted((p.bbox() for p in ok.each()), key=lambda b: (b.bottom, b.left))
            for b in boxes:
                if need <= 0:
                    break
                picked.insert(b)
                need -= b.area()
        extra[(lay, 22)] = picked
        counts[name] = picked.count()
    tm2 = R(134)
    cand = _grid(chip.enlarged(-1500, -1500), 8000, 8000, 11000, 11000)
    f = cand.inside(chip_r - tm2.sized(3000))
    out[(134, 22)] = f
    counts["TopMetal2"] = f.count()
    out.update(extra)
    for (l, d), reg in out.items():
        top.shapes(ly.layer(l, d)).insert(reg)
    return counts


def density(ly: kdb.Layout, cell: str) -> dict:
    """{layer name: drawn + fill area over the prBoundary, in %} (a quick look; the kit
    deck is the judge)."""
    top = ly.cell(cell)
    pr = _reg(ly, top, 189, 0)
    area = (pr if not pr.is_empty() else kdb.Region(top.bbox())).area()
    out = {}
    for name, l in (("Activ", 1), ("GatPoly", 5), ("Metal1", 8), ("Metal2", 10), ("Metal3", 30),
                    ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)):
        r = (_reg(ly, top, l, 0) + _reg(ly, top, l, 22)).merged()
        out[name] = round(100.0 * r.area() / area, 1)
    return out
