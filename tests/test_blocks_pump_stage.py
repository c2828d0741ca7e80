"""pump_stage layout: DRC and LVS against cells/pump_stage, byte-identical GDS, bad input."""
import pytest

from coxpump import layout
from coxpump.blocks import pump_stage

from _blocks_common import drc_clean_batched, gds_of, lvs_match

CELL = "pump_stage"


def test_drc_and_lvs():
    drc_clean_batched(CELL)
    lvs_match(CELL, gds_of(CELL))


def test_deterministic(tmp_path):
    a = layout.write(CELL, {}, tmp_path / "a.gds").read_bytes()
    b = layout.write(CELL, {}, tmp_path / "b.gds").read_bytes()
    assert a == b


def test_port_spots_inside_cell():
    ly = layout.build(CELL)
    bb = ly.cell(CELL).bbox()
    for port, (x, y) in pump_stage.port_spots({}).items():
        assert bb.left < x < bb.right and bb.bottom < y < bb.top, port


@pytest.mark.parametrize("params, word", [({"cap_um": 10.0}, "cap_um"), ({"wn_um": 4.003}, "wn_um"),
                                          ({"bogus": 1}, "bogus")])
def test_bad_input(params, word):
    with pytest.raises(ValueError, match=word):
        pump_stage.check_params(params)
