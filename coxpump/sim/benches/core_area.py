"""core_area row: the pump core's area measured from its layout.

The charge_pump generator (coxpump.blocks.charge_pump: stages, bypass switch and level
shifter, reducer in its ring, drivers, glue logic and counter) is run and the area of
its prBoundary (189/0, drawn over the cell's whole extent) is the figure. The same
number holds for both views: extraction does not move shapes.
"""
from __future__ import annotations

from coxpump.spec.results import Row

BLOCK = "charge_pump"


def measure_mm2(layout=None) -> float:
    """prBoundary area of the charge_pump top cell in mm2 (ValueError if it has none)."""
    import klayout.db as kdb
    if layout is None:
        from coxpump import layout as lay
        layout = lay.build("charge_pump")
    top = layout.cell("charge_pump")
    li = layout.find_layer(189, 0)
    if top is None or li is None:
        raise ValueError("charge_pump layout has no prBoundary (189/0)")
    reg = kdb.Region(top.begin_shapes_rec(li)).merged()
    if reg.is_empty():
        raise ValueError("charge_pump layout has no prBoundary (189/0)")
    return reg.area() * layout.dbu ** 2 / 1e6


def run_on(layout=None, view: str = "schematic") -> Row:
    """The core_area row of a charge_pump layout (default: the generator's)."""
    return Row(block=BLOCK, parameter="core_area", measured=round(measure_mm2(layout), 6), unit="mm2",
               view=view, corner="layout", temp_c=27.0, vdd_v=1.2)


def run(quick: bool, view: str) -> list[Row]:
    return [run_on(view=view)]
