"""Each input runs once per build: processes side by side (pytest's workers, `make spec`,
`make faults`) share the store (coxpump.verify.cache.exclusive) and never run more tools at
once than there are cores (coxpump.env.slot); the run journal (coxpump.timing) says what ran
and fails `make test` when one input ran twice."""
from __future__ import annotations

import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from coxpump import env, timing
from coxpump.spec import progress


def _python(code: str, *args: str) -> subprocess.Popen:
    return subprocess.Popen([sys.executable, "-c", textwrap.dedent(code), *args], cwd=env.REPO,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


# ---- the journal and its check ------------------------------------------------------------
def _entry(key="ngspice-a", name="sim/a", seconds=1.0, store="/s", mode="run", tool="ngspice"):
    return "\t".join([tool, key, name, f"{seconds}", "1", store, mode]) + "\n"


def _journal(tmp_path, *lines) -> Path:
    p = tmp_path / "runs.tsv"
    p.write_text("".join(lines))
    return p


def test_one_run_per_input_passes_and_a_second_run_fails(tmp_path):
    """At the limit (each key once, however often it is read back) the check passes; one
    key of several run twice fails alone, in either order of the journal."""
    ok = [_entry("ngspice-a"), _entry("ngspice-b"), _entry("drc-c", tool="drc"),
          _entry("ngspice-a", mode="read"), _entry("ngspice-a", mode="read")]
    assert timing.main(["--journal", str(_journal(tmp_path, *ok))]) == 0
    twice = ok + [_entry("ngspice-b", name="sim/b_again")]
    assert timing.main(["--journal", str(_journal(tmp_path, *twice))]) == 1
    assert timing.main(["--journal", str(_journal(tmp_path, *reversed(twice)))]) == 1
    assert list(timing.repeated(timing.read(_journal(tmp_path, *twice)))) == [("/s", "ngspice-b")]


def test_deliberate_reruns_and_other_stores_are_not_repeats(tmp_path):
    lines = [_entry("lvs-a", tool="lvs"), _entry("lvs-a", tool="lvs", mode="rerun"),
             _entry("lvs-a", tool="lvs", store="/tmp/own_store")]
    assert timing.repeated(timing.read(_journal(tmp_path, *lines))) == {}


def test_missing_empty_or_garbled_journal_fails(tmp_path, capsys):
    assert timing.main(["--journal", str(tmp_path / "none.tsv")]) == 2
    assert timing.main(["--journal", str(_journal(tmp_path))]) == 2
    bad = _entry().replace("\trun\n", "\tmaybe\n")
    assert timing.main(["--journal", str(_journal(tmp_path, _entry("ngspice-z"), bad))]) == 2
    assert "line 2 not understood" in capsys.readouterr().err
    short = "ngspice\tngspice-a\tsim/a\t1.0\n"
    assert timing.main(["--journal", str(_journal(tmp_path, short))]) == 2
    with pytest.raises(ValueError):
        timing.record("ngspice", "k", "n", 1.0, tmp_path, mode="maybe")


def test_longest_runs_are_the_longest_in_either_order(tmp_path):
    runs = [_entry(f"ngspice-{i}", name=f"sim/r{i}", seconds=s) for i, s in enumerate((5.0, 300.0, 40.0))]
    reads = [_entry("ngspice-9", name="sim/read_back", seconds=999.0, mode="read")]
    for lines in (runs + reads, list(reversed(runs + reads))):
        text = timing.table([("pytest", 10.0)], timing.read(_journal(tmp_path, *lines)), longest=2)
        longest = text.split("longest runs:")[1]
        assert longest.index("sim/r1") < longest.index("sim/r2")            # 300 s before 40 s
        assert "sim/r0" not in longest and "read_back" not in longest      # the 5 s run, a read


def test_phase_argument_is_checked():
    with pytest.raises(SystemExit):
        timing.main(["--phase", "pytest"])


# ---- the slots and the store, across processes ---------------------------------------------
def test_processes_side_by_side_never_run_more_tools_than_cores(tmp_path):
    """Four processes each take a slot four times; at most cores() hold one at once."""
    code = """
        import fcntl, sys, time
        from coxpump import env
        log = sys.argv[1]
        for _ in range(4):
            with env.slot():
                with open(log, "a") as fh:
                    fcntl.flock(fh, fcntl.LOCK_EX); fh.write("+\\n"); fh.flush(); fcntl.flock(fh, fcntl.LOCK_UN)
                time.sleep(0.05)
                with open(log, "a") as fh:
                    fcntl.flock(fh, fcntl.LOCK_EX); fh.write("-\\n"); fh.flush(); fcntl.flock(fh, fcntl.LOCK_UN)
    """
    log = tmp_path / "slots.log"
    procs = [_python(code, str(log)) for _ in range(4)]
    outs = [p.communicate()[0] for p in procs]
    assert all(p.returncode == 0 for p in procs), outs
    depth = peak = 0
    for mark in log.read_text().split():
        depth += 1 if mark == "+" else -1
        peak = max(peak, depth)
    assert log.read_text().count("+") == 16 and depth == 0
    assert 1 <= peak <= env.cores()


def test_a_nested_slot_is_the_same_slot():
    with env.slot():
        with env.slot():          # extraction runs the LVS deck inside its own slot
            pass


def test_the_same_deck_from_two_processes_at_once_is_simulated_once(tmp_path):
    """Two processes ask for one new deck at the same time: one simulates it, the other waits
    and reads the result back (the run journal holds one run and one read of its key)."""
    deck = (f"* run once {tmp_path}\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 300u\nop\n"
            "echo RESULT i $&i(V1)\n.endc\n.end\n")
    (tmp_path / "deck.txt").write_text(deck)
    code = """
        import sys
        from pathlib import Path
        from coxpump.sim import ngspice
        deck = Path(sys.argv[1]).read_text()
        r = ngspice.run(deck, "test/run_once/" + sys.argv[2])
        print("VALUE", r["i"], "CACHED", (r.folder / "cached.txt").exists())
    """
    procs = [_python(code, str(tmp_path / "deck.txt"), f"{tmp_path.name}_{i}") for i in range(2)]
    outs = [p.communicate()[0] for p in procs]
    assert all(p.returncode == 0 for p in procs), outs
    values = [ln.split()[1] for o in outs for ln in o.splitlines() if ln.startswith("VALUE")]
    assert len(values) == 2 and values[0] == values[1] and abs(float(values[0]) + 1e-3) < 1e-9
    assert sorted("CACHED True" in o for o in outs) == [False, True]
    from coxpump.sim import ngspice
    from coxpump.verify import cache
    key = ngspice.cache_key(deck, env.build_dir("sim", "test", "run_once", f"{tmp_path.name}_0"),
                            env.kit_file("libs.tech/ngspice/.spiceinit").read_text() + ngspice.SPICEINIT_EXTRA)
    mine = [e for e in timing.read() if e.key == key and e.store == str(cache.root())]
    assert sorted(e.mode for e in mine) == ["read", "run"], mine


# ---- progress of a long spec run -------------------------------------------------------------
def test_progress_counts_jobs_of_the_total():
    progress.start(3)
    first = progress.line("charge_pump", "startup tt/typ/typ 27C 1.2V", "t90 21.0 us", 95.0)
    second = progress.line("oscillators", "ring", "1.0 MHz")
    assert first.startswith("[1/3] charge_pump startup tt/typ/typ 27C 1.2V: t90 21.0 us (95 s; ")
    assert second.startswith("[2/3] oscillators ring: 1.0 MHz (") and "left)" in second


def test_spec_prints_its_plan_and_a_line_per_job(monkeypatch, tmp_path, capsys):
    """The whole short form with a stand-in ngspice: the plan's total equals the lines
    printed, each line counts up to it."""
    import re
    from collections import defaultdict

    from coxpump.sim import ngspice
    from coxpump.sim import pump_bench as pb
    from coxpump.spec import run

    from _spec_fakes import private_sim_dir
    from test_workplace_rules import _fake_ngspice
    private_sim_dir(monkeypatch, tmp_path)
    monkeypatch.setattr(ngspice, "_ngspice", _fake_ngspice(defaultdict(set)))
    monkeypatch.setattr(pb, "_STATE_CACHE", {})
    run.run_benches(run.discover(), True, "schematic")
    out = capsys.readouterr().out
    total = int(re.search(r"^SPEC short form, schematic view: (\d+) bench jobs", out, re.M).group(1))
    counts = [tuple(map(int, m)) for m in re.findall(r"^\[\s*(\d+)/(\d+)\] ", out, re.M)]
    assert total > 20 and len(counts) == total
    assert sorted(k for k, _ in counts) == list(range(1, total + 1)) and {n for _, n in counts} == {total}


def test_the_longest_files_named_first_exist():
    """tests/conftest.py names files to start first: each is a test file of this folder, once."""
    import conftest
    names = conftest.LONGEST_FIRST
    assert len(set(names)) == len(names)
    assert all((env.REPO / "tests" / n).is_file() for n in names), names
    assert conftest.order_key("tests/" + names[0]) < conftest.order_key("tests/" + names[-1]) \
        < conftest.order_key("tests/test_tech.py")
