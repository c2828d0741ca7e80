"""Run an ngspice deck in its own folder under build/ and read back the measurements.

The kit's OSDI models load only with PDK=ihp-sg13g2 and the kit's .spiceinit beside
the deck, so both are arranged here for every run. The log goes to a file (a long
transient prints thousands of progress lines); only measured values come back.

A finished run is kept in build/cache/ (coxpump.verify.cache) under a key of everything
it depends on by content: the deck text, every file it includes by path (the netlists,
recursively), the kit's ngspice folder and standard-cell SPICE (what `.lib`/`.include`
by name reach through the sourcepath), the .spiceinit and the ngspice binary. The same
deck run again in a later process (pytest, then `make spec`, of one CI run) is read back
from there, with `cached.txt` in its folder saying where it was made.
"""
from __future__ import annotations

import contextlib
import hashlib
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from coxpump import env

# `.measure` results print as `name = value` (optionally followed by `at= ...`);
# control scripts print their own results with `echo RESULT name value`.
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")
_RESULT = re.compile(r"^RESULT\s+(\S+)\s+([-+]?[0-9.]+(?:[eE][-+]?\d+)?|nan|failed)", re.I)


class SimError(RuntimeError):
    pass


@dataclass
class Run:
    folder: Path
    log: Path
    seconds: float
    values: dict = field(default_factory=dict)

    @property
    def deck(self) -> Path:
        """The deck this run simulated (what a spec row's `decks` names)."""
        return self.folder / "deck.spice"

    def __getitem__(self, key):
        if key not in self.values:
            raise SimError(f"measurement '{key}' missing in {self.log} (see the log)")
        return self.values[key]


def parse_log(text: str) -> dict:
    """Measured values of an ngspice log: `.measure` lines and `RESULT name value` lines."""
    values: dict = {}
    for line in text.splitlines():
        m = _RESULT.match(line)
        if m:
            v = m.group(2).lower()
            values[m.group(1)] = float("nan") if v in ("nan", "failed") else float(v)
            continue
        m = _MEAS.match(line)
        if m and not line.lstrip().startswith(("Reference", "Doing", "Note")):
            values.setdefault(m.group(1).lower(), float(m.group(2)))
    if "simulation(s) aborted" in text:
        # ngspice still prints every .measure after an aborted transient, over the part
        # that ran (an average over nothing reads 0): none of them is a measurement.
        values = {k: float("nan") for k in values}
    return values


# One ngspice thread per run (the binary links OpenMP and would start one per core), and no
# more runs at once than there are cores (coxpump.env.slot, shared by every process of the
# build), however the benches nest their pools.
SPICEINIT_EXTRA = "\n* coxpump: one thread per run, one run per core (coxpump.sim.ngspice)\nset num_threads=1\n"
_FOLDERS: dict = {}            # run folder -> digest of the deck it ran (one folder, one run)
_FOLDERS_LOCK = threading.Lock()
TIMES: list = []               # (run name, seconds) of every run of this process, in order


def claim(folder: Path, deck: str) -> None:
    """Reserve `folder` for `deck`: a second, different deck in the same folder within one
    process is an error (two runs would overwrite each other's log and raw files)."""
    digest = hashlib.sha1(deck.encode()).hexdigest()
    with _FOLDERS_LOCK:
        had = _FOLDERS.setdefault(str(folder), digest)
    if had != digest:
        raise SimError(f"run folder {folder} is already used by another deck in this run: "
                       "give the run its own name")


def by_deck(prefix: str, deck: str) -> str:
    """A run name for a small run whose deck varies with its arguments: the prefix and a
    digest of the deck (one folder per distinct deck)."""
    return f"{prefix}_{hashlib.sha1(deck.encode()).hexdigest()[:8]}"


