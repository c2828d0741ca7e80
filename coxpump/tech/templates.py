"""laygo2 templates for the kit devices and the contacts/vias the generators place.

Devices (`device(kind, **params)`): a laygo2 NativeInstanceTemplate whose cell is the
kit PCell cached by coxpump.tech.pcell; bbox and pins are READ from that geometry:
  nmos/pmos  sd0..sdN  the Metal1 source/drain stripes, left to right (even = source
                       side of the first finger, odd = drain, as the PCell alternates)
             g0..g(ng-1) the GatPoly fingers (the PCell draws no gate contact: the
                       generator adds `gate_contact` on the poly, see below)
  ptap1/ntap1 tie      the Metal1 of the tap
  cmim       bot, top  Metal5 plate, TopMetal1 plate
  rppd       a, b      the two Metal1 ends (left/bottom first)
Contacts and vias (`via(...)`, `gate_contact(...)`): laygo2 UserDefinedTemplates whose
geometry is computed from the kit rules (coxpump.tech.rules); they generate
VirtualInstances that coxpump.tech.gds flattens into the cell.
"""
from __future__ import annotations

import functools

import numpy as np

from coxpump.tech import layers, pcell
from coxpump.tech.rules import nm, snap_up

LIBNAME = "SG13_dev"


def _boxes(cell, layout, name):
    import klayout.db as db
    li = layout.find_layer(*layers.gds_layer(name))
    if li is None:
        return []
    reg = db.Region(cell.begin_shapes_rec(li)).merged()
    return sorted(([b.left, b.bottom, b.right, b.top] for b in (p.bbox() for p in reg.each())),
                  key=lambda b: (b[0], b[1]))


def _pin(box, layer, name):
    from laygo2.object.physical import Pin
    return Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]]), layer=list(layer), netname=name, name=name)


@functools.lru_cache(maxsize=None)
def _device(kind: str, items: tuple, tie: bool):
    from laygo2.object.template import NativeInstanceTemplate

    params = dict(items)
    ly, cell = pcell.load(kind, params, tie)
    bb = cell.bbox()
    pins = {}
    if kind in ("nmos", "pmos"):
        act = _boxes(cell, ly, "Activ.drawing")
        y0, y1 = min(b[1] for b in act), max(b[3] for b in act)
        m1 = [b for b in _boxes(cell, ly, "Metal1.drawing") if b[1] <= y1 and b[3] >= y0]
        for i, b in enumerate(m1):
            pins[f"sd{i}"] = _pin(b, ("Metal1", "drawing"), f"sd{i}")
        for i, b in enumerate(_boxes(cell, ly, "GatPoly.drawing")):
            pins[f"g{i}"] = _pin(b, ("GatPoly", "drawing"), f"g{i}")
    elif kind in ("ptap1", "ntap1"):
        m1 = _boxes(cell, ly, "Metal1.drawing")
        pins["tie"] = _pin(m1[0], ("Metal1", "drawing"), "tie")
    elif kind == "cmim":
        pins["bot"] = _pin(_boxes(cell, ly, "Metal5.drawing")[0], ("Metal5", "drawing"), "bot")
        pins["top"] = _pin(_boxes(cell, ly, "TopMetal1.drawing")[0], ("TopMetal1", "drawing"), "top")
    elif kind == "rppd":
        m1 = sorted(_boxes(cell, ly, "Metal1.drawing"), key=lambda b: (b[1], b[0]))
        pins["a"] = _pin(m1[0], ("Metal1", "drawing"), "a")
        pins["b"] = _pin(m1[-1], ("Metal1", "drawing"), "b")
    return NativeInstanceTemplate(libname=LIBNAME, cellname=cell.name,
                                  bbox=np.array([[bb.left, bb.bottom], [bb.right, bb.top]]), pins=pins)


def device(kind: str, tie: bool = False, **params):
    """The laygo2 template of a kit device: device('nmos', w='1u', l='0.13u', ng='2')."""
    return _device(kind, tuple(sorted((k, str(v)) for k, v in params.items())), tie)


def device_box(template, layer: str):
    """Bounding boxes of one layer of a device template's cell (e.g. 'Activ.drawing')."""
    ly, cell = pcell.load(*_split(template))
    return _boxes(cell, ly, layer)


def _split(template):
    # cellname -> (kind, params, tie): kept on the template when made
    return _REGISTRY[template.cellname]


_REGISTRY: dict = {}
_orig_device = _device


def _device_registered(kind, items, tie):
    t = _orig_device(kind, items, tie)
    _REGISTRY[t.cellname] = (kind, dict(items), tie)
    return t


_device = functools.lru_cache(maxsize=None)(_device_registered)


# ---- contacts and vias ------------------------------------------------------------

def _rect(x0, y0, x1, y1, layer, netname=None):
    from laygo2.object.physical import Rect
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=list(layer), netname=netname)


