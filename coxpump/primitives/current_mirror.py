"""current_mirror: a 1:N NMOS or PMOS current mirror in one row, with dummies at both ends.

Parameters (DEFAULT below)
  kind          'n' (sg13_lv_nmos, rail = vss) or 'p' (sg13_lv_pmos, rail = vdd)
  w_um, l_um    width of one finger and gate length (kit minimum 0.15 / 0.13 um)
  units_ref     reference device = units_ref units; a unit is two fingers sharing a drain
  ratio         N: the output device has ratio * units_ref units
  style         'interdigitated' (reference units spread evenly among the output units)
                or 'common_centroid' (reference units placed symmetrically about the row
                centre, so both devices share one centroid; needs an even units_ref or an
                odd row length)

Pins (ports of cells/current_mirror/current_mirror.sch, in this order): iref rail iout
  iref  drain and gate of the reference (diode-connected), gate of the output (Metal2)
  iout  drain of the output and the dummies' outer columns (Metal2)
  rail  sources, bulk tap, dummy gates (Metal1 on the tap strip)

Floorplan (one kit PCell row, all fingers in one Activ, so every finger sees the same
surroundings; gates are separate poly fingers in the PCell and are contacted one by one):

   s  [ dummy pad |========== iref gate bar (Metal1) ==========| dummy pad ]  s
   t  | iout |dum| rail |g D g| rail |g D g| rail | ... | rail |dum| iout |   t   Activ
   r       drains drop to their Metal2 track: ------------- iout -------------   r
   a                                          ------------- iref -------------   a
   p  [ ========== tap strip (p+ or n+), sources land here: rail ============= ]  p
   The dummy gates reach rail through a Metal1 strap at each end of the row.

A dummy whose drain and source were one net would be dropped by the kit's LVS
extraction, so each dummy's outer column is tied to iout: gate and source on rail keep
it off, and LVS counts it.
The schematic carries MREF (w = 2*units_ref*w, ng = 2*units_ref), MOUT (ratio times that)
and the two dummies MDUM1/MDUM2 (w, ng = 1, all terminals on rail) so LVS counts them.
"""
from __future__ import annotations

from coxpump.primitives._draw import Canvas, pstr, snap, um_to_nm
from coxpump.tech.rules import nm

DEFAULT = {"kind": "n", "w_um": 1.0, "l_um": 1.0, "units_ref": 2, "ratio": 2,
           "style": "common_centroid"}
STYLES = ("interdigitated", "common_centroid")
MAX_FINGERS = 80          # one PCell row; longer rows want a second row (not needed yet)


def check_params(params: dict) -> dict:
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    if p["kind"] not in ("n", "p"):
        raise ValueError(f"parameter 'kind' must be 'n' or 'p', not {p['kind']!r}")
    if p["style"] not in STYLES:
        raise ValueError(f"parameter 'style' must be one of {', '.join(STYLES)}, not {p['style']!r}")
    for k in ("units_ref", "ratio"):
        if not isinstance(p[k], int) or isinstance(p[k], bool) or p[k] < 1:
            raise ValueError(f"parameter '{k}' must be an integer >= 1, not {p[k]!r}")
    w, l = um_to_nm("w_um", float(p["w_um"])), um_to_nm("l_um", float(p["l_um"]))
    if w < 150 or w > 10000:
        raise ValueError(f"parameter 'w_um' = {p['w_um']} is outside the kit's 0.15..10 um")
    if l < 130 or l > 10000:
        raise ValueError(f"parameter 'l_um' = {p['l_um']} is outside the kit's 0.13..10 um")
    fingers = 2 * p["units_ref"] * (1 + p["ratio"]) + 2
    if fingers > MAX_FINGERS:
        raise ValueError(f"parameters 'units_ref' x (1 + 'ratio') give {fingers} fingers, more than {MAX_FINGERS}")
    if p["style"] == "common_centroid" and p["units_ref"] % 2 and (p["units_ref"] * (1 + p["ratio"])) % 2 == 0:
        raise ValueError("parameter 'units_ref' must be even for common_centroid when units_ref*(1+ratio) is even")
    return p


