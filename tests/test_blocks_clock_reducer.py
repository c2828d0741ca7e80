"""clock_reducer layout: DRC, LVS (kit std cells against their CDL), the guard-ring
check passes with the ring and fails without it."""
import klayout.db as kdb
import pytest

from coxpump import env
from coxpump.blocks import clock_reducer
from coxpump.tech import gds as gdsw
from coxpump.verify import ring_check

from _blocks_common import drc_clean_batched, gds_of, lvs_match

CELL = "clock_reducer"


@pytest.fixture(scope="module")
def gds():
    return gds_of(CELL)


def test_drc_and_lvs(gds):
    drc_clean_batched(CELL)
    lvs_match(CELL, gds)


def test_ring_check(gds):
    assert ring_check.check(gds, CELL).ok


def test_ring_check_fails_without_ring(gds):
    """The ring is the Activ shape of the top cell that spans the whole cell: delete it
    (its Metal1, pSD and contacts are left; the check must still see no ring)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    li = ly.find_layer(1, 0)
    span = top.bbox().width() * 0.9
    keep = [s.polygon for s in top.shapes(li).each() if s.polygon.bbox().width() < span]
    assert len(keep) < top.shapes(li).size()
    top.shapes(li).clear()
    for p in keep:
        top.shapes(li).insert(p)
    out = gdsw.write(ly, env.build_dir("test", CELL) / "no_ring.gds")
    assert not ring_check.check(out, CELL).ok


def test_bad_input():
    with pytest.raises(ValueError, match="ring_margin_um"):
        clock_reducer.check_params({"ring_margin_um": 0.2})
