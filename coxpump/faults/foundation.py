"""Planted layout faults on the inverter driver (default size), each in a scratch copy
under build/faults/<name>/, each caught by the kit deck that must catch it:

  inverter_short_in_vss   a Metal1 strap from the vss rail up to the 'in' bar   -> LVS
  inverter_open_drain     the Metal2 joining the NMOS drain to 'out' cut        -> LVS
  inverter_m1_space_cut   a Metal1 island 0.10 um beside the 'in' bar
                          (M1.b asks 0.18)                                      -> DRC (M1.b)

The planting functions are also used by tests/test_verify.py.
"""
from __future__ import annotations

from pathlib import Path

from coxpump import env
from coxpump.faults import Fault

CELL = "inverter_driver"


def _layout():
    from coxpump import layout
    return layout.build(CELL)


def _boxes(ly, name):
    import klayout.db as db
    from coxpump.tech import layers
    li = ly.layer(*layers.gds_layer(name))
    top = ly.top_cell()
    return li, top, db.Region(top.shapes(li))


def _label_box(ly, layer_text: str, layer_draw: str, label: str):
    """The merged drawn polygon that carries a port label."""
    import klayout.db as db
    from coxpump.tech import layers
    top = ly.top_cell()
    lt = ly.layer(*layers.gds_layer(layer_text))
    for s in top.shapes(lt).each():
        if s.is_text() and s.text_string == label:
            pt = s.text_pos
            _, _, reg = _boxes(ly, layer_draw)
            for poly in reg.merged().each():
                if poly.bbox().contains(pt):
                    return poly.bbox()
    raise ValueError(f"label {label} not found on {layer_text}")


def _label_point(ly, layer_text: str, label: str):
    from coxpump.tech import layers
    lt = ly.layer(*layers.gds_layer(layer_text))
    for s in ly.top_cell().shapes(lt).each():
        if s.is_text() and s.text_string == label:
            return s.text_pos
    raise ValueError(f"label {label} not found on {layer_text}")


def plant_short(ly):
    """Metal1 from the vss rail (its label sits mid-rail) up into the 'in' bar."""
    import klayout.db as db
    inb = _label_box(ly, "Metal1.text", "Metal1.drawing", "in")
    vss_y = _label_point(ly, "Metal1.text", "vss").y
    li, top, _ = _boxes(ly, "Metal1.drawing")
    top.shapes(li).insert(db.Box(inb.left, vss_y, inb.left + 160, inb.bottom + 50))
    return ly


def plant_open(ly):
    """Cut the Metal2 between the NMOS drain via and the 'out' bar."""
    import klayout.db as db
    out_y = _label_point(ly, "Metal2.text", "out").y   # mid 'out' bar (0.20 tall)
    li, top, reg = _boxes(ly, "Metal2.drawing")
    bb = reg.bbox()
    cut = db.Box(bb.left, out_y - 100 - 150, bb.right, out_y - 100 - 10)
    new = reg - db.Region(cut)
    top.shapes(li).clear()
    top.shapes(li).insert(new)
    return ly


def plant_space_cut(ly, gap: int = 100):
    """A Metal1 island 0.4 um long, `gap` nm right of the 'in' bar."""
    import klayout.db as db
    inb = _label_box(ly, "Metal1.text", "Metal1.drawing", "in")
    li, top, _ = _boxes(ly, "Metal1.drawing")
    top.shapes(li).insert(db.Box(inb.right + gap, inb.bottom, inb.right + gap + 400, inb.top))
    return ly


def _write(name: str, ly) -> Path:
    from coxpump.tech import gds
    folder = env.build_dir("faults", name)
    return gds.write(ly, folder / f"{CELL}.gds")


def _lvs_catches(name: str, plant) -> bool:
    from coxpump.verify.lvs import lvs
    from coxpump.verify.netlist import netlist
    gds = _write(name, plant(_layout()))
    return not lvs(gds, netlist(CELL, cdl=True), CELL, tag=f"fault_{name}")


def _drc_catches(name: str, plant, rule: str) -> bool:
    from coxpump.verify.drc import drc
    gds = _write(name, plant(_layout()))
    n = drc(gds, CELL, tag=f"fault_{name}")
    summary = (env.BUILD / "drc" / f"fault_{name}" / "summary.txt").read_text()
    return n > 0 and any(line.startswith(f"{rule}:") for line in summary.splitlines())


FAULTS = [
    Fault("inverter_short_in_vss", "LVS", lambda: _lvs_catches("inverter_short_in_vss", plant_short)),
    Fault("inverter_open_drain", "LVS", lambda: _lvs_catches("inverter_open_drain", plant_open)),
    Fault("inverter_m1_space_cut", "DRC (M1.b)",
          lambda: _drc_catches("inverter_m1_space_cut", plant_space_cut, "M1.b")),
]
