"""Layouts of the clock sources (ring_oscillator, relaxation_oscillator, clock_source):
kit DRC (no density: a cell, not a tile) and LVS against the schematics (pins and
sizes), byte-identical regeneration, the planted drain-open fault caught by LVS, and
bad input."""
import pytest

from coxpump import env, layout
from coxpump.blocks import ring_oscillator
from coxpump.faults import osc_layout
from coxpump.verify.lvs import lvs, lvs_netlist

from _blocks_common import drc_clean_batched, gds_of

CELLS = ["ring_oscillator", "relaxation_oscillator", "clock_source"]


def _gds(cell: str, tag: str = "default"):
    return layout.write(cell, {}, env.build_dir("test", cell) / f"{tag}.gds")


@pytest.mark.parametrize("cell", CELLS)
def test_drc_and_lvs(cell):
    drc_clean_batched(cell)          # the blocks' one DRC run (tests/_blocks_common.py)
    gds = gds_of(cell)
    run = f"test_{cell}_default"
    assert lvs(gds, lvs_netlist(cell), cell, tag=run), f"LVS {cell}: mismatch (build/lvs/{run})"


def test_byte_identical():
    a = _gds("ring_oscillator", "again_a").read_bytes()
    b = _gds("ring_oscillator", "again_b").read_bytes()
    assert a == b


def test_starve_drain_open_fails_lvs():
    assert osc_layout.starve_drain_open_caught("test_ring_starve_drain_open")


def test_bad_input():
    with pytest.raises(ValueError, match="row_um"):
        ring_oscillator.check_params({"row_um": 5.0})
    with pytest.raises(ValueError, match="rows_um"):
        ring_oscillator.check_params({"rows_um": 30.0})
    with pytest.raises(ValueError, match="MMNxx"):
        ring_oscillator.generate(_open_drain="MMNxx")
