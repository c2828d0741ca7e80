"""Where the kit, the tools and the build folder are; every miss is one clear line.

All paths come from $PDK_ROOT and the repository itself: nothing machine-specific
is written here.
"""
from __future__ import annotations

import atexit
import os
import shutil
import sys
import tempfile
import threading
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
CELLS = REPO / "cells"
SPEC_YAML = REPO / "spec" / "coxpump.yaml"
PDK_NAME = "ihp-sg13g2"


class SetupError(RuntimeError):
    """A missing tool, kit file or bad parameter: the message is one line naming it."""


def die(msg: str, code: int = 2) -> None:
    print(f"error: {msg}", file=sys.stderr)
    raise SystemExit(code)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set (it must point at the folder holding ihp-sg13g2)")
    kit = Path(root) / PDK_NAME
    if not kit.is_dir():
        raise SetupError(f"PDK_ROOT={root} has no {PDK_NAME} folder")
    return kit


def kit_file(rel: str) -> Path:
    """A file inside $PDK_ROOT/ihp-sg13g2, checked to exist."""
    p = pdk_root() / rel
    if not p.exists():
        raise SetupError(f"kit file missing: $PDK_ROOT/{PDK_NAME}/{rel}")
    return p


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"tool not found on PATH: {name}")
    return path


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (klayout module, pandas, docopt)."""
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).exists():
        return exe
    return sys.executable


# The kit's PCell library, when it loads, writes some of its modules to
# <temp folder>/<module>_pre.py (a fixed name), imports them and deletes them: runs that
# share a temp folder delete each other's file (three `make pex` at once failed). So each
# load (coxpump.tech.pcell) and each tool run gets a folder of its own: a klayout started
# without -b runs the kit's autorun macro, which loads the library too. Under /tmp with
# short names, whatever TMPDIR says: Yosys' abc hangs with a long TMPDIR.
SHORT_TMP = "/tmp"
_PROCESS_TMP: dict = {}
_PROCESS_TMP_LOCK = threading.Lock()


def private_tmpdir() -> Path:
    """A new, empty temp folder of its own (about 25 characters), for one tool run or one
    load of the kit's PCell library; it lives in a folder of this process that is removed
    when the process exits."""
    with _PROCESS_TMP_LOCK:
        pid = os.getpid()
        if _PROCESS_TMP.get("pid") != pid:        # first call, or a forked child
            root = tempfile.mkdtemp(prefix="cxp", dir=SHORT_TMP)
            _PROCESS_TMP.update(pid=pid, root=root)
            atexit.register(_remove_process_tmp, pid, root)
        return Path(tempfile.mkdtemp(prefix="", dir=_PROCESS_TMP["root"]))


def _remove_process_tmp(pid: int, root: str) -> None:
    if os.getpid() == pid:                      # never a parent's folder from a forked child
        shutil.rmtree(root, ignore_errors=True)


def tool_env() -> dict:
    """Environment for ngspice, xschem and klayout: the kit, not the machine's default PDK,
    and a temp folder of this call's own (private_tmpdir)."""
    env = dict(os.environ)
    env["TMPDIR"] = str(private_tmpdir())
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["KLAYOUT_PATH"] = str(pdk_root() / "libs.tech" / "klayout")
    # ngspice links OpenMP and starts one thread per core otherwise; the run folder's
    # .spiceinit says so too (coxpump.sim.ngspice). One thread per run, one run per core.
    env["OMP_NUM_THREADS"] = "1"
    return env


def cores() -> int:
    """The cores this process may run on (taskset, cgroup cpusets): the number of parallel
    jobs. os.cpu_count() counts the machine's cores and ignores an affinity mask, so a run
    pinned to two cores of an eight-core machine would start eight jobs on two cores."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # not Linux
        return max(1, os.cpu_count() or 1)


def parallel(fn, items: list, workers: int | None = None) -> list:
    """fn over items in threads, one per core this process may use (order kept). Each
    job runs its tool as a subprocess; coxpump.sim.ngspice also caps the ngspice processes
    of the whole process at cores(), so nested pools cannot oversubscribe."""
    from concurrent.futures import ThreadPoolExecutor
    items = list(items)
    n = max(1, min(len(items) or 1, workers or cores()))
    if n == 1:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(fn, items))


def build_dir(*parts: str) -> Path:
    p = BUILD.joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p
