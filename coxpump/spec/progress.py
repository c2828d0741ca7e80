"""One line per finished bench job of `make spec`, so a long run shows that it moves.

`make spec` first asks every bench module for its job list (`jobs(quick, view)`) and says
how many jobs the run holds; each job that finishes then prints

    [k/N] charge_pump startup <corner>: t90 <us>, VCE00 <%>, margin <V> (<job s>; <min> in, ~<min> left)

(bench, job, corner, its figures, jobs done of the total, and a linear estimate of the time
left from the jobs done so far: high at first, since each bench starts its longest jobs
first). Jobs finish in any order on the cores there are; a job whose result came from the
store takes no time, and in `make test` a job also waits for cores that pytest's runs hold.
"""
from __future__ import annotations

import sys
import threading
import time

_LOCK = threading.Lock()
_STATE = {"total": 0, "done": 0, "t0": None}


def start(total: int) -> None:
    with _LOCK:
        _STATE.update(total=int(total), done=0, t0=time.monotonic())


def _minutes(s: float) -> str:
    return f"{s / 60:.0f} min" if s >= 90 else f"{s:.0f} s"


def line(bench: str, what: str, figures: str, seconds: float | None = None) -> str:
    """Count one finished job and return its progress line."""
    with _LOCK:
        _STATE["done"] += 1
        k, n, t0 = _STATE["done"], _STATE["total"], _STATE["t0"]
    took = f"{seconds:.0f} s; " if seconds is not None else ""
    if t0 is None or n <= 0:
        return f"[{k}] {bench} {what}: {figures} ({took.rstrip('; ')})"
    elapsed = time.monotonic() - t0
    left = elapsed / k * max(n - k, 0)
    width = len(str(n))
    return (f"[{k:>{width}}/{n}] {bench} {what}: {figures} "
            f"({took}{_minutes(elapsed)} in, ~{_minutes(left)} left)")


def done(bench: str, what: str, figures: str, seconds: float | None = None) -> None:
    print(line(bench, what, figures, seconds), flush=True)
    sys.stdout.flush()
