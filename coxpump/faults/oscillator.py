"""Planted fault: the ring oscillator's starving mirror mis-sized.

A scratch copy of cells/ring_oscillator/ring_oscillator.sch under build/faults/ gets its
starving transistors (MNs1..5, MPs1..5: the mirror outputs that set the stage current)
4x wider, so each stage runs on 4x the current and the ring about 4x too fast. The copy
is netlisted with xschem and run through the same bench and spec row as `make spec`
(osc_frequency_ring at typical, short form); the fault is caught when that row fails.
"""
from __future__ import annotations

from coxpump import env
from coxpump.faults import Fault
from coxpump.sim import corners
from coxpump.spec.results import Row

CELL = "ring_oscillator"
ROW_ID = "osc_frequency_ring"
STAGES = 5
WIDTH_FACTOR = 4.0


def _stage_widths(text: str) -> dict:
    """The starving devices and their mis-sized width, read from the schematic text."""
    import re
    changes = {}
    for kind in ("MNs", "MPs"):
        for k in range(1, STAGES + 1):
            name = f"{kind}{k}"
            m = re.search(rf"name={name}\nl=\S+\nw=([0-9.]+)u", text)
            if not m:
                raise env.SetupError(f"fault: {name} not found in {CELL}.sch")
            changes[name] = {"w": f"{float(m.group(1)) * WIDTH_FACTOR:g}u"}
    return changes


def planted_netlist():
    """Write the mis-sized schematic and netlist it; return the netlist path."""
    from coxpump.verify import netlist as nl

    src = nl.schematic(CELL)
    text = src.read_text()
    folder = env.build_dir("faults", "osc_starving_mirror")
    sch = folder / f"{CELL}.sch"
    sch.write_text(nl.substitute(text, _stage_widths(text)))
    (folder / f"{CELL}.sym").write_text(src.with_suffix(".sym").read_text())
    return nl.xschem_netlist(sch, folder / f"{CELL}.spice", nl._rcfile())


def frequency_row(netlist, tag: str = "fault_planted") -> Row:
    from coxpump.sim.benches import oscillators as osc
    c = corners.TYPICAL
    m = osc.measure(CELL, c, netlist, osc.SHORT, tag=tag)
    return Row(block=CELL, parameter=ROW_ID, measured=m["freq"] / 1e6, unit="MHz", corner=c.name,
               temp_c=c.temp_c, vdd_v=c.vdd_v, decks=(m["deck"],))


def check() -> bool:
    """True when the spec row fails on the planted copy (the fault is caught)."""
    from coxpump.sizing import spec_table
    from coxpump.spec.run import judge

    spec = spec_table.load()
    row = frequency_row(planted_netlist())
    return not judge(row, spec["rows"][ROW_ID])


def intact_passes() -> bool:
    """The twin: the intact ring's schematic through the same check (typical)."""
    from coxpump.sizing import spec_table
    from coxpump.spec.run import judge
    from coxpump.sim.benches import oscillators as osc
    row = frequency_row(osc.cell_netlist(CELL, "schematic"), tag="fault_unplanted")
    return judge(row, spec_table.load()["rows"][ROW_ID])


FAULTS = [Fault(name="osc_starving_mirror_missized", caught_by=f"spec {ROW_ID} (tt/typ/typ 27C 1.2V)", check=check,
                twin=intact_passes, row=ROW_ID, corner="tt/typ/typ 27C 1.2V")]
