"""Runs that load the kit's PCell library at once do not race (issue 25).

When it loads, the library writes some of its modules to <temp folder>/<module>_pre.py,
a fixed name, imports them and deletes them; runs that share a temp folder delete each
other's file and fail (a FileNotFoundError, a module read half-written, or the
library's own exit 1). Each load and each tool run therefore gets a temp folder of its
own (coxpump.env.private_tmpdir).
"""
import json
import os
import subprocess
import sys
from pathlib import Path

from coxpump import env

RUNS = 3

# One fresh process: everything but the library is imported first, then it waits for the
# test's word on stdin, so the three reach the library's load together (the race's window
# is a few milliseconds per module). Its work is a real one: the inverter_driver layout,
# whose kit devices load the library. An audit hook notes every file of the library's
# (<module>_pre.py and its bytecode) that it opens, removes or renames in the shared temp
# folder: there must be none, whatever the timing.
CHILD = r"""
import json, os, sys
shared = os.path.realpath(os.environ["TMPDIR"])
touched = []

def hook(event, args):
    if event in ("open", "os.remove", "os.rename", "os.replace") and args:
        p = args[0]
        if (isinstance(p, (str, os.PathLike)) and "_pre." in os.path.basename(os.fspath(p))
                and os.path.realpath(os.fspath(p)).startswith(shared + os.sep)):
            touched.append(f"{event} {os.fspath(p)}")

from coxpump import env, layout
layout.find_generator("inverter_driver")
sys.addaudithook(hook)
print("ready", flush=True)
sys.stdin.readline()
gds = layout.write("inverter_driver", None, sys.argv[1])
print(json.dumps({"gds": str(gds), "touched": touched, "tool_tmp": env.tool_env()["TMPDIR"]}), flush=True)
"""


def test_three_runs_load_the_kit_library_at_once(tmp_path):
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    child_env = dict(os.environ, TMPDIR=str(shared))
    procs = [subprocess.Popen([sys.executable, "-c", CHILD, str(tmp_path / f"run{i}.gds")],
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                              text=True, env=child_env, cwd=env.REPO)
             for i in range(RUNS)]
    ready = [p.stdout.readline().strip() for p in procs]
    for p in procs:                      # the word to all three only once all are ready
        try:
            p.stdin.write("go\n")
            p.stdin.flush()
        except BrokenPipeError:          # it died before: its exit status says so below
            pass
    results = []
    for p in procs:
        out, err = p.communicate()
        results.append((p.returncode, out, err))
    failed = [f"run {i}: exit {rc}: {(err.strip() or out.strip() or 'no message').splitlines()[-1]}"
              for i, (rc, out, err) in enumerate(results) if rc != 0]
    assert ready == ["ready"] * RUNS and not failed, "\n".join(failed)
    reports = [json.loads(out.strip().splitlines()[-1]) for _, out, _ in results]
    for r in reports:
        assert Path(r["gds"]).stat().st_size > 0
        assert r["touched"] == [], f"the kit library wrote in the shared temp folder: {r['touched'][:3]}"
        # a run's own temp folders go when it exits
        assert not Path(r["tool_tmp"]).parent.exists(), r["tool_tmp"]


def test_each_tool_run_gets_a_short_temp_folder_of_its_own():
    a, b = env.tool_env()["TMPDIR"], env.tool_env()["TMPDIR"]
    assert a != b
    for d in (a, b):
        assert Path(d).is_dir() and not any(Path(d).iterdir())
        # Yosys' abc hangs with a long TMPDIR
        assert d.startswith(env.SHORT_TMP + "/") and len(d) <= 32, d
    assert Path(a).parent == Path(b).parent             # one folder of this process holds them