def _ngspice(folder: Path, log: Path) -> int:
    """ngspice -b on folder/deck.spice, log to `log`; the exit status. Bounded by the deck
    itself (stop time and maximum step of its transient), not by a clock."""
    with open(log, "w") as fh:
        return subprocess.run([env.tool("ngspice"), "-b", "deck.spice"], cwd=folder,
                              env=env.tool_env(), stdout=fh, stderr=subprocess.STDOUT).returncode


_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", re.I | re.M)
KIT_SIM_DIRS = ("libs.tech/ngspice", "libs.ref/sg13g2_stdcell/spice", "libs.ref/sg13g2_io/spice")


def _included(deck: str, base: Path, seen: set) -> list:
    """(path, digest) of every file the deck includes by path, recursively; names without
    a folder resolve through the kit's sourcepath (covered by the kit folders' digest)."""
    from coxpump.verify.cache import file_digest
    out = []
    for m in _INCLUDE.finditer(deck):
        p = Path(m.group(1))
        if not p.is_absolute():
            p = base / p
        if not p.is_file() or str(p) in seen:
            continue
        seen.add(str(p))
        out.append((str(p), file_digest(p)))
        if p.stat().st_size < (64 << 20):
            out += _included(p.read_text(errors="replace"), p.parent, seen)
    return out


def cache_key(deck: str, folder: Path, spiceinit: str) -> str:
    from coxpump.verify import cache
    h = hashlib.sha256(deck.encode())
    for path, digest in _included(deck, folder, set()):
        h.update(f"\0inc {path} {digest}".encode())
    for rel in KIT_SIM_DIRS:
        d = env.pdk_root() / rel
        if d.is_dir():
            h.update(f"\0kit {rel} {cache.tree_digest(d)}".encode())
    h.update(spiceinit.encode())
    exe = env.tool("ngspice")
    with _FOLDERS_LOCK:
        if exe not in _EXE_DIGEST:
            _EXE_DIGEST[exe] = cache.file_digest(Path(exe).resolve())
    h.update(f"\0ngspice {_EXE_DIGEST[exe]}".encode())
    return f"ngspice-{h.hexdigest()[:24]}"


_EXE_DIGEST: dict = {}
_REAL_NGSPICE = _ngspice


def _caching() -> bool:
    """Only real ngspice runs are kept or read back: a test that stands a fake in for the
    ngspice process (monkeypatching _ngspice) neither fills nor reads the cache."""
    return _ngspice is _REAL_NGSPICE


def run(deck: str, name: str) -> Run:
    """Write `deck` to build/sim/<name>/deck.spice, run ngspice -b (or read the same run
    back from the cache), parse the results."""
    from coxpump.verify import cache
    folder = env.build_dir("sim", *name.split("/"))
    claim(folder, deck)
    spiceinit = env.kit_file("libs.tech/ngspice/.spiceinit").read_text() + SPICEINIT_EXTRA
    key = cache_key(deck, folder, spiceinit)
    log = folder / "ngspice.log"
    caching = _caching()
    with cache.exclusive(key) if caching else contextlib.nullcontext():
        if caching and cache.fetch(key, folder):
            dt = float((folder / "seconds.txt").read_text())
            TIMES.append((name + " (cached)", 0.0))
        else:
            (folder / "cached.txt").unlink(missing_ok=True)     # a fetched result's note from before
            (folder / ".spiceinit").write_text(spiceinit)
            (folder / "deck.spice").write_text(deck)
            with env.slot():
                t0 = time.monotonic()
                code = _ngspice(folder, log)
                dt = time.monotonic() - t0
            TIMES.append((name, dt))
            (folder / "seconds.txt").write_text(f"{dt:.3f}\n")
            (folder / "exit.txt").write_text(f"{code}\n")
            if caching:
                cache.store(key, folder, dt)
    code = int((folder / "exit.txt").read_text())
    text = log.read_text(errors="replace")
    values = parse_log(text)
    if code != 0 and not values:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise SimError(f"ngspice {name}: exit {code}: {tail}")
    return Run(folder=folder, log=log, seconds=dt, values=values)
