"""coxpump_top layout (clock_source + charge_pump): the finished tile clean on the full
deck including density, LVS against cells/coxpump_top, the reducer's guard ring inside it."""
from coxpump.blocks import coxpump_top
from coxpump.verify import ring_check

from _blocks_common import drc_clean, gds_of, lvs_match

CELL = "coxpump_top"


def test_finished_tile_drc_with_density():
    drc_clean(CELL, coxpump_top.finished_tile(), tag="tile", density=True)


def test_lvs_and_ring():
    gds = gds_of(CELL)
    lvs_match(CELL, gds)
    assert ring_check.check(gds, "clock_reducer", top=CELL).ok
