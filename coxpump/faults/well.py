"""Planted faults on the isolated well's n-ring (issue 14), each in a scratch copy under
build/faults/<name>/, each caught by the kit LVS deck. The ring is compared through the
kit's ntap1 device (the text "well" on the ring's NWell; coxpump.tech.taps): before that,
the ring's net (and in the pair alone vss) carried no device, the deck purged it and every
one of these passed (checked on the same layouts without the text, against the schematic
without the tie). A strap from the ring to isow was caught before too (isow is compared
through the NMOS bulks), so it is not among them.

  pump_stage_nring_open            pump_stage with the Metal1-Metal4 via stack on the
                                   pair's n-ring removed: the ring no longer reaches vout
                                   (the Metal4 strap to the vout stack stays)       -> LVS
  cross_coupled_pair_nring_to_vss  cross_coupled_pair with a Metal1 strap from its n-ring
                                   to the substrate strip: the ring tied to the wrong
                                   net (vss)                                        -> LVS
  cross_coupled_pair_nring_unlabelled
                                   cross_coupled_pair with its nring label deleted
                                   (strict ports: the schematic's port has no pin)  -> LVS

Each fault edits the generated layout (klayout.db) here; the generators have no switch for
them. The planting functions are also used by tests/test_well_lvs.py.
"""
from __future__ import annotations

from pathlib import Path

from coxpump import env
from coxpump.faults import Fault

PAIR = "cross_coupled_pair"
STAGE = "pump_stage"
VIAS = ("Via1", "Via2", "Via3")


def _li(ly, name: str) -> int:
    from coxpump.tech import layers
    return ly.layer(*layers.gds_layer(name if "." in name else name + ".drawing"))


def _label(ly, metal: str, text: str):
    """(layer index, shape) of a port label on the top cell's metal text purpose."""
    li = _li(ly, f"{metal}.text")
    for s in ly.top_cell().shapes(li).each():
        if s.is_text() and s.text_string == text:
            return li, s
    raise ValueError(f"label {text} not found on {metal}.text")


def plant_stack_removed(ly):
    """pump_stage: delete the Via1..Via3 of the stack on the n-ring (the Metal pads stay)."""
    import klayout.db as db
    from coxpump.blocks import pump_stage
    (x, y), _ = pump_stage.nring_stack_spots({})
    spot = db.Box(x - 200, y - 200, x + 200, y + 200)
    top = ly.top_cell()
    gone = 0
    for v in VIAS:
        shapes = top.shapes(_li(ly, v))
        hit = [s for s in shapes.each() if spot.contains(s.bbox().center())]
        for s in hit:
            shapes.erase(s)
        gone += len(hit)
    if gone != len(VIAS):
        raise RuntimeError(f"pump_stage: expected one via of each of {VIAS} on the n-ring stack, found {gone}")
    return ly


def plant_ring_to_vss(ly):
    """cross_coupled_pair: a Metal1 strap up the n-ring's left side from its label, across
    the gap above the ring into the vss substrate strip: the ring tied to the wrong net."""
    import klayout.db as db
    _, ring = _label(ly, "Metal1", "nring")
    _, vss = _label(ly, "Metal1", "vss")
    x, y0, y1 = ring.text_pos.x, ring.text_pos.y, vss.text_pos.y
    ly.top_cell().shapes(_li(ly, "Metal1")).insert(db.Box(x - 80, y0, x + 80, y1))
    return ly


def plant_label_removed(ly):
    """cross_coupled_pair: the nring port label deleted (the ring and its "well" text stay)."""
    li, s = _label(ly, "Metal1", "nring")
    ly.top_cell().shapes(li).erase(s)
    return ly


def _write(name: str, cell: str, ly) -> Path:
    from coxpump.tech import gds
    return gds.write(ly, env.build_dir("faults", name) / f"{cell}.gds")


def lvs_of(name: str, cell: str, plant) -> tuple[bool, Path]:
    """(LVS verdict, run folder) of the cell's default layout with the fault planted."""
    from coxpump import layout
    from coxpump.verify.lvs import lvs, lvs_netlist
    gds = _write(name, cell, plant(layout.build(cell)))
    ok = lvs(gds, lvs_netlist(cell), cell, tag=f"fault_{name}")
    return ok, env.BUILD / "lvs" / f"fault_{name}"


def caught(name: str, cell: str, plant) -> bool:
    return not lvs_of(name, cell, plant)[0]


FAULTS = [
    Fault("pump_stage_nring_open", "LVS", lambda: caught("pump_stage_nring_open", STAGE, plant_stack_removed)),
    Fault("cross_coupled_pair_nring_to_vss", "LVS",
          lambda: caught("cross_coupled_pair_nring_to_vss", PAIR, plant_ring_to_vss)),
    Fault("cross_coupled_pair_nring_unlabelled", "LVS",
          lambda: caught("cross_coupled_pair_nring_unlabelled", PAIR, plant_label_removed)),
]