def via_rects(cx: int, cy: int, bottom: str = "Metal1", top: str = "Metal2", vertical_top: bool = True):
    """A single via between adjacent metals, centred at (cx, cy), with its landing pads.

    Pads meet the enclosure rules: on the lower metal V1.c on the sides and V1.c1 at the
    ends (along the wire), on the upper metal Mn.c / Mn.c1 the same way; the pad is long
    along the wire direction (vertical_top: the upper metal runs vertically).
    """
    # Vn_*/Mn_* are the kit's rules for every Via(n)/Metal(n) above Via1/Metal1.
    spec = {("Metal1", "Metal2"): ("Via1", "V1_a", "V1_c", "V1_c1", "Mn_c", "Mn_c1"),
            ("Metal2", "Metal3"): ("Via2", "Vn_a", "Vn_c", "Vn_c1", "Mn_c", "Mn_c1")}
    try:
        vname, a, c_lo, c1_lo, c_hi, c1_hi = spec[(bottom, top)]
    except KeyError:
        raise ValueError(f"via {bottom}->{top}: only Metal1->Metal2 and Metal2->Metal3 are defined") from None
    h = nm(a) // 2
    lo_x, lo_y = (nm(c_lo), nm(c1_lo)) if vertical_top else (nm(c1_lo), nm(c_lo))
    hi_x, hi_y = (nm(c_hi), nm(c1_hi)) if vertical_top else (nm(c1_hi), nm(c_hi))
    return [
        _rect(cx - h, cy - h, cx + h, cy + h, (vname, "drawing")),
        _rect(cx - h - lo_x, cy - h - lo_y, cx + h + lo_x, cy + h + lo_y, (bottom, "drawing")),
        _rect(cx - h - hi_x, cy - h - hi_y, cx + h + hi_x, cy + h + hi_y, (top, "drawing")),
    ]


def gate_contact_rects(cx: int, cy: int):
    """A poly contact centred at (cx, cy): Cont, GatPoly pad (Cnt.d), Metal1 pad (M1.c1)."""
    h = nm("Cnt_a") // 2
    p = h + nm("Cnt_d")
    m = h + nm("M1_c1")
    return [
        _rect(cx - h, cy - h, cx + h, cy + h, ("Cont", "drawing")),
        _rect(cx - p, cy - p, cx + p, cy + p, ("GatPoly", "drawing")),
        _rect(cx - m, cy - h, cx + m, cy + h, ("Metal1", "drawing")),
    ]


def _user_template(name, rect_func):
    from laygo2.object.physical import VirtualInstance
    from laygo2.object.template import UserDefinedTemplate

    def bbox(params):
        rs = rect_func(0, 0, **(params or {}))
        xy = np.array([r.xy for r in rs])
        return np.array([xy[:, 0, :].min(axis=0), xy[:, 1, :].max(axis=0)])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        rs = rect_func(0, 0, **(params or {}))
        return VirtualInstance(name=name, libname="coxpump", cellname=name_,
                               xy=np.array([0, 0]), native_elements={f"r{i}": r for i, r in enumerate(rs)},
                               shape=shape, pitch=pitch, unit_size=bbox(params)[1] - bbox(params)[0],
                               pins={}, transform=transform, params=params)

    name_ = name
    return UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins, generate_func=generate)


VIA12 = _user_template("via12", lambda cx, cy, **kw: via_rects(cx, cy, "Metal1", "Metal2", **kw))
VIA23 = _user_template("via23", lambda cx, cy, **kw: via_rects(cx, cy, "Metal2", "Metal3", **kw))
GATE_CONTACT = _user_template("gate_contact", lambda cx, cy, **kw: gate_contact_rects(cx, cy))


def gate_strap(instances, y: int):
    """Gate contacts for MOS instances whose fingers line up in x (e.g. the NMOS and PMOS
    of an inverter): a GatPoly bar from each instance's gate ends to the contact row at
    `y`, one Cont per finger (Cnt.d poly enclosure), and a Metal1 bar over them stretched
    to the Metal1 minimum area (M1.d). `y` must lie on a Metal1 track of the routing
    grid (coxpump.tech.grids): the bar is then reachable on grid from any Metal2 track
    crossing it. Returns (rects, metal1_bar_box).
    """
    from coxpump.tech import grids
    from coxpump.tech.rules import rule

    pitch = grids.derivation()["m1_pitch"]
    if y % pitch:
        raise ValueError(f"gate_strap: y={y} nm is not on a Metal1 track (pitch {pitch} nm)")
    xs = None
    ends = []
    gw = 0
    for inst in instances:
        gpins = [inst.pins[k] for k in sorted((k for k in inst.pins if k.startswith("g")), key=lambda k: int(k[1:]))]
        cx = [int(np.mean(p.xy[:, 0])) for p in gpins]
        if xs is not None and cx != xs:
            raise ValueError("gate_strap: the instances' gate fingers do not line up")
        xs = cx
        gw = int(abs(gpins[0].xy[1][0] - gpins[0].xy[0][0]))
        ylo = min(int(min(p.xy[:, 1])) for p in gpins)
        yhi = max(int(max(p.xy[:, 1])) for p in gpins)
        ends.append(yhi if yhi < y else ylo)      # the gate end facing the contact row
    pad_y = nm("Cnt_a") // 2 + nm("Cnt_d")
    pad_x = max(pad_y, gw // 2)
    y0, y1 = min(ends + [y - pad_y]), max(ends + [y + pad_y])
    rects = [_rect(xs[0] - pad_x, y0, xs[-1] + pad_x, y1, ("GatPoly", "drawing"))]
    for gx in xs:
        rects += [r for r in gate_contact_rects(gx, y) if r.layer[0] != "Metal1"]
    m1h = nm("Cnt_a") // 2 + nm("M1_c1")
    min_len = snap_up(rule("M1_d") * 1e6 / (2 * m1h))        # um2 -> nm2
    grow = snap_up(max(0, min_len - (xs[-1] - xs[0] + 2 * m1h)) / 2)
    box = (xs[0] - m1h - grow, y - m1h, xs[-1] + m1h + grow, y + m1h)
    rects.append(_rect(*box, ("Metal1", "drawing")))
    return rects, box
