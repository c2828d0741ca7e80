"""Planted faults. Each module here defines FAULTS: a list of Fault.

A fault plants its error in a scratch copy under build/faults/<name>/ and runs the
check that must catch it; `check()` returns True when the check failed as it should.
A fault planted one least step past a limit has a `twin` at the limit itself:
`twin()` returns True when the same check passes it (coxpump/faults/layout_edges.py).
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
