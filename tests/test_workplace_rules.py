"""The workplace rules that live in the code: one ngspice thread per run, as many parallel
runs as the cores this process may use, no limit in seconds anywhere (limits by count:
stop time and step of a transient, iterations), one run folder per run."""
from __future__ import annotations

import zlib

import os
import re
import threading
from collections import defaultdict
from pathlib import Path

import pytest

from coxpump import env
from coxpump.sim import ngspice

# what a limit in seconds looks like in Python, Make or shell (spelled in two parts so that
# this file does not match itself)
TIME_LIMIT = re.compile("|".join(["time" + "out", r"signal\.al" + "arm",
                                  r"\bwait\s*\(\s*\d", "max_" + "seconds"]), re.I)


def _code_files():
    for top in ("coxpump", "tests", "cells", "rtl", ".ci"):
        for p in sorted((env.REPO / top).rglob("*")):
            if p.is_file() and p.suffix in (".py", ".spice", ".tcl", ".v", "") and "__pycache__" not in p.parts:
                yield p
    yield env.REPO / "Makefile"


def test_no_limit_in_seconds():
    hits = [f"{p.relative_to(env.REPO)}:{i}: {line.strip()}"
            for p in _code_files() for i, line in enumerate(p.read_text(errors="replace").splitlines(), 1)
            if TIME_LIMIT.search(line)]
    assert not hits, "limits in seconds (bound runs by stop time, steps, iterations):\n" + "\n".join(hits)


def test_the_time_limit_grep_finds_one(tmp_path):
    """The grep above must be able to fail: a planted subprocess limit is found."""
    planted = "subprocess.run(cmd, " + "time" + "out=60)\n"
    assert TIME_LIMIT.search(planted)
    assert not TIME_LIMIT.search("tran 10n 61u\n")


def test_parallel_runs_follow_the_affinity_mask(monkeypatch):
    """taskset and a 2-core machine give the same schedule: the cores this process may use."""
    assert env.cores() == len(os.sched_getaffinity(0))
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert env.cores() == 2
    seen = set()

    def job(x):
        seen.add(threading.get_ident())
        return x * x
    assert env.parallel(job, range(10)) == [x * x for x in range(10)]
    assert 1 <= len(seen) <= 2


def test_a_real_ngspice_run_has_one_thread():
    """A real run folder's .spiceinit sets one thread, and ngspice read it (it echoes the
    setting back); the environment of the tools says the same to OpenMP."""
    deck = ("* one thread\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
            "echo RESULT num_threads $num_threads\n.endc\n.end\n")
    r = ngspice.run(deck, "test/one_thread")
    assert "set num_threads=1" in (r.folder / ".spiceinit").read_text().splitlines()
    assert r["num_threads"] == 1
    assert env.tool_env()["OMP_NUM_THREADS"] == "1"


def test_a_folder_is_never_given_two_different_decks():
    deck = "* a\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho RESULT x 1\n.endc\n.end\n"
    ngspice.run(deck, "test/one_folder")
    ngspice.run(deck, "test/one_folder")          # the same run again: allowed
    with pytest.raises(ngspice.SimError, match="already used by another deck"):
        ngspice.run(deck.replace("1k", "2k"), "test/one_folder")


def _fake_ngspice(calls):
    """Stands in for the ngspice process: records the deck of each folder and prints a
    value for every measurement the deck asks for."""
    def fake(folder: Path, log: Path) -> int:
        deck = (folder / "deck.spice").read_text()
        calls[str(folder)].add(deck)
        names = re.findall(r"^\s*meas\s+tran\s+(\w+)", deck, re.M | re.I)
        names += re.findall(r"^\s*echo\s+RESULT\s+(\w+)", deck, re.M)
        log.write_text("".join(f"RESULT {n} {1.0 + 1e-3 * (zlib.crc32(f'{n} {folder}'.encode()) % 997)}\n" for n in names))
        return 0
    return fake


@pytest.mark.parametrize("quick", [True, False], ids=["short", "full"])
def test_every_bench_run_has_its_own_folder(monkeypatch, quick, tmp_path):
    """Every ngspice run of the spec benches (both forms) and of the planted simulation
    faults gets a folder of its own: no two different decks share one."""
    from coxpump.faults import pump as pump_fault
    from coxpump.sim import pump_bench as pb
    from coxpump.sim.benches import charge_pump, clock_reducer, oscillators

    from _spec_fakes import private_sim_dir
    private_sim_dir(monkeypatch, tmp_path)
    calls: dict = defaultdict(set)
    monkeypatch.setattr(ngspice, "_ngspice", _fake_ngspice(calls))
    monkeypatch.setattr(ngspice, "claim", lambda folder, deck: None)   # record, do not refuse
    monkeypatch.setattr(pb, "_STATE_CACHE", {})
    for bench in (charge_pump, clock_reducer, oscillators):
        bench.run(quick, "schematic")
    pump_fault.measure_vce(pb.netlists("schematic")[0], "_fault_pmos_min")
    shared = {f: len(d) for f, d in calls.items() if len(d) > 1}
    assert len(calls) > 20 and not shared, f"folders with more than one deck: {shared}"
