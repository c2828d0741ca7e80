"""Sized inverter driver: one row of NMOS fingers under one row of PMOS fingers, with a
substrate tie row (vss rail) below and an n-well tie row (vdd rail) above.

Ports (schematic cells/inverter_driver/inverter_driver.sch, subcircuit order):
    in out vdd vss
    in   Metal1 bar across the gate contacts, mid-cell
    out  Metal2 bar over the drains, mid-cell
    vdd  Metal1 rail on the n-well tie row (top),  vss  Metal1 rail on the substrate tie (bottom)

Parameters (DEFAULT below):
    wn_um, wp_um  width of ONE finger of the NMOS / PMOS (um)
    l_um          gate length of both (um)
    fingers       fingers per unit of drive
    strength      drive strength: number of units (x1, x4, x16 ...)
Total fingers ng = fingers * strength; the schematic's w is the total width
wn_um * ng (the PCell's w is the total width too), ng = ng.

Cross-section (y, bottom-up; numbers are kit rules):
    ptap row | poly end-cap Gat.c 0.18 + space to the tap 0.30 | NMOS | gap >= 0.84 | PMOS |
    same space to the ntap row.  The gap between the NMOS and PMOS active holds the
    gate poly bar with its contacts (Cnt.e 0.14 from active), the Metal1 'in' bar and the
    Metal2 'out' bar; it is set by NWell space to N+ active (0.31) + NWell enclosure of
    P+ active (0.31) drawn by the PCell, rounded up so the in bar clears the S/D stripes.
    Its middle (the contact row, 'in' and 'out' bars) is put on a Metal1 track (0.42
    grid from the cell origin), so the gap grows by up to one track.
"""
from __future__ import annotations

import numpy as np

from coxpump.tech import grids
from coxpump.tech import templates as T
from coxpump.tech.rules import nm, on_grid, rule, snap_up

DEFAULT = {"wn_um": 0.5, "wp_um": 1.0, "l_um": 0.13, "fingers": 2, "strength": 1}

# The smallest finger width: the drain stripe (Metal1, M1.a wide) with its Via1 pad must
# reach the Metal1 minimum area M1.d = 0.09 um2 -> 0.5 um of stripe.
MIN_FINGER_UM = 0.5
MAX_FINGER_UM = 10.0     # model limit W <= 10 um (per finger)
MAX_FINGERS = 64

GAP_NP = 840             # NMOS active top to PMOS active bottom (see docstring)
TAP_N_NM = 360           # ptap1 l: Cont + 2 * Cnt.c = 0.30, rounded for the rail
TAP_P_NM = 520           # ntap1 l >= 0.52: its nBuLay (active + 0.24) must be NBL.a = 1.0 wide
TAP_SPACE = 480          # tap active to transistor active: poly end-cap 0.18 + 0.30 to the tap
NWELL_MARGIN = 310       # the PMOS PCell's NWell beyond its active (NW.d)


def check_params(params: dict) -> dict:
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"inverter_driver: unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    for k in ("wn_um", "wp_um", "l_um"):
        try:
            p[k] = float(p[k])
        except (TypeError, ValueError):
            raise ValueError(f"inverter_driver: {k}={p[k]!r} is not a number") from None
        if not on_grid(p[k]):
            raise ValueError(f"inverter_driver: {k}={p[k]} is off the 5 nm manufacturing grid")
    for k in ("wn_um", "wp_um"):
        if p[k] < MIN_FINGER_UM:
            raise ValueError(f"inverter_driver: {k}={p[k]} is below the minimum finger width {MIN_FINGER_UM} um")
        if p[k] > MAX_FINGER_UM:
            raise ValueError(f"inverter_driver: {k}={p[k]} is above the model's finger width limit {MAX_FINGER_UM} um")
    if p["l_um"] < nm("Gat_a1") / 1000 or p["l_um"] > 10:
        raise ValueError(f"inverter_driver: l_um={p['l_um']} is outside 0.13..10 um (Gat.a1, model range)")
    for k in ("fingers", "strength"):
        if isinstance(p[k], bool) or not isinstance(p[k], (int, np.integer)) and not (
                isinstance(p[k], float) and p[k].is_integer()):
            raise ValueError(f"inverter_driver: {k}={p[k]!r} is not a whole number")
        p[k] = int(p[k])
        if p[k] < 1:
            raise ValueError(f"inverter_driver: {k}={p[k]} is below 1")
    if p["fingers"] * p["strength"] > MAX_FINGERS:
        raise ValueError(f"inverter_driver: fingers*strength={p['fingers'] * p['strength']} is above {MAX_FINGERS}")
    return p


def _um(v_nm: int) -> str:
    return f"{v_nm / 1000:g}u"


def sizes(**params) -> dict:
    """Total widths (nm) and finger count of the two transistors."""
    p = check_params(params)
    ng = p["fingers"] * p["strength"]
    return {"ng": ng, "l": round(p["l_um"] * 1000),
            "wn": round(p["wn_um"] * 1000) * ng, "wp": round(p["wp_um"] * 1000) * ng}


