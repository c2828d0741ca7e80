"""Where the kit, the tools and the build folder are; every miss is one clear line.

All paths come from $PDK_ROOT and the repository itself: nothing machine-specific
is written here.
"""
from __future__ import annotations

import atexit
import contextlib
import fcntl
import os
import shutil
import sys
import tempfile
import threading
import time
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


REFERENCE_DIR = REPO.parent / "shared" / "reference"


def reference_doc(title: str, folder: Path | None = None) -> Path:
    """The reference document whose title (the 'document' column of the reference folder's
    index, its README) starts with `title`, e.g. "The client's statement of work". Documents
    are found by title, never by file name; a missing index or document is a SetupError."""
    folder = Path(folder) if folder else REFERENCE_DIR
    index = folder / "README.md"
    if not index.is_file():
        raise SetupError(f"reference index missing: {index} (the shared folder beside the repository)")
    for line in index.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) >= 2 and cells[1].lower().startswith(title.lower()):
            path = folder / cells[0].strip("`")
            if not path.is_file():
                raise SetupError(f"reference '{title}': the index names {path.name}, which is missing")
            return path
    raise SetupError(f"reference '{title}': no such document in {index}")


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


@contextlib.contextmanager
def file_lock(path: Path):
    """Hold an exclusive flock on `path` (made if missing) for the block: threads and
    processes of the same build that take the same lock run the block one at a time. The
    kernel releases it if the holder dies."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def build_lock(name: str):
    """file_lock on build/locks/<name>: for a step that writes shared files of the build
    (a synthesised netlist that many benches include)."""
    return file_lock(BUILD / "locks" / name)


_HELD = threading.local()
SLOT_POLL_S = 0.05      # how often a waiting job looks for a free slot again (not a limit)


@contextlib.contextmanager
def slot():
    """One of cores() job slots shared by every process that runs tools for this build
    folder: pytest's workers, `make spec` and `make faults` started side by side never run
    more ngspice, DRC, LVS or extraction processes at once than there are cores. A slot is
    an flock on build/slots/<i> (released by the kernel if the holder dies). A thread that
    holds a slot and starts another tool inside it (extraction runs the LVS deck) does not
    take a second one, so nested calls cannot deadlock."""
    if getattr(_HELD, "depth", 0):
        _HELD.depth += 1
        try:
            yield
        finally:
            _HELD.depth -= 1
        return
    folder = build_dir("slots")
    fh = None
    while fh is None:
        for i in range(cores()):
            f = open(folder / str(i), "a")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            fh = f
            break
        else:
            time.sleep(SLOT_POLL_S)
    _HELD.depth = 1
    try:
        yield
    finally:
        _HELD.depth = 0
        fcntl.flock(fh, fcntl.LOCK_UN)
        fh.close()


def parallel(fn, items: list, workers: int | None = None) -> list:
    """fn over items in threads, one per core this process may use (order kept). Each
    job runs its tool as a subprocess inside a slot (`slot()`), which caps the tool
    processes of every process of this build at cores(), so nested pools and processes
    side by side cannot oversubscribe."""
    from concurrent.futures import ThreadPoolExecutor
    items = list(items)
    n = max(1, min(len(items) or 1, workers or cores()))
    if n == 1:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(fn, items))


def aside_path(path: Path) -> Path:
    """A private name beside `path` (this process and thread), to write to before renaming."""
    return path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")


def copy_atomic(src: Path, dst: Path) -> Path:
    """Copy src to dst in one step (a private copy renamed into place): another process of
    the same build reading dst meanwhile sees the old file or the new one, never half."""
    dst = Path(dst)
    tmp = aside_path(dst)
    shutil.copyfile(src, tmp)
    os.replace(tmp, dst)
    return dst


def write_atomic(path: Path, data) -> Path:
    """Write text or bytes to `path` in one step (see copy_atomic)."""
    path = Path(path)
    tmp = aside_path(path)
    if isinstance(data, bytes):
        tmp.write_bytes(data)
    else:
        tmp.write_text(data)
    os.replace(tmp, path)
    return path


def build_dir(*parts: str) -> Path:
    p = BUILD.joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p
