"""counter layout: the Yosys-mapped netlist placed and routed; DRC, LVS against the
mapped netlist with the kit's standard-cell CDL."""
import pytest

from coxpump.blocks import counter

from _blocks_common import drc_clean_batched, gds_of, lvs_match

CELL = "counter"


def test_drc_and_lvs():
    drc_clean_batched(CELL)
    lvs_match(CELL, gds_of(CELL))


def test_bad_input():
    with pytest.raises(ValueError, match="tc"):
        counter.check_params({"tc": 1})
    with pytest.raises(ValueError, match="row_um"):
        counter.check_params({"row_um": 2.0})
