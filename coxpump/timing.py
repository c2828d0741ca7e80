"""Where the time of `make test` goes, and the check that no simulation or deck ran twice.

Every real run of a tool on content-keyed inputs (ngspice, the kit's DRC and LVS decks,
klayout-pex) adds one line to the build's run journal, build/timing/runs.tsv: the tool, its
cache key, the run's name, its seconds, the process and the result store it ran for, and
whether it was a deliberate re-run (`cache.bypass()`, a test of the cache itself); a result
read back from the store adds a `read` line. `make test` empties the journal when it starts and
at its end calls

    python -m coxpump.timing --phase setup=S --phase pytest=S --phase spec=S --phase faults=S --total S

which prints the phases, the runs per tool and the ten longest runs, and exits 1 when one
input (one key in one store) was run more than once in that `make test`: pytest's workers,
the short spec and the faults share every result through the store (coxpump.verify.cache),
so a second run of the same deck is a fault of the build, not a cost of it. A journal line
it cannot read, or a missing journal, fails too (the check cannot have run).
"""
from __future__ import annotations

import argparse
import os
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from coxpump import env

FIELDS = ("tool", "key", "name", "seconds", "pid", "store", "mode")
MODES = ("run", "rerun", "read")  # rerun: made anew on purpose (cache.bypass); read: from the store


def journal() -> Path:
    return env.BUILD / "timing" / "runs.tsv"


@dataclass(frozen=True)
class Entry:
    tool: str
    key: str
    name: str
    seconds: float
    pid: int
    store: str
    mode: str


def record(tool: str, key: str, name: str, seconds: float, store: Path, mode: str = "run") -> None:
    """Add one finished run to the journal (one short line, appended in one write)."""
    if mode not in MODES:
        raise ValueError(f"timing.record: mode '{mode}' is not one of {', '.join(MODES)}")
    line = "\t".join([tool, key, " ".join(str(name).split()), f"{seconds:.3f}", str(os.getpid()),
                      str(store), mode]) + "\n"
    path = journal()
    path.parent.mkdir(parents=True, exist_ok=True)
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, line.encode())
    finally:
        os.close(fd)


def read(path: Path | None = None) -> list[Entry]:
    """The journal's entries; a line that is not seven tab-separated fields of the right
    kinds is an error naming its line number (never skipped)."""
    path = Path(path or journal())
    if not path.is_file():
        raise FileNotFoundError(f"run journal {path} not found (no tool run was recorded)")
    out = []
    for i, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split("\t")
        try:
            if len(f) != len(FIELDS) or f[6] not in MODES or not f[0] or not f[1]:
                raise ValueError
            out.append(Entry(f[0], f[1], f[2], float(f[3]), int(f[4]), f[5], f[6]))
        except ValueError:
            raise ValueError(f"run journal {path}: line {i} not understood: {line[:120]!r}") from None
    return out


def repeated(entries: list[Entry]) -> dict:
    """{(store, key): [entries]} of every input run more than once (deliberate re-runs apart)."""
    by = defaultdict(list)
    for e in entries:
        if e.mode == "run":
            by[(e.store, e.key)].append(e)
    return {k: v for k, v in by.items() if len(v) > 1}


def table(phases: list[tuple[str, float]], entries: list[Entry], longest: int = 10,
          total: float | None = None) -> str:
    """The phases (wall clock; phases that ran side by side overlap, so `total`, when given,
    is the whole run's wall clock), the tool runs per tool and the longest runs."""
    lines = ["TIME where `make test` went (wall clock; pytest, spec and faults run side by side):",
             "  phase      seconds"]
    for name, s in phases:
        lines.append(f"  {name:<10} {s:7.0f}")
    lines.append(f"  {'total':<10} {sum(s for _, s in phases) if total is None else total:7.0f}")
    per = defaultdict(lambda: [0, 0.0, 0])
    for e in entries:
        if e.mode == "read":
            per[e.tool][2] += 1
        else:
            per[e.tool][0] += 1
            per[e.tool][1] += e.seconds
    lines.append("TIME tool runs (seconds of one core each) and results read back from the store:")
    for tool in sorted(per):
        n, s, r = per[tool]
        lines.append(f"  {tool:<10} {n:4d} runs {s:8.0f} s, {r:4d} read back")
    lines.append(f"TIME the {longest} longest runs:")
    for e in sorted((e for e in entries if e.mode != "read"), key=lambda e: -e.seconds)[:longest]:
        lines.append(f"  {e.seconds:7.1f} s  {e.tool:<8} {e.name}")
    return "\n".join(lines)


def _phase(text: str) -> tuple[str, float]:
    name, sep, value = text.partition("=")
    try:
        if not sep or not name:
            raise ValueError
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--phase: '{text}' is not name=seconds") from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m coxpump.timing", description=__doc__.split("\n")[0])
    ap.add_argument("--phase", type=_phase, action="append", default=[], help="name=seconds, in order")
    ap.add_argument("--total", type=float, default=None, help="the whole run's wall clock (s)")
    ap.add_argument("--journal", default="", help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    try:
        entries = read(Path(a.journal) if a.journal else None)
    except (OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if not entries:
        print("error: the run journal is empty: no tool run was recorded in this make test", file=sys.stderr)
        return 2
    print(table(a.phase, entries, total=a.total))
    rep = repeated(entries)
    for (store, key), es in sorted(rep.items()):
        print(f"RUN TWICE {es[0].tool} {key}: " + "; ".join(f"{e.name} (pid {e.pid}, {e.seconds:.0f} s)" for e in es))
    if rep:
        print(f"TIME: {len(rep)} input(s) ran more than once in this make test (each must run once: "
              "coxpump.verify.cache)")
        return 1
    runs = sum(e.mode != "read" for e in entries)
    print(f"TIME: each of {runs} tool runs had inputs of its own (none ran twice); "
          f"{len(entries) - runs} results read back")
    return 0


if __name__ == "__main__":
    sys.exit(main())
