"""Results of DRC, LVS and extraction, kept under build/cache/ and reused by every later
run on the same inputs (pytest, `make spec`, `make faults`, `make verify` of one CI run
each read them instead of re-running the kit decks).

The key of a result is everything it depends on, by content:
  * the layout: the GDS bytes (a generator is deterministic, so the GDS is the generator's
    parameters and the source files that drew it; a planted fault is another GDS, so it
    gets its own result and its own run);
  * the netlist it is compared with: the CDL bytes (LVS, extraction);
  * the runner's options (top cell, density, deep mode, ...) and the runner's own source
    file, which turns the deck's output into the figures;
  * the kit's deck: every file of its folder (libs.tech/klayout/tech/drc or lvs), by content.
Change any of them and the key changes: the deck runs again.

A hit copies the stored run folder into the caller's run folder (logs, result databases,
extracted netlists: what the callers and a designer read there) and adds `cached.txt`
naming the key and the run folder that produced it. Nothing is ever stale by time: a
result is valid exactly as long as its inputs are the same bytes.

Entries are written to a private folder and renamed into place in one step, so threads
and processes that finish the same run at once never see half an entry. A caller holds
`exclusive(key)` from its look-up to its store: a second thread or process that wants the
same result meanwhile (pytest's workers, `make spec` beside pytest) waits for the first and
reads its result, so one input is run once per build folder, never twice at once.
"""
from __future__ import annotations

import contextlib
import hashlib
import os
import shutil
import tempfile
import threading
from pathlib import Path

from coxpump import env

ROOT_PARTS = ("cache",)
_DIGESTS: dict = {}
_LOCK = threading.Lock()
_BYPASS = threading.local()


@contextlib.contextmanager
def bypass():
    """Within this block (this thread) every result is made anew and stored again: for the
    tests that show that the same input gives the same output."""
    _BYPASS.on = True
    try:
        yield
    finally:
        _BYPASS.on = False


def root() -> Path:
    return env.build_dir(*ROOT_PARTS)


def file_digest(path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for block in iter(lambda: fh.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def tree_digest(folder: Path) -> str:
    """Digest of every file under `folder` (relative name and content), once per process."""
    folder = Path(folder)
    with _LOCK:
        if str(folder) in _DIGESTS:
            return _DIGESTS[str(folder)]
    h = hashlib.sha256()
    for p in sorted(q for q in folder.rglob("*") if q.is_file() and "__pycache__" not in q.parts):
        h.update(str(p.relative_to(folder)).encode() + b"\0" + file_digest(p).encode() + b"\0")
    d = h.hexdigest()
    with _LOCK:
        _DIGESTS[str(folder)] = d
    return d


def key(kind: str, files: dict, options: dict, deck_dir: str | None, runner: Path) -> str:
    """The key of one result: input files by content, options, the kit deck folder
    (relative to the kit; None for a tool that brings its own deck: say its version in
    `options`) and the runner's source file."""
    h = hashlib.sha256(kind.encode())
    for name in sorted(files):
        h.update(f"\0file {name} {file_digest(files[name])}".encode())
    for name in sorted(options):
        h.update(f"\0opt {name}={options[name]!r}".encode())
    if deck_dir is not None:
        h.update(f"\0deck {deck_dir} {tree_digest(env.pdk_root() / deck_dir)}".encode())
    h.update(f"\0runner {file_digest(runner)}".encode())
    h.update(f"\0python {env.kit_python()}".encode())
    return f"{kind}-{h.hexdigest()[:24]}"


def _entry(k: str) -> Path:
    return root() / k


@contextlib.contextmanager
def exclusive(k: str):
    """Hold result `k` for this caller (this thread) until the block ends: others that ask
    for the same key wait here (an flock on build/cache/.locks/<key>, released by the kernel
    if the holder dies), then find the result stored."""
    with env.file_lock(root() / ".locks" / k):
        yield


KEY_FILE = "cache_key.txt"


def fetch(k: str, run_dir: Path) -> bool:
    """Copy the stored result `k` into run_dir (emptied first); False when there is none.
    A run folder that already holds result `k` (its run or an earlier copy of it) is left
    as it is: another process of the same build may be reading it."""
    src = _entry(k)
    if getattr(_BYPASS, "on", False) or not (src / ".complete").exists():
        return False
    run_dir = Path(run_dir)
    origin = (src / ".complete").read_text().strip()
    held = run_dir / KEY_FILE
    if held.is_file() and held.read_text().strip() == k:
        if not (run_dir / "cached.txt").exists():
            (run_dir / "cached.txt").write_text(f"result {k} made in this folder ({origin}) and kept\n")
        return True
    if run_dir.exists():
        shutil.rmtree(run_dir)
    shutil.copytree(src, run_dir, ignore=shutil.ignore_patterns(".complete"))
    (run_dir / "cached.txt").write_text(f"result {k} reused from the run in {origin}\n")
    _journal(k, run_dir, 0.0, "read")
    return True


def _journal(k: str, run_dir: Path, seconds: float, mode: str) -> None:
    from coxpump import timing
    where = run_dir.relative_to(env.BUILD) if run_dir.is_relative_to(env.BUILD) else run_dir
    timing.record(k.split("-", 1)[0], k, str(where), seconds, root(), mode)


def store(k: str, run_dir: Path, seconds: float = 0.0) -> None:
    """Keep the finished run folder as result `k` (first writer wins); the run (its seconds
    of tool time) goes into the build's run journal (coxpump.timing)."""
    run_dir = Path(run_dir)
    (run_dir / KEY_FILE).write_text(f"{k}\n")
    _journal(k, run_dir, seconds, "rerun" if getattr(_BYPASS, "on", False) else "run")
    dst = _entry(k)
    if (dst / ".complete").exists():
        if not getattr(_BYPASS, "on", False):
            return
        shutil.rmtree(dst, ignore_errors=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{k}.", dir=root()))
    try:
        shutil.copytree(run_dir, tmp, dirs_exist_ok=True, ignore=shutil.ignore_patterns("cached.txt"))
        where = run_dir.relative_to(env.REPO) if run_dir.is_relative_to(env.REPO) else run_dir
        (tmp / ".complete").write_text(f"{where}\n")
        try:
            os.rename(tmp, dst)
        except OSError:            # another thread or process stored it first
            pass
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def was_cached(run_dir: Path) -> bool:
    return (Path(run_dir) / "cached.txt").exists()
