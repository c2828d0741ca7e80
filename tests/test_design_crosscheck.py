"""The design rows, each measured a second, independent way:
  * pump_capacitance: the checker reads the schematic netlist (cap_cmim w, l of pump_stage x
    the stage count); here the same figure from the layout: every MIM plate drawn in the
    pump_stage cells placed in charge_pump, with the kit's area and fringe coefficients;
  * core_area: the checker reads the prBoundary; here the bounding box of every shape drawn.
Both must agree within 1 %; a doubled figure, or half of it, must not."""
from __future__ import annotations

import pytest

from coxpump import layout as lay
from coxpump.sim.benches import charge_pump as cp
from coxpump.sim.benches import core_area
from coxpump.tech.layers import gds_layer


def agree(a: float, b: float, rel: float = 0.01) -> bool:
    return abs(a - b) <= rel * abs(b)


def placements(top, name: str) -> int:
    """How many times cell `name` is placed under `top`, through the hierarchy."""
    n = 0
    for inst in top.each_inst():
        c = inst.cell
        n += inst.size() * (1 if c.name == name else placements(c, name))
    return n


def layout_pump_capacitance_pf(ly) -> float:
    import klayout.db as kdb
    stage = ly.cell("pump_stage")
    mim = ly.find_layer(*gds_layer("MIM.drawing"))
    total = 0.0
    for poly in kdb.Region(stage.begin_shapes_rec(mim)).merged().each():
        a, p = poly.area() * ly.dbu ** 2, poly.perimeter() * ly.dbu
        total += a * 1.5e-3 + p * 40e-6          # pF: the kit cap_cmim's 1.5 fF/um2 and 0.04 fF/um
    return total * placements(ly.cell("charge_pump"), "pump_stage")


@pytest.fixture(scope="module")
def pump_layout():
    return lay.build("charge_pump")


def test_pump_capacitance_from_the_layout_agrees_with_the_netlist(pump_layout):
    from coxpump.verify.netlist import netlist
    net = cp.pump_capacitance_pf(netlist("charge_pump"))
    drawn = layout_pump_capacitance_pf(pump_layout)
    print(f"pump capacitance: netlist {net:.4f} pF, layout {drawn:.4f} pF")
    assert placements(pump_layout.cell("charge_pump"), "pump_stage") == 4
    assert agree(net, drawn)
    assert not agree(2 * net, drawn) and not agree(net / 2, drawn)


def test_core_area_from_the_shapes_agrees_with_the_boundary(pump_layout):
    row = core_area.run_on(pump_layout)
    box = pump_layout.cell("charge_pump").dbbox()
    shapes_mm2 = box.width() * box.height() / 1e6
    print(f"core area: prBoundary {row.measured:.6f} mm2, bounding box of the shapes {shapes_mm2:.6f} mm2")
    assert agree(row.measured, shapes_mm2)
    assert not agree(2 * row.measured, shapes_mm2) and not agree(row.measured / 2, shapes_mm2)
