"""The start-up counter: Icarus bench on the RTL, Yosys mapping to sg13g2_stdcell for the
typ/slow/fast liberty files, the same bench on the mapped netlist, the SPICE conversion.
The bench must fail on a netlist mapped for another terminal count (planted fault)."""
import re

import pytest

from coxpump.sim import counter


def test_rtl_bench_passes():
    assert counter.simulate_rtl(tc=48)


def test_rtl_bench_other_count_passes():
    assert counter.simulate_rtl(tc=5)


@pytest.mark.parametrize("corner", sorted(counter.LIBERTY))
def test_mapped_netlist_passes_bench(corner):
    m = counter.synthesize(corner, 48)
    assert m.cells > 5 and m.area_um2 > 0
    assert counter.simulate_rtl(tc=48, netlist=m.verilog)


def test_bench_catches_wrong_terminal_count():
    m = counter.synthesize("typ", 47)
    assert not counter.simulate_rtl(tc=48, bench_tc=48, netlist=m.verilog)


def test_spice_netlist_uses_kit_cells_with_supplies():
    p = counter.spice_netlist("typ", 48)
    text = p.read_text()
    assert ".subckt counter clk rst_n done vdd vss" in text
    inst = [l for l in text.splitlines() if l.startswith("X")]
    assert inst and all(re.search(r" vdd vss sg13g2_\w+$", l) for l in inst)
    assert ".subckt sg13g2_" not in text.lower()      # referenced from $PDK_ROOT, never copied


def test_bad_input():
    with pytest.raises(ValueError, match="corner"):
        counter.synthesize("nominal")
    with pytest.raises(ValueError, match="tc"):
        counter.synthesize("typ", 1)
