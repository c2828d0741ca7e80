"""Run an ngspice deck in its own folder under build/ and read back the measurements.

The kit's OSDI models load only with PDK=ihp-sg13g2 and the kit's .spiceinit beside
the deck, so both are arranged here for every run. The log goes to a file (a long
transient prints thousands of progress lines); only measured values come back.
"""
from __future__ import annotations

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
# more runs at once than this process has cores, however the benches nest their pools.
SPICEINIT_EXTRA = "\n* coxpump: one thread per run, one run per core (coxpump.sim.ngspice)\nset num_threads=1\n"
_SLOTS = threading.BoundedSemaphore(env.cores())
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


def run(deck: str, name: str) -> Run:
    """Write `deck` to build/sim/<name>/deck.spice, run ngspice -b, parse the results."""
    folder = env.build_dir("sim", *name.split("/"))
    claim(folder, deck)
    spiceinit = env.kit_file("libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + SPICEINIT_EXTRA)
    deck_path = folder / "deck.spice"
    deck_path.write_text(deck)
    log = folder / "ngspice.log"
    with _SLOTS:
        t0 = time.monotonic()
        code = _ngspice(folder, log)
        dt = time.monotonic() - t0
    TIMES.append((name, dt))
    text = log.read_text(errors="replace")
    values = parse_log(text)
    if code != 0 and not values:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise SimError(f"ngspice {name}: exit {code}: {tail}")
    return Run(folder=folder, log=log, seconds=dt, values=values)
