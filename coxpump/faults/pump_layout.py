"""Planted faults in the pump core's layout (charge_pump), each in a scratch copy under
build/faults/<name>/, each caught by the check that must catch it:

  pump_bypass_drain_open     the bypass switch Ma's drain left unwired (its stripes
                             joined only to each other, not to vdd)          -> LVS
  pump_reducer_ring_deleted  the p+ guard ring around the clock reducer left out
                                                                             -> ring check
  pump_mim_via_space_cut     in every stage, C1's bottom-plate TopVia1 pad at 0.3 um from
                             its MIM (MIM.e asks 0.6)                        -> DRC (MIM.e)

The planting functions are also used by tests/test_blocks_charge_pump.py.
"""
from __future__ import annotations

from pathlib import Path

from coxpump import env
from coxpump.faults import Fault

CELL = "charge_pump"


def plant(name: str, **fault) -> Path:
    """The charge_pump GDS with one planted fault, under build/faults/<name>/."""
    from coxpump.blocks import charge_pump
    from coxpump.tech import gds
    ly = charge_pump.generate(**fault)
    return gds.write(ly, env.build_dir("faults", name) / f"{CELL}.gds")


def bypass_drain_open_caught(name: str = "pump_bypass_drain_open") -> bool:
    from coxpump.verify.lvs import lvs, lvs_netlist
    gds = plant(name, _bypass_drain_open=True)
    return not lvs(gds, lvs_netlist(CELL), CELL, tag=f"fault_{name}")


def ring_deleted_caught(name: str = "pump_reducer_ring_deleted") -> bool:
    from coxpump.verify import ring_check
    gds = plant(name, _no_ring=True)
    res = ring_check.check(gds, "clock_reducer", top=CELL)
    return not res.ok


def mim_via_cut_caught(name: str = "pump_mim_via_space_cut") -> bool:
    from coxpump.verify.drc import drc
    gds = plant(name, _mim_via_cut=True)
    n = drc(gds, CELL, tag=f"fault_{name}")
    summary = (env.BUILD / "drc" / f"fault_{name}" / "summary.txt").read_text()
    return n > 0 and any(line.startswith("MIM.e:") for line in summary.splitlines())


FAULTS = [
    Fault("pump_bypass_drain_open", "LVS", bypass_drain_open_caught),
    Fault("pump_reducer_ring_deleted", "ring check", ring_deleted_caught),
    Fault("pump_mim_via_space_cut", "DRC (MIM.e)", mim_via_cut_caught),
]
