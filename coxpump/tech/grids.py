"""Placement and routing grids for SG13G2, pitches derived from the kit's rules.

All numbers in nm. Rule values come from the kit (coxpump.tech.rules); the derivation
of each pitch is computed below and the pitch chosen is the kit standard-cell pitch
(sg13g2_stdcell LEF: Metal1 0.42 horizontal, Metal2 0.48 vertical, site 0.48 x 3.78)
when that pitch is at least the derived minimum, so our cells abut the kit's cells and
share their tracks. `derivation()` returns the numbers; tests check pitch >= minimum.

Metal1 (horizontal tracks):
    a track may carry a Via1: its Metal1 pad is V1.a + 2*V1.c wide; a neighbour track at
    M1.b from it:   min pitch = V1.a + 2*V1.c + M1.b = 0.19 + 0.02 + 0.18 = 0.39  -> 0.42
Metal2 (vertical tracks):
    Via1 pads on neighbours: Metal2 pad V1.a + 2*Mn.c = 0.20 (= Mn.a), space Mn.b 0.21
    and vias on neighbours V1.a + V1.b = 0.41:  min pitch = max(0.41, 0.41) -> 0.48
Metal3 (horizontal): same rules as Metal2 (Vn/Mn) -> 0.41 -> 0.42 (on the Metal1 tracks)
Placement: x on the Metal2 pitch (0.48), y on the Metal1 pitch (0.42): a template whose
    bbox is a multiple of both keeps every neighbour's tracks aligned.
MOS gate pitch inside a device: the PCell's contact column pitch is l + 0.38 (Cnt.a 0.16
    + 2 * Cnt.f 0.11; 0.51 at l = 0.13); it is not a Metal2 multiple, so device terminals
    are reached by stripes/pads from the device (templates), not forced onto tracks.
"""
from __future__ import annotations

import functools

import numpy as np

from coxpump.tech.rules import nm

STDCELL_M1_PITCH = 420
STDCELL_M2_PITCH = 480


def derivation() -> dict:
    m1_min = nm("V1_a") + 2 * nm("V1_c") + nm("M1_b")
    m2_min = max(nm("V1_a") + 2 * nm("Mn_c") + nm("Mn_b"), nm("V1_a") + nm("V1_b"))
    m3_min = max(nm("Vn_a") + 2 * nm("Mn_c") + nm("Mn_b"), nm("Vn_a") + nm("Vn_b"))
    d = {
        "m1_pitch_min": m1_min, "m1_pitch": STDCELL_M1_PITCH,
        "m2_pitch_min": m2_min, "m2_pitch": STDCELL_M2_PITCH,
        "m3_pitch_min": m3_min, "m3_pitch": STDCELL_M1_PITCH,
        "m1_width": nm("M1_a"), "m2_width": nm("Mn_a"), "m3_width": nm("Mn_a"),
        "place_x": STDCELL_M2_PITCH, "place_y": STDCELL_M1_PITCH,
    }
    for k in ("m1", "m2", "m3"):
        if d[f"{k}_pitch"] < d[f"{k}_pitch_min"]:
            raise ValueError(f"{k} pitch {d[f'{k}_pitch']} nm is below its rule minimum {d[f'{k}_pitch_min']} nm")
    return d


def snap(v: int, pitch: int, up: bool = True) -> int:
    """The grid point at or above (up) / below v."""
    q = -(-v // pitch) if up else v // pitch
    return int(q * pitch)


@functools.lru_cache(maxsize=None)
def placement_grid():
    from laygo2.object.grid import OneDimGrid, PlacementGrid

    d = derivation()
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="place_x", scope=[0, d["place_x"]], elements=[0]),
                         hgrid=OneDimGrid(name="place_y", scope=[0, d["place_y"]], elements=[0]))


@functools.lru_cache(maxsize=None)
def routing_grid(name: str = "m2m1"):
    """'m2m1': Metal2 vertical / Metal1 horizontal; 'm2m3': Metal2 vertical / Metal3 horizontal."""
    from laygo2.object.grid import CircularMapping as CM
    from laygo2.object.grid import CircularMappingArray as CMA
    from laygo2.object.grid import OneDimGrid, RoutingGrid
    from coxpump.tech.templates import VIA12, VIA23

    d = derivation()
    if name == "m2m1":
        hname, hpitch, hw, via = "Metal1", d["m1_pitch"], d["m1_width"], VIA12
    elif name == "m2m3":
        hname, hpitch, hw, via = "Metal3", d["m3_pitch"], d["m3_width"], VIA23
    else:
        raise ValueError(f"routing grid '{name}' is not one of m2m1, m2m3")
    vw = d["m2_width"]
    # Line ends are extended by the endcap enclosure so that a via at a wire end stays legal.
    ext = nm("Mn_c1") + nm("V1_a") // 2
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, d["m2_pitch"]], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, hpitch], elements=[0]),
        vwidth=CM([vw]), hwidth=CM([hw]),
        vextension=CM([ext]), hextension=CM([ext]),
        vextension0=CM([ext]), hextension0=CM([ext]),
        vlayer=CM([["Metal2", "drawing"]], dtype=object),
        hlayer=CM([[hname, "drawing"]], dtype=object),
        pin_vlayer=CM([["Metal2", "pin"]], dtype=object),
        pin_hlayer=CM([[hname, "pin"]], dtype=object),
        viamap=CMA(elements=np.array([[via]]), dtype=object),
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
        primary_grid="horizontal",
    )
