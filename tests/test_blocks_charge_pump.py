"""charge_pump layout: the finished tile (with fill) clean on the full deck including
density, LVS against cells/charge_pump (hierarchical: stages and reducer as cells, the
counter against its Yosys netlist), the reducer's guard ring, the area row, and the
layout faults of coxpump.faults.pump_layout caught."""
import klayout.db as kdb
import pytest

from coxpump import layout
from coxpump.blocks import charge_pump
from coxpump.faults import pump_layout
from coxpump.sim.benches import core_area
from coxpump.verify import ring_check

from _blocks_common import drc_clean, gds_of, lvs_match

CELL = "charge_pump"


@pytest.fixture(scope="module")
def gds():
    return gds_of(CELL)


def test_finished_tile_drc_with_density():
    drc_clean(CELL, charge_pump.finished_tile(), tag="tile", density=True)


def test_lvs(gds):
    lvs_match(CELL, gds)


def test_reducer_ring(gds):
    assert ring_check.check(gds, "clock_reducer", top=CELL).ok


def test_core_area(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    a = core_area.measure_mm2(ly)
    bb = ly.cell(CELL).bbox()
    assert a >= bb.width() * bb.height() * 1e-12 * 0.999    # the prBoundary covers the cell
    assert a <= 0.06


def test_core_area_refuses_missing_boundary():
    ly = layout.build("pump_stage")
    with pytest.raises(ValueError, match="prBoundary"):
        core_area.measure_mm2(ly)


def test_bypass_drain_open_is_caught():
    assert pump_layout.bypass_drain_open_caught("test_pump_bypass_drain_open")


def test_ring_deleted_is_caught():
    assert pump_layout.ring_deleted_caught("test_pump_reducer_ring_deleted")


def test_deterministic(tmp_path):
    a = layout.write(CELL, {}, tmp_path / "a.gds").read_bytes()
    b = layout.write(CELL, {}, tmp_path / "b.gds").read_bytes()
    assert a == b


def test_bad_input():
    with pytest.raises(ValueError, match="row_um"):
        charge_pump.check_params({"row_um": 5.0})
    with pytest.raises(ValueError, match="bogus"):
        charge_pump.check_params({"bogus": 1})
