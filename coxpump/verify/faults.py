"""`make faults`: run every planted fault of coxpump/faults/*.py and say who caught it.

Prints `FAULT name: caught by X` or `FAULT name: MISSED`; for a fault planted one step
past a limit, also its twin at the limit: `TWIN name: passes X` or `TWIN name: FAILS X`
(a gate that fails its twin stands in the wrong place). Exit status non-zero if any
fault is missed or any twin fails."""
from __future__ import annotations

import importlib
import pkgutil
import sys
import time

import coxpump.faults as faults_pkg


def all_faults(only: str = ""):
    out = []
    for mod in sorted(pkgutil.iter_modules(faults_pkg.__path__), key=lambda m: m.name):
        m = importlib.import_module(f"coxpump.faults.{mod.name}")
        out.extend(getattr(m, "FAULTS", []))
    if only:
        out = [f for f in out if only in f.name]
    return out


def main(argv=None) -> int:
    only = (argv or sys.argv[1:] or [""])[0]
    missed = 0
    found = all_faults(only)
    if not found:
        print("no planted faults registered")
        return 1
    for f in found:
        t0 = time.monotonic()
        try:
            caught = bool(f.check())
            err = ""
        except Exception as e:  # a crash of the check is not a catch
            caught, err = False, f" ({type(e).__name__}: {e})"
        took = f"  [{time.monotonic() - t0:.0f} s]"
        if caught:
            print(f"FAULT {f.name}: caught by {f.caught_by}{took}", flush=True)
        else:
            missed += 1
            print(f"FAULT {f.name}: MISSED{err}{took}", flush=True)
        if f.twin is not None:
            t0 = time.monotonic()
            try:
                passed, err = bool(f.twin()), ""
            except Exception as e:
                passed, err = False, f" ({type(e).__name__}: {e})"
            took = f"  [{time.monotonic() - t0:.0f} s]"
            missed += not passed
            print(f"TWIN {f.name}: {'passes' if passed else 'FAILS'} {f.caught_by}{err}{took}",
                  flush=True)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
