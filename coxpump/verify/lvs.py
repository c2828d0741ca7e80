"""`make lvs CELL=name`: the kit's LVS deck (run_lvs.py) on build/layout/<name>.gds
against the CDL that xschem writes from cells/<name>/<name>.sch.

Prints `LVS name: match` or `LVS name: mismatch`; exit status non-zero on mismatch.
Python API: `lvs(gds, cdl, cell) -> bool`.

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from its
log ("Outcome ... PASS (netlists match)"); anything else, including no verdict, is a
mismatch. The deck runs in strict port mode (its default: every schematic port must
be a label on the layout's metal text purpose) and compares device sizes (W, L; 5 %
tolerance in the deck). The run folder is build/lvs/<name>/ (the extracted netlist is
<name>_extracted.cir there).
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from coxpump import env
from coxpump.verify import cache
from coxpump.verify._common import cell_gds, cli, run_dir

DECK_DIR = "libs.tech/klayout/tech/lvs"
DECK = f"{DECK_DIR}/run_lvs.py"
_PASS = re.compile(r"Outcome\s*\|\s*Comparison mode: PASS")


def lvs(gds, cdl, cell: str, tag: str | None = None, deep: bool | None = None) -> bool:
    """True when the layout matches the CDL netlist (pins and device sizes).

    deep: hierarchical extraction (--run_mode=deep), needed where the layout holds kit
    standard cells: in flat mode their pin labels (A, Y, VDD ...) are flattened into the
    top and nets with the same label are joined. Default: the generator's LVS_DEEP."""
    gds, cdl = Path(gds), Path(cdl)
    for p in (gds, cdl):
        if not p.exists():
            raise env.SetupError(f"LVS input not found: {p}")
    if deep is None:
        deep = _wants_deep(cell)
    folder = env.BUILD / "lvs" / (tag or cell)
    k = cache.key("lvs", {"gds": gds, "cdl": cdl}, {"cell": cell, "deep": bool(deep)}, DECK_DIR,
                  Path(__file__))
    if not cache.fetch(k, folder):
        d = run_dir("lvs", tag or cell)
        # the deck names its outputs after the layout file (<name>.lvsdb, <name>_extracted.cir):
        # it reads the GDS as <cell>.gds, so a stored result has the same names whichever
        # file it came from
        staged = d / f"{cell}.gds"
        staged.symlink_to(gds.resolve())
        cmd = [env.kit_python(), str(env.kit_file(DECK)), f"--layout={staged}",
               f"--netlist={cdl.resolve()}", f"--run_dir={d}", f"--topcell={cell}"]
        if deep:
            cmd.append("--run_mode=deep")
        with open(d / "run.log", "w") as fh:
            proc = subprocess.run(cmd, cwd=d, env=env.tool_env(), stdout=fh, stderr=subprocess.STDOUT)
        staged.unlink()
        if "Outcome" not in (d / "run.log").read_text(errors="replace"):
            raise env.SetupError(f"LVS of {cell} gave no outcome (exit {proc.returncode}, log {d / 'run.log'})")
        cache.store(k, d)
    return bool(_PASS.search((folder / "run.log").read_text(errors="replace")))


def _wants_deep(cell: str) -> bool:
    from coxpump import layout
    try:
        return bool(getattr(layout.find_generator(cell), "LVS_DEEP", False))
    except env.SetupError:
        return False


def lvs_netlist(cell: str) -> Path:
    """The cell's LVS netlist: its generator's `lvs_netlist()` when it has one (cells
    holding kit standard cells add the kit's standard-cell CDL), else the schematic's CDL."""
    from coxpump import layout
    from coxpump.verify.netlist import netlist
    try:
        mod = layout.find_generator(cell)
    except env.SetupError:
        mod = None
    if mod is not None and hasattr(mod, "lvs_netlist"):
        return mod.lvs_netlist()
    return netlist(cell, cdl=True)


def _main(cell: str) -> int:
    ok = lvs(cell_gds(cell), lvs_netlist(cell), cell)
    print(f"LVS {cell}: {'match' if ok else 'mismatch'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(cli(_main, "make lvs CELL=name"))
