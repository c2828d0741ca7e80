"""cross_coupled_pair: the NMOS/PMOS cross-coupled switch pair of one dual-branch pump stage.

Circuit (cells/cross_coupled_pair/cross_coupled_pair.sch):
  MN1 d=c1 g=c2 s=in b=isow     MP1 d=c1 g=c2 s=out b=out
  MN2 d=c2 g=c1 s=in b=isow     MP2 d=c2 g=c1 s=out b=out
  R1  ntap1 (kit): TIE=nring (the n+ contact ring), WELL=nwell_iso (the NWell ring)
  D1  isolbox: isolated p-well isow, its NWell ring/nBuLay nwell_iso, substrate vss
      (simulation only, lvs_ignore)
The NMOS sit in the kit's isolbox (nBuLay under a p-well ringed by NWell), so their
body can follow the stage input instead of the substrate; the PMOS body is tied to
their source (out), as a cross-coupled stage needs.

What LVS compares of the isolated well (kit deck, see coxpump.tech.taps):
  isow   through the NMOS bulk terminals (the p-well inside the ring is its own net);
  nring  through R1: the text "well" (TEXT 63/0) on the ring's NWell makes the deck extract
         the n+ contact ring as an ntap1, TIE on the Metal1 ring (nring), WELL on the NWell
         ring. A and P of the tie are compared all but exactly; R1's w and l are the
         rectangle with the tie's area and perimeter, measured on the layout
         (`well_tie`, `schematic_params`). So the ring must reach its net (in pump_stage:
         vout) and its label must be there (strict ports);
  vss    not in this cell alone: the p+ substrate strip touches no device here (the deck's
         ptap1 needs the Substrate layer, which is not used), nor in pump_stage (no vss
         port); in charge_pump the substrate is the vss of the NMOS bulks around it.
  The isolbox itself is not recognised (its Recog.diode layer is dropped), because the
  deck joins its I terminal (nBuLay) to nothing and lists Recog.diode in taps_exclude:
  with the layer kept the deck extracts `isolbox S=isow I=<a net of its own> Bn=vss` and
  the n-ring tie disappears from every tap (checked, with and without the "well" text).
  S and Bn would then be compared only if the schematic put D1's I on a net that touches
  nothing else, which is not the circuit (the nBuLay is the ring's well): not done.

Parameters (DEFAULT below): wn_um, ln_um, ngn (each NMOS: total width, length, fingers)
and wp_um, lp_um, ngp (each PMOS). Finger width w/ng must be >= 0.15 um and on the
5 nm grid; L >= 0.13 um.

Pins (ports, in the order of the symbol): in c1 c2 vss out isow nring
  in (Metal2), c1 c2 (Metal3 risers on the left/right), vss (Metal1, substrate tap strip),
  out (Metal1, n+ tap of the PMOS well), isow (Metal1, p+ tap inside the isolated well),
  nring (Metal1, the isolbox contact ring; the "well" text on TEXT beside it)

Floorplan (bottom to top):
   c1 |  +--- isolbox NWell ring (nwell_iso), n+ contact ring (nring) --+  | c2
   M3 |  | isow p+ tap                                              |  | M3
   ris|  | ==== in ==== / ==== c2 ==== / ==== c1 ====   (Metal2)    |  | riser
   er |  | [ MN1 fingers ]         [ MN2 fingers ]                  |  |
      |  | gate bar c2             gate bar c1                      |  |
      |  +----------------------------------------------------------+  |
      |     --- vss p+ substrate strip ---  (2.2 um nBuLay-to-NWell gap, NBL.d)
      |  +------------------- NWell (out) --------------------------+  |
      |  | gate bar c2             gate bar c1                      |  |
      |  | [ MP1 fingers ]         [ MP2 fingers ]                  |  |
      |  | ==== c1 ==== / ==== c2 ====   (Metal2)                   |  |
      |  | n+ tap: out (sources land here)                          |  |
      |  +----------------------------------------------------------+  |
Gate bars of the left devices (c2) and of the right devices (c1) are joined by Metal2
columns across the middle and reach the far riser on Metal3.
"""
from __future__ import annotations

import klayout.db as kdb