def pattern(units_ref: int, ratio: int, style: str) -> str:
    """Unit order along the row: 'A' reference, 'B' output (e.g. 'BABBAB')."""
    n = units_ref * (1 + ratio)
    a_pos = set()
    if style == "interdigitated":
        for k in range(units_ref):
            a_pos.add(int((k + 0.5) * n / units_ref))
    else:
        half = units_ref // 2
        for k in range(half):
            pos = int((k + 0.5) * n / units_ref)
            a_pos |= {pos, n - 1 - pos}
        if units_ref % 2:
            a_pos.add(n // 2)
    return "".join("A" if i in a_pos else "B" for i in range(n))


def schematic_params(**p) -> dict:
    p = check_params(p)
    model = "sg13_lv_nmos" if p["kind"] == "n" else "sg13_lv_pmos"
    w = um_to_nm("w_um", float(p["w_um"]))
    ur, uo = p["units_ref"], p["units_ref"] * p["ratio"]
    mos = lambda fingers: {"w": pstr(w * fingers), "l": pstr(um_to_nm("l_um", float(p["l_um"]))),  # noqa: E731
                           "ng": str(fingers), "model": model}
    return {"MREF": mos(2 * ur), "MOUT": mos(2 * uo), "MDUM1": mos(1), "MDUM2": mos(1)}


def generate(**params):
    p = check_params(params)
    w, l = um_to_nm("w_um", float(p["w_um"])), um_to_nm("l_um", float(p["l_um"]))
    order = pattern(p["units_ref"], p["ratio"], p["style"])
    units = len(order)
    fingers = 2 * units + 2
    cv = Canvas("current_mirror")
    kind = "nmos" if p["kind"] == "n" else "pmos"
    _, dev = cv.device(kind, {"w": pstr(w * fingers), "l": pstr(l), "ng": str(fingers)})
    act = cv.boxes(dev, "Activ")[0]
    y_top = act.top
    stripes = [b for b in cv.boxes(dev, "Metal1") if b.bottom <= act.top and b.top >= act.bottom]
    gates = cv.boxes(dev, "GatPoly")
    assert len(stripes) == fingers + 1 and len(gates) == fingers, "PCell geometry not as expected"

    # Column roles: iout | dummy | rail | (D rail) per unit | dummy | iout. A dummy whose
    # drain and source were one net would be dropped by the LVS extractor (it drops
    # devices with shorted channels), so each dummy's outer column is the output drain:
    # gate and source on rail keep it off, and LVS counts it.
    role = ["iout", "rail"]
    for u in order:
        role += ["iref" if u == "A" else "iout", "rail"]
    role[-1] = "rail"
    role.append("iout")

    # Gate contacts above the Activ, one per finger; the pad clears the stripes below
    # by the Metal1 space.
    pad = nm("Cnt_a") // 2 + nm("M1_c1")
    y_g = y_top + nm("M1_b") + pad + 40
    gx = [(g.left + g.right) // 2 for g in gates]
    for g, x in zip(gates, gx):
        cv.box("GatPoly", g.left, g.top - 10, g.right, y_g)
        cv.gate_contact(snap(x), y_g)
    # iref gate bar over fingers 1..F-2.
    cv.box("Metal1", snap(gx[1]) - pad, y_g - pad, snap(gx[-2]) + pad, y_g + pad)
    # Diode connection: every reference drain stripe rises into the gate bar.
    for ci, r in enumerate(role):
        if r == "iref":
            s = stripes[ci]
            cv.box("Metal1", s.left, s.top - 10, s.right, y_g)

    # Drain tracks (Metal2) below the row, then the tap strip.
    vpad = nm("V1_a") // 2 + nm("V1_c1")
    pitch = 2 * vpad + nm("Mn_b") + 60
    y_out = act.bottom - nm("M1_b") - vpad - 200
    y_ref = y_out - pitch
    tap_h = 360
    y_tap = y_ref - vpad - nm("M1_b") - tap_h // 2 - 100
    tracks = {"iout": y_out, "iref": y_ref}
    xs = {"iout": [], "iref": []}
    for ci, r in enumerate(role):
        s = stripes[ci]
        xc = snap((s.left + s.right) // 2)
        if r == "rail":
            cv.box("Metal1", s.left, y_tap, s.right, s.bottom + 10)
        else:
            cv.box("Metal1", s.left, tracks[r], s.right, s.bottom + 10)
            cv.via("Metal1", xc, tracks[r])
            xs[r].append(xc)
    m2h = nm("Mn_a") // 2 + 50
    for net, y in tracks.items():
        # At least 0.6 um long: a one-via track alone is below the Metal2 minimum area (M2.d).
        x0, x1 = min(xs[net]) - vpad, max(xs[net]) + vpad
        grow = max(0, 600 - (x1 - x0)) // 10 * 5 + 5 if x1 - x0 < 600 else 0
        cv.box("Metal2", x0 - grow, y - m2h, x1 + grow, y + m2h)
        cv.label("Metal2", net, min(xs[net]), y)

    # Dummy gates to rail: a Metal1 strap on each side of the row, down to the tap strip.
    strap_w = 200
    # (clear of the outer columns' via pads)
    xl1 = snap((stripes[0].left + stripes[0].right) // 2) - vpad - nm("M1_b") - 20
    xr0 = snap((stripes[-1].left + stripes[-1].right) // 2) + vpad + nm("M1_b") + 20
    for gi, (sx0, sx1) in ((0, (xl1 - strap_w, xl1)), (fingers - 1, (xr0, xr0 + strap_w))):
        cv.box("Metal1", sx0, y_tap, sx1, y_g + pad)
        cv.box("Metal1", min(sx0, snap(gx[gi]) - pad), y_g - pad, max(sx1, snap(gx[gi]) + pad), y_g + pad)

    # Tap strip along the whole row: bulk tie and the rail.
    x0, x1 = xl1 - strap_w - 200, xr0 + strap_w + 200
    cv.box("Activ", x0, y_tap - tap_h // 2, x1, y_tap + tap_h // 2)
    cv.cont_row("Metal1", x0 + 100, x1 - 100, y_tap)
    cv.box("Metal1", x0 + 40, y_tap - 130, x1 - 40, y_tap + 130)
    cv.label("Metal1", "rail", x0 + 200, y_tap)
    if kind == "nmos":
        e = nm("pSD_c1")          # pSD enclosure of the p+ tap
        cv.box("pSD", x0 - e, y_tap - tap_h // 2 - e, x1 + e, y_tap + tap_h // 2 + e)
    else:
        # One NWell over the row and the n+ tap (NW.c enclosure of p+ 0.31, NW.e of n+ 0.24).
        nw = cv.boxes(dev, "NWell")[0]
        cv.box("NWell", min(nw.left, x0 - 310), y_tap - tap_h // 2 - 310, max(nw.right, x1 + 310),
               max(nw.top, y_g + 400))
    cv.boundary()
    return cv.layout
