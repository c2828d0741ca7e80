"""Planted antenna fault on the inverter driver (default size), caught by the kit's antenna
deck, which `make drc` runs on every cell (coxpump.verify.drc, --antenna):

  inverter_in_antenna_strap   a Metal3 strap joined through a Via1/Via2 stack to the
                              'in' bar (the four gates of the driver and nothing else:
                              no diffusion on the net), long enough that the cumulative
                              Metal1..Metal3 area is RATIO_PAST x the gate area, just
                              past the kit's Ant.b ratio (200)                      -> DRC (Ant.b)
                              and its twin, the strap shortened to RATIO_INSIDE x,
                              just inside the ratio, which must give no antenna error.

The strap is sized from the layout itself (gate area, the net's Metal1 and Metal2 as the
deck counts them: each layer's area on the net as joined up to that layer, over the
net's gate area), so the two cases sit on either side of the ratio by construction;
tests/test_antenna.py also reads the ratio the deck reports back.
Scratch copies under build/faults/<name>/.
"""
from __future__ import annotations

from pathlib import Path

from coxpump import env
from coxpump.faults import Fault, drc_rules

CELL = "inverter_driver"
NAME = "inverter_in_antenna_strap"
RATIO_PAST = 201.0        # x the gate area: just past Ant.b (200)
RATIO_INSIDE = 199.0      # the twin: just inside
EXT = 1000                # Metal1 from the 'in' bar's end out to the via stack (nm)
STRAP_W = 500             # Metal3 strap width (nm)
M2_PAD = (290, 500)       # Metal2 pad of the stack: 0.145 um2 >= Mn.d (0.144)
VIA = 190                 # Via1/Via2 (V1.a, Vn.a)


def _layout():
    from coxpump import layout
    return layout.build(CELL)


def _region(ly, name: str):
    import klayout.db as db
    from coxpump.tech import layers
    return db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*layers.gds_layer(name))))


def _in_net(ly):
    """(the 'in' bar's merged Metal1 polygon, the gates on it) of the driver."""
    import klayout.db as db
    from coxpump.tech import layers
    top = ly.top_cell()
    lt = ly.layer(*layers.gds_layer("Metal1.text"))
    pts = [s.text_pos for s in top.shapes(lt).each() if s.is_text() and s.text_string == "in"]
    if not pts:
        raise ValueError(f"{CELL}: no 'in' label on Metal1.text")
    p = pts[0]
    probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    m1 = _region(ly, "Metal1.drawing").merged().interacting(probe)
    poly = _region(ly, "GatPoly.drawing").merged().interacting(_region(ly, "Cont.drawing") & m1)
    gates = (_region(ly, "GatPoly.drawing") & _region(ly, "Activ.drawing")).interacting(poly)
    if m1.is_empty() or gates.is_empty():
        raise ValueError(f"{CELL}: the 'in' bar reaches no gate")
    return m1, gates


def plant_strap(ly, ratio: float):
    """Join a Metal3 strap to the 'in' bar, sized so that the net's cumulative
    Metal1..Metal3 area is `ratio` x its gate area; returns (layout, ratio as drawn)."""
    import klayout.db as db
    m1, gates = _in_net(ly)
    bar = m1.bbox()
    yc = (bar.bottom + bar.top) // 2 // 5 * 5
    xv = bar.left - EXT + 145
    top = ly.top_cell()
    from coxpump.tech import layers

    def box(layer, x0, y0, x1, y1):
        top.shapes(ly.layer(*layers.gds_layer(layer))).insert(db.Box(x0, y0, x1, y1))
    box("Metal1.drawing", xv - 145, yc - 145, bar.left + 10, yc + 145)
    box("Via1.drawing", xv - VIA // 2, yc - VIA // 2, xv + VIA // 2, yc + VIA // 2)
    box("Metal2.drawing", xv - M2_PAD[0] // 2, yc - M2_PAD[1] // 2, xv + M2_PAD[0] // 2, yc + M2_PAD[1] // 2)
    box("Via2.drawing", xv - VIA // 2, yc - VIA // 2, xv + VIA // 2, yc + VIA // 2)
    m1_now, _ = _in_net(ly)
    a_gate = gates.area()                         # dbu^2 (nm^2)
    a_m12 = m1_now.area() + M2_PAD[0] * M2_PAD[1]
    # the strap's length on the 5 nm grid, its right end 0.05 past the Via2 (Vn.c1)
    length = round((ratio * a_gate - a_m12) / STRAP_W / 5) * 5
    if length < 2 * M2_PAD[0]:
        raise ValueError(f"{CELL}: ratio {ratio} needs no strap (the net is at "
                         f"{a_m12 / a_gate:.1f} x without one)")
    box("Metal3.drawing", xv + 145 - length, yc - STRAP_W // 2, xv + 145, yc + STRAP_W // 2)
    return ly, (a_m12 + length * STRAP_W) / a_gate


def gate_count(ly) -> int:
    """Gate polygons on the 'in' net (each is one marker of a violated rule)."""
    return _in_net(ly)[1].count()


def write(ratio: float, tag: str) -> tuple[Path, float]:
    """The planted driver as build/faults/<tag>/inverter_driver.gds; (path, ratio as drawn)."""
    from coxpump.tech import gds
    ly, drawn = plant_strap(_layout(), ratio)
    return gds.write(ly, env.build_dir("faults", tag) / f"{CELL}.gds"), drawn


def rules_found(tag: str) -> dict:
    """{rule: count} of a DRC run folder's summary (coxpump.verify.drc)."""
    return drc_rules(tag)


def antenna_rules(found: dict) -> dict:
    return {k: v for k, v in found.items() if k.startswith("Ant.")}


def _caught() -> bool:
    """The strap just past the ratio gives Ant.b_Metal3."""
    from coxpump.verify.drc import drc
    past, _ = write(RATIO_PAST, NAME)
    drc(past, CELL, tag=f"fault_{NAME}")
    return "Ant.b_Metal3" in rules_found(f"fault_{NAME}")


def _twin() -> bool:
    """Its twin just inside the ratio gives no antenna error."""
    from coxpump.verify.drc import drc
    inside, _ = write(RATIO_INSIDE, f"{NAME}_twin")
    drc(inside, CELL, tag=f"fault_{NAME}_twin")
    return not antenna_rules(rules_found(f"fault_{NAME}_twin"))


FAULTS = [
    Fault(NAME, f"DRC (Ant.b_Metal3; strap {RATIO_PAST:g} x the gate area, twin {RATIO_INSIDE:g} x)",
          _caught, twin=_twin),
]