def schematic_params(**params) -> dict:
    s = sizes(**params)
    return {"M1": {"w": _um(s["wn"]), "l": _um(s["l"]), "ng": str(s["ng"])},
            "M2": {"w": _um(s["wp"]), "l": _um(s["l"]), "ng": str(s["ng"])}}


def _rect(x0, y0, x1, y1, layer):
    from laygo2.object.physical import Rect
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"])


def _pin(name, x0, y0, x1, y1, layer):
    from laygo2.object.physical import Pin
    return Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=name, name=name)


def design(**params):
    """The laygo2 Design of the cell (coordinates in nm)."""
    import laygo2.object.database as ldb

    p = check_params(params)
    s = sizes(**p)
    ng = s["ng"]
    tn = T.device("nmos", w=_um(s["wn"]), l=_um(s["l"]), ng=str(ng))
    tp = T.device("pmos", w=_um(s["wp"]), l=_um(s["l"]), ng=str(ng))
    wn_f = round(p["wn_um"] * 1000)
    wp_f = round(p["wp_um"] * 1000)
    act_w = max(b[2] for b in T.device_box(tn, "Activ.drawing"))

    x0 = NWELL_MARGIN
    cell_w = grids.snap(x0 + act_w + NWELL_MARGIN, grids.derivation()["place_x"])
    y_ptap = 150
    y_n = y_ptap + TAP_N_NM + TAP_SPACE
    # The gate contact row (and the 'in'/'out' bars) sits on a Metal1 track, half the
    # gap from each row at least.
    y_mid = grids.snap(y_n + wn_f + GAP_NP // 2, grids.derivation()["m1_pitch"])
    y_p = y_mid + GAP_NP // 2
    y_ntap = y_p + wp_f + TAP_SPACE
    nwell_top = y_ntap + TAP_P_NM + 240
    cell_h = grids.snap(nwell_top, grids.derivation()["place_y"])

    dsn = ldb.Design(name="inverter_driver", libname="coxpump")
    mn = tn.generate(name="MN")
    mn.xy = np.array([x0, y_n])
    mp = tp.generate(name="MP")
    mp.xy = np.array([x0, y_p])
    tap_w = _um(act_w)
    ptap = T.device("ptap1", tie=True, w=tap_w, l=_um(TAP_N_NM)).generate(name="TAPN")
    ptap.xy = np.array([x0, y_ptap])
    ntap = T.device("ntap1", tie=True, w=tap_w, l=_um(TAP_P_NM)).generate(name="TAPP")
    ntap.xy = np.array([x0, y_ntap])
    for inst in (mn, mp, ptap, ntap):
        dsn.append(inst)

    # One NWell over the PMOS and its tie row, full cell width: no notches between the
    # PCells' own wells, and abutting cells merge into one well.
    dsn.append(_rect(0, y_p - NWELL_MARGIN, cell_w, nwell_top, "NWell"))
    dsn.append(_rect(0, 0, cell_w, cell_h, "prBoundary"))

    # Rails (Metal1) over the tie rows, full width.
    vss = (0, y_ptap, cell_w, y_ptap + TAP_N_NM)
    vdd = (0, y_ntap + 80, cell_w, y_ntap + TAP_P_NM - 80)

    # Source stripes to the rails, drains to Metal2.
    drains = []
    for k in range(ng + 1):
        sn = mn.pins[f"sd{k}"].xy
        sp = mp.pins[f"sd{k}"].xy
        xa, xb = int(sn[0][0]), int(sn[1][0])
        cx = (xa + xb) // 2
        if k % 2 == 0:
            dsn.append(_rect(xa, vss[1] + 50, xb, y_n + wn_f, "Metal1"))
            dsn.append(_rect(xa, y_p, xb, vdd[3] - 50, "Metal1"))
        else:
            drains.append(cx)
            for cy in (y_n + wn_f // 2, y_p + wp_f // 2):
                for r in T.via_rects(cx, cy, "Metal1", "Metal2", vertical_top=True):
                    dsn.append(r)
            dsn.append(_rect(cx - 100, y_n + wn_f // 2 - 145, cx + 100, y_p + wp_f // 2 + 145, "Metal2"))

    # Gate poly bar between the rows, one contact per finger, Metal1 'in' bar on a track.
    rects, in_box = T.gate_strap([mn, mp], y_mid)
    for r in rects[:-1]:
        dsn.append(r)            # the Metal1 bar itself goes in as the 'in' pin below
    out_box = (drains[0] - 100, y_mid - 100, drains[-1] + 100, y_mid + 100)

    dsn.append(_pin("vss", *vss, "Metal1"))
    dsn.append(_pin("vdd", *vdd, "Metal1"))
    dsn.append(_pin("in", *in_box, "Metal1"))
    dsn.append(_pin("out", *out_box, "Metal2"))
    return dsn


def generate(**params):
    """klayout.db.Layout with the top cell 'inverter_driver'."""
    from coxpump.tech import gds
    return gds.to_layout(design(**params), "inverter_driver")
