"""Planted faults. Each module here defines FAULTS: a list of Fault.

A fault plants its error in a scratch copy under build/faults/<name>/ and runs the
check that must catch it; `check()` returns True when the check failed as it should.
A fault planted one least step past a limit has a `twin` at the limit itself (just inside
it where the limit itself fails, as Ant.b's ratio >= 200):
`twin()` returns True when the same check passes it (coxpump/faults/layout_edges.py).
A fault caught by a spec row names the row and the corner (`row`, `corner`); its twin is the
intact design under the same check at that corner: a fault is caught only by a figure the
intact design passes (tests/test_sow_items.py holds every such fault against the shortfall
list: the intact design must not be listed as failing there).
`make faults` runs them all (coxpump.verify.faults).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable, Optional


@dataclass
class Fault:
    name: str
    caught_by: str                 # "DRC", "LVS", "spec vce_state11", "ring check", ...
    check: Callable[[], bool]      # True = the check caught the fault
    twin: Optional[Callable[[], bool]] = None   # True = the check passed the twin at the limit
    row: str = ""                  # the spec row that catches it (spec-caught faults)
    corner: str = ""               # where: "ss/wcs/wcs -40C 1.08V"


def write(name: str, cell: str, ly):
    """Write a planted layout to build/faults/<name>/<cell>.gds; return the path."""
    from coxpump import env
    from coxpump.tech import gds
    return gds.write(ly, env.build_dir("faults", name) / f"{cell}.gds")


def layer(ly, name: str) -> int:
    """The layer index of a kit layer by name ('Activ' is its drawing purpose)."""
    from coxpump.tech import layers
    return ly.layer(*layers.gds_layer(name if "." in name else name + ".drawing"))


def cut(cell, ly, region, names) -> None:
    """Remove `region` from the shapes of `cell` itself on each named layer."""
    import klayout.db as kdb
    for name in names:
        li = layer(ly, name)
        reg = kdb.Region(cell.shapes(li)) - region
        cell.shapes(li).clear()
        cell.shapes(li).insert(reg)


def drc_rules(tag: str) -> dict:
    """{rule: count} of a DRC run folder's summary (build/drc/<tag>/summary.txt)."""
    from coxpump import env
    text = (env.BUILD / "drc" / tag / "summary.txt").read_text()
    return {k.strip(): int(v) for k, v in (line.rsplit(":", 1) for line in text.splitlines() if line.strip())}
