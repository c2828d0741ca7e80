"""Planted faults. Each module here defines FAULTS: a list of Fault.

A fault plants its error in a scratch copy under build/faults/<name>/ and runs the
check that must catch it; `check()` returns True when the check failed as it should.
`make faults` runs them all (coxpump.verify.faults).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable


@dataclass
class Fault:
    name: str
    caught_by: str                 # "DRC", "LVS", "spec vce_state11", "ring check", ...
    check: Callable[[], bool]      # True = the check caught the fault
