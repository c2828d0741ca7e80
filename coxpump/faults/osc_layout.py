"""Planted fault in the oscillators' layout, in a scratch copy under build/faults/<name>/:

  ring_starve_drain_open   the ring's first NMOS starving-mirror device (MMNs1) with its
                           drain left unwired, so stage 1 gets no pull-down current -> LVS

The planting function is also used by tests/test_blocks_oscillators.py.
"""
from __future__ import annotations

from pathlib import Path

from coxpump import env
from coxpump.faults import Fault

CELL = "ring_oscillator"
STARVE_DEVICE = "MMNs1"


def plant(name: str = "ring_starve_drain_open") -> Path:
    from coxpump.blocks import ring_oscillator
    from coxpump.tech import gds
    ly = ring_oscillator.generate(_open_drain=STARVE_DEVICE)
    return gds.write(ly, env.build_dir("faults", name) / f"{CELL}.gds")


def starve_drain_open_caught(name: str = "ring_starve_drain_open") -> bool:
    from coxpump.verify.lvs import lvs, lvs_netlist
    gds = plant(name)
    return not lvs(gds, lvs_netlist(CELL), CELL, tag=f"fault_{name}")


FAULTS = [Fault("ring_starve_drain_open", "LVS", starve_drain_open_caught)]