from coxpump.primitives._draw import Canvas, pstr, snap, snap_up, um_to_nm
from coxpump.tech import taps
from coxpump.tech.rules import nm

DEFAULT = {"wn_um": 2.0, "ln_um": 0.13, "ngn": 2, "wp_um": 4.0, "lp_um": 0.13, "ngp": 2}

HOLE_MARGIN = 600        # content of the isolated well to the NWell ring's inner edge
DEV_GAP = 1200           # between the two devices of a row
VPAD = 145               # half of a Via1/Via2 landing pad (0.19 + 2 x 0.05)
TRACK_PITCH = 560        # Metal2 tracks: 0.29 pads + Mn.b 0.21 + margin
TAP_H = 360              # tap Activ height (one row of contacts)
BAR_H = 145              # half height of a gate bar (fits a via pad)


def check_params(params: dict) -> dict:
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    for dev in ("n", "p"):
        ng = p[f"ng{dev}"]
        if not isinstance(ng, int) or isinstance(ng, bool) or not 1 <= ng <= 40:
            raise ValueError(f"parameter 'ng{dev}' must be an integer 1..40, not {ng!r}")
        w = um_to_nm(f"w{dev}_um", float(p[f"w{dev}_um"]))
        l = um_to_nm(f"l{dev}_um", float(p[f"l{dev}_um"]))
        if w % ng or (w // ng) % 5:
            raise ValueError(f"parameter 'w{dev}_um' = {p[f'w{dev}_um']}: finger width w/ng is off the 5 nm grid")
        if not 150 <= w // ng <= 10000:
            raise ValueError(f"parameter 'w{dev}_um' = {p[f'w{dev}_um']}: finger width w/ng outside the kit's 0.15..10 um")
        if not 130 <= l <= 10000:
            raise ValueError(f"parameter 'l{dev}_um' = {p[f'l{dev}_um']} is outside the kit's 0.13..10 um")
    return p


def _isolbox_size(p: dict) -> tuple:
    """(l, w) in nm of the isolbox PCell for these parameters (computed by the generator)."""
    return _plan(p)["isolbox"]


def schematic_params(**p) -> dict:
    p = check_params(p)
    n = {"w": pstr(um_to_nm("wn_um", float(p["wn_um"]))), "l": pstr(um_to_nm("ln_um", float(p["ln_um"]))),
         "ng": str(p["ngn"])}
    pp = {"w": pstr(um_to_nm("wp_um", float(p["wp_um"]))), "l": pstr(um_to_nm("lp_um", float(p["lp_um"]))),
          "ng": str(p["ngp"])}
    # D1 is the isolbox PCell itself (outer size l x w); it is for simulation only
    # (lvs_ignore in the schematic, see generate() for why LVS does not see it).
    bl, bw = _isolbox_size(p)
    # R1 is the n-ring tie (kit ntap1): the rectangle with the area and perimeter of the
    # ring's n+ contact ring, measured on the layout as the deck derives it
    tw, tl = taps.ntap1_size(*well_tie(p))
    return {"MN1": n, "MN2": dict(n), "MP1": pp, "MP2": dict(pp),
            "D1": {"l": pstr(bl), "w": pstr(bw)}, "R1": {"w": tw, "l": tl}}


def well_tie(p: dict) -> tuple[int, int]:
    """(area nm^2, perimeter nm) of the n-ring tie that the kit deck extracts as ntap1:
    the isolbox's n+ contact ring (a ring, so its inner edge counts), on this layout."""
    A, P = taps.ntap1_tie(generate(**check_params(p)))
    if not A:
        raise ValueError("internal: no ntap1 tie (the 'well' text is not on the isolbox NWell ring)")
    return A, P


def _dev(cv: Canvas, kind: str, w: int, l: int, ng: int, x: int, y: int):
    """Place a MOS PCell at (x, y); its Activ, source/drain stripes and gates, placed."""
    _, dcell = cv.device(kind, {"w": pstr(w), "l": pstr(l), "ng": str(ng)}, x, y)
    act = cv.boxes(dcell, "Activ")[0]
    stripes = [b.moved(x, y) for b in cv.boxes(dcell, "Metal1") if b.bottom <= act.top and b.top >= act.bottom]
    gates = [b.moved(x, y) for b in cv.boxes(dcell, "GatPoly")]
    nw = cv.boxes(dcell, "NWell")
    return {"act": act.moved(x, y), "stripes": stripes, "gates": gates,
            "nwell": nw[0].moved(x, y) if nw else None}


def _plan(p: dict) -> dict:
    """Device sizes and the isolbox size. The right-hand devices of both rows start at the
    same x, after the wider of the two left-hand devices, and the gate columns of both rows
    run inside the isolated well: so the wider row decides the well's width."""
    wn, ln = um_to_nm("wn_um", float(p["wn_um"])), um_to_nm("ln_um", float(p["ln_um"]))
    wp, lp = um_to_nm("wp_um", float(p["wp_um"])), um_to_nm("lp_um", float(p["lp_um"]))
    cv = Canvas("probe")
    mn = _dev(cv, "nmos", wn, ln, p["ngn"], 0, 0)
    mp = _dev(cv, "pmos", wp, lp, p["ngp"], 0, 0)
    col_w = max(mn["act"].width(), mp["act"].width())
    row_w = 2 * col_w + DEV_GAP
    fw = mn["act"].height()
    top = fw + nm("M1_b") + BAR_H + 40 + 150          # poly pad top above the gate row
    y_tap = -(nm("M1_b") + VPAD + 200) - 2 * TRACK_PITCH - VPAD - nm("M1_b") - TAP_H // 2 - 100
    bottom = y_tap - TAP_H // 2 - 30
    hole_w = snap_up(row_w + 2 * HOLE_MARGIN + 400, 10)
    hole_h = snap_up(top - bottom + 2 * HOLE_MARGIN, 10)
    return {"isolbox": (hole_w + 2100, hole_h + 2100), "hole": (hole_w, hole_h), "bottom": bottom,
            "y_tap": y_tap, "col_w": col_w}


def _gate_row(cv: Canvas, dev: dict, up: bool) -> int:
    """Gate contacts on every finger, above (up) or below the Activ; returns bar y."""
    act = dev["act"]
    off = nm("M1_b") + BAR_H + 40
    y_g = act.top + off if up else act.bottom - off
    for g in dev["gates"]:
        x = snap((g.left + g.right) // 2)
        if up:
            cv.box("GatPoly", g.left, g.top - 10, g.right, y_g)
        else:
            cv.box("GatPoly", g.left, y_g, g.right, g.bottom + 10)
        cv.gate_contact(x, y_g)
    return y_g


def _bar(cv: Canvas, x0: int, x1: int, y: int):
    pad = nm("Cnt_a") // 2 + nm("M1_c1")
    a, b = min(x0, x1) - max(pad, VPAD), max(x0, x1) + max(pad, VPAD)
    # A one-finger bar is a lone pad, below the Metal1 minimum area (M1.d): lengthen it.
    extra = max(0, 400 - (b - a))
    cv.box("Metal1", a, y - BAR_H, b + snap_up(extra), y + BAR_H)


def _gx(dev: dict) -> list:
    return [snap((g.left + g.right) // 2) for g in dev["gates"]]


def _drop(cv: Canvas, stripe: kdb.Box, y: int, via: bool, up: bool):
    """Extend a source/drain stripe to height y (down, or up for the PMOS), with a Via1."""
    if up:
        cv.box("Metal1", stripe.left, stripe.top - 10, stripe.right, y)
    else:
        cv.box("Metal1", stripe.left, y, stripe.right, stripe.bottom + 10)
    if via:
        cv.via("Metal1", snap((stripe.left + stripe.right) // 2), y)


def _hline(cv: Canvas, metal: str, x0: int, x1: int, y: int):
    cv.box(metal, min(x0, x1) - VPAD, y - VPAD, max(x0, x1) + VPAD, y + VPAD)


def _vline(cv: Canvas, metal: str, x: int, y0: int, y1: int):
    cv.box(metal, x - VPAD, min(y0, y1) - VPAD, x + VPAD, max(y0, y1) + VPAD)


def generate(_wp_drawn_um: float | None = None, **params):
    """The layout. `_wp_drawn_um` draws both PMOS at another width than the schematic's
    (planted fault only)."""
    p = check_params(params)
    wn, ln = um_to_nm("wn_um", float(p["wn_um"])), um_to_nm("ln_um", float(p["ln_um"]))
    wp, lp = um_to_nm("wp_um", float(p["wp_um"])), um_to_nm("lp_um", float(p["lp_um"]))
    plan = _plan(p)
    cv = Canvas("cross_coupled_pair")

    # ---- NMOS row inside the isolated well; Activ bottom at y = 0 ----
    x0 = HOLE_MARGIN + 200
    mn1 = _dev(cv, "nmos", wn, ln, p["ngn"], x0, 0)
    mn2 = _dev(cv, "nmos", wn, ln, p["ngn"], mn1["act"].left + plan["col_w"] + DEV_GAP, 0)
    y_gn = _gate_row(cv, mn1, up=True)
    _gate_row(cv, mn2, up=True)
    y_c1n = -(nm("M1_b") + VPAD + 200)
    y_c2n = y_c1n - TRACK_PITCH
    y_in = y_c2n - TRACK_PITCH
    y_isotap = plan["y_tap"]
    sx = {"in": [], "c1": [], "c2": []}
    for dev, dnet in ((mn1, "c1"), (mn2, "c2")):
        for i, s in enumerate(dev["stripes"]):
            net = "in" if i % 2 == 0 else dnet
            y = {"in": y_in, "c1": y_c1n, "c2": y_c2n}[net]
            _drop(cv, s, y, True, up=False)
            sx[net].append(snap((s.left + s.right) // 2))
    # isolbox: hole lower-left at (0, bottom - margin)
    hole_w, hole_h = plan["hole"]
    hx0, hy0 = 0, plan["bottom"] - HOLE_MARGIN
    bl, bw = plan["isolbox"]
    # The kit LVS deck joins an isolbox's I terminal (its nBuLay) to nothing else, so a
    # recognised isolbox leaves a floating net that cannot be the n-ring pin, and its
    # Recog.diode would take the ring's n+ out of every tap (module docstring). The copy
    # drops the recognition layer: the isolated well is then seen as what it is, a p-well
    # (isow, the NMOS bulk) cut off by nBuLay and the NWell ring, tied by the n-ring tie
    # (ntap1, nring). D1 stays in the schematic for simulation (lvs_ignore).
    cv.device("isolbox", {"l": pstr(bl), "w": pstr(bw), "cont_ring": "O"}, hx0, hy0, drop=("Recog.diode",))
    ring = (hx0 - 1050, hy0 - 1050, hx0 + hole_w + 1050, hy0 + hole_h + 1050)
    # p+ tap of the isolated well (isow)
    tx0, tx1 = HOLE_MARGIN, hole_w - HOLE_MARGIN
    _tap(cv, "p", tx0, tx1, y_isotap, "isow")

    # ---- middle: substrate strip (vss) ----
    y_r = ring[3]
    y_vss = y_r + 600 + TAP_H // 2
    _tap(cv, "p", ring[0], ring[2], y_vss, "vss")

    # ---- PMOS row in its NWell (out) ----
    y_nw = y_r + 2000          # nBuLay (0.4 inside the ring) to this NWell >= 2.2 (NBL.d)
    y_pa = y_nw + 400 + nm("M1_b") + BAR_H + 40
    if _wp_drawn_um is not None:
        wp = um_to_nm("_wp_drawn_um", _wp_drawn_um)
    mp1 = _dev(cv, "pmos", wp, lp, p["ngp"], x0, y_pa)
    mp2 = _dev(cv, "pmos", wp, lp, p["ngp"], max(mn2["act"].left, mp1["act"].right + DEV_GAP), y_pa)
    y_gp = _gate_row(cv, mp1, up=False)
    _gate_row(cv, mp2, up=False)
    ptop = mp1["act"].top
    y_c1p = ptop + nm("M1_b") + VPAD + 200
    y_c2p = y_c1p + TRACK_PITCH
    y_ntap = y_c2p + VPAD + nm("M1_b") + TAP_H // 2 + 100
    for dev, dnet in ((mp1, "c1"), (mp2, "c2")):
        for i, s in enumerate(dev["stripes"]):
            if i % 2 == 0:
                _drop(cv, s, y_ntap, False, up=True)       # source -> n+ tap (out)
            else:
                y = y_c1p if dnet == "c1" else y_c2p
                _drop(cv, s, y, True, up=True)
                sx[dnet + "p"] = sx.get(dnet + "p", []) + [snap((s.left + s.right) // 2)]
    px0 = min(mp1["act"].left, mn1["act"].left) - 600
    px1 = max(mp2["act"].right, mn2["act"].right) + 600
    _tap(cv, "n", px0, px1, y_ntap, "out")
    nwl = min(px0 - 310, mp1["nwell"].left)
    nwr = max(px1 + 310, mp2["nwell"].right)
    cv.box("NWell", nwl, y_nw, nwr, y_ntap + TAP_H // 2 + 310)

    # ---- gate links: left gates (c2) at x_L, right gates (c1) at x_R, Metal2 columns ----
    gl = _gx(mn1) + _gx(mp1)
    gr = _gx(mn2) + _gx(mp2)
    x_l = min(gl)
    x_r = max(gr)
    _bar(cv, x_l, max(_gx(mn1)), y_gn)
    _bar(cv, x_l, max(_gx(mp1)), y_gp)
    _bar(cv, min(_gx(mn2)), x_r, y_gn)
    _bar(cv, min(_gx(mp2)), x_r, y_gp)
    for x in (x_l, x_r):
        cv.via("Metal1", x, y_gn)
        cv.via("Metal1", x, y_gp)
        _vline(cv, "Metal2", x, y_gn, y_gp)

    # ---- risers: c1 on the left, c2 on the right (Metal3) ----
    x_c1 = snap(min(ring[0], nwl) - 800)
    x_c2 = snap(max(ring[2], nwr) + 800)
    y_a = y_r + 250            # c2: from the left gate column to the right riser
    y_b = y_r + 1500           # c1: from the right gate column to the left riser
    cv.via("Metal2", x_l, y_a)
    _hline(cv, "Metal3", x_l, x_c2, y_a)
    cv.via("Metal2", x_r, y_b)
    _hline(cv, "Metal3", x_r, x_c1, y_b)
    for net, xr, yn, yp in (("c1", x_c1, y_c1n, y_c1p), ("c2", x_c2, y_c2n, y_c2p)):
        xs_n, xs_p = sx[net], sx[net + "p"]
        _hline(cv, "Metal2", min(xs_n + [xr]), max(xs_n + [xr]), yn)
        _hline(cv, "Metal2", min(xs_p + [xr]), max(xs_p + [xr]), yp)
        cv.via("Metal2", xr, yn)
        cv.via("Metal2", xr, yp)
        _vline(cv, "Metal3", xr, yn, yp)
        cv.label("Metal3", net, xr, (yn + yp) // 2)
    _hline(cv, "Metal2", min(sx["in"]), max(sx["in"]), y_in)
    cv.label("Metal2", "in", min(sx["in"]), y_in)
    # nring label on the isolbox contact ring (Metal1, left side), and the text "well" on
    # the ring's NWell at the same spot: the kit deck then extracts the ring's n+ contact
    # ring as an ntap1 device (TIE = nring, WELL = the NWell ring), see coxpump.tech.taps
    x_lbl, y_lbl = snap(hx0 - 1050 // 2), snap(hy0 + hole_h // 2)
    cv.label("Metal1", "nring", x_lbl, y_lbl)
    cv.cell.shapes(cv.li("TEXT")).insert(kdb.Text(taps.WELL_TEXT, kdb.Trans(x_lbl, y_lbl)))
    cv.boundary()
    return cv.layout


def _tap(cv: Canvas, kind: str, x0: int, x1: int, yc: int, net: str):
    """A tap strip: Activ with contacts and Metal1; p+ (pSD) or n+ (no pSD)."""
    cv.box("Activ", x0, yc - TAP_H // 2, x1, yc + TAP_H // 2)
    cv.cont_row("Metal1", x0 + 100, x1 - 100, yc)
    cv.box("Metal1", x0 + 40, yc - 130, x1 - 40, yc + 130)
    if kind == "p":
        e = nm("pSD_c1")
        cv.box("pSD", x0 - e, yc - TAP_H // 2 - e, x1 + e, yc + TAP_H // 2 + e)
    cv.label("Metal1", net, x0 + 200, yc)
