"""`make drc CELL=name`: the kit's full DRC deck (run_drc.py) on build/layout/<name>.gds.

Prints `DRC name: N errors`; exit status non-zero if N > 0.
Python API: `drc(gds, cell) -> int` (the number of violations).

Antenna rules (the deck's rule_decks/antenna.drc: Ant.a..Ant.i) run on every cell
(--antenna: the kit's runner leaves them out unless asked). The antenna deck writes its
own results database into the run folder; the runner merges every database of the run
into one <layout>_<top>_full.lyrdb, and the count here is summed over every *.lyrdb
found, so N counts the antenna violations with all the others.

Density and fill rules (M1.j .. TM2.c, AFil, GFil) are left out with --no_density,
except on a finished tile (a generator with `finished_tile()`: charge_pump,
coxpump_top), which is checked with them: they hold over a finished tile (a
reticle-sized window with fill), and any single small cell fails them by nature, so
checking them on a cell would say nothing about it. Every other rule of the deck runs
(FEOL, BEOL, off-grid, angle, extra and recommended rules are all left on). The run
folder is build/drc/<name>/.
"""
from __future__ import annotations

import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from coxpump import env
from coxpump.verify import cache
from coxpump.verify._common import cell_gds, cli, run_dir

DECK_DIR = "libs.tech/klayout/tech/drc"
DECK = f"{DECK_DIR}/run_drc.py"


def violations(lyrdb: Path) -> dict[str, int]:
    """{rule: count} from a KLayout results database."""
    root = ET.parse(lyrdb).getroot()
    out: dict[str, int] = {}
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip().strip("'")
        out[cat] = out.get(cat, 0) + 1
    return out


def deck_command(gds: Path, d: Path, cell: str, density: bool) -> list[str]:
    """The kit runner's command line: every rule, antenna on, density only if asked."""
    cmd = [env.kit_python(), str(env.kit_file(DECK)), f"--path={Path(gds).resolve()}",
           f"--run_dir={d}", f"--topcell={cell}", "--antenna"]
    if not density:
        cmd.append("--no_density")
    return cmd


def drc(gds, cell: str, tag: str | None = None, density: bool = False) -> int:
    """Run the full kit deck on `gds` (top cell `cell`), antenna rules included, density
    rules only with `density`; return the number of violations.

    The rule counts are written to build/drc/<tag or cell>/summary.txt. The same GDS under
    the same options was checked once: its stored result is read (coxpump.verify.cache)."""
    gds = Path(gds)
    if not gds.exists():
        raise env.SetupError(f"layout not found: {gds}")
    folder = env.BUILD / "drc" / (tag or cell)
    k = cache.key("drc", {"gds": gds}, {"cell": cell, "density": density, "antenna": True}, DECK_DIR,
                  Path(__file__))
    with cache.exclusive(k):
        if not cache.fetch(k, folder):
            _run(gds, cell, density, tag or cell, k)
    return total(folder / "summary.txt")


def run_deck(cmd: list[str], d: Path, what: str) -> tuple[list[Path], int, float]:
    """Run the kit's DRC runner `cmd` in run folder `d` (in a core slot, log run.log);
    (its results databases, exit status, seconds). No database is an error naming `what`."""
    with open(d / "run.log", "w") as fh, env.slot():
        t0 = time.monotonic()
        proc = subprocess.run(cmd, cwd=d, env=env.tool_env(), stdout=fh, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - t0
    dbs = sorted(d.glob("*.lyrdb"))
    if not dbs:
        raise env.SetupError(f"{what} wrote no results database (exit {proc.returncode}, log {d / 'run.log'})")
    return dbs, proc.returncode, seconds


def _run(gds: Path, cell: str, density: bool, name: str, k: str) -> None:
    d = run_dir("drc", name)
    dbs, code, seconds = run_deck(deck_command(gds, d, cell, density), d, f"DRC of {cell}")
    counts: dict[str, int] = {}
    for db in dbs:
        for k2, v in violations(db).items():
            counts[k2] = counts.get(k2, 0) + v
    n = sum(counts.values())
    if code not in (0, 1) or (code == 1 and n == 0):
        raise env.SetupError(f"DRC of {cell} failed to run (exit {code}, log {d / 'run.log'})")
    (d / "summary.txt").write_text("".join(f"{k2}: {v}\n" for k2, v in sorted(counts.items())))
    cache.store(k, d, seconds)


def total(summary: Path) -> int:
    """The violation count of a summary.txt (`rule: count` lines)."""
    return sum(int(line.rsplit(":", 1)[1]) for line in summary.read_text().splitlines() if line.strip())


def _finished_tile(cell: str):
    """The generator's finished tile (layout + fill) if the cell is one, else None."""
    from coxpump import layout
    try:
        mod = layout.find_generator(cell)
    except env.SetupError:
        return None
    return mod.finished_tile() if hasattr(mod, "finished_tile") else None


def _main(cell: str) -> int:
    # A finished tile (a generator with finished_tile(): the layout with its fill) is
    # checked on the full deck including density; any other cell without density.
    tile = _finished_tile(cell)
    n = drc(tile, cell, density=True) if tile is not None else drc(cell_gds(cell), cell)
    print(f"DRC {cell}: {n} errors")
    if n:
        print(f"  rules: {(env.BUILD / 'drc' / cell / 'summary.txt').read_text().strip().replace(chr(10), ', ')}")
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(cli(_main, "make drc CELL=name"))
