"""`make lvs CELL=name`: the kit's LVS deck (run_lvs.py) on build/layout/<name>.gds
against the CDL that xschem writes from cells/<name>/<name>.sch.

Prints `LVS name: match` or `LVS name: mismatch`; exit status non-zero on mismatch.
Python API: `lvs(gds, cdl, cell) -> bool`.

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from its
log ("Outcome ... PASS (netlists match)"); anything else, including no verdict, is a
mismatch. The deck runs in strict port mode (its default: every schematic port must
be a label on the layout's metal text purpose). It compares W and L with KLayout's
default tolerance and never reads `ng`; so a deck PASS is then held again, device pair by
device pair from its database, for exact sizes (half a grid step) and equal finger
counts (`device_problems`): any difference is a mismatch, listed in devices.txt of the
run folder. The run folder is build/lvs/<name>/ (the extracted netlist is
<name>_extracted.cir there).
"""
from __future__ import annotations

import re
import subprocess
import sys
import time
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
    with cache.exclusive(k):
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
            with open(d / "run.log", "w") as fh, env.slot():
                t0 = time.monotonic()
                proc = subprocess.run(cmd, cwd=d, env=env.tool_env(), stdout=fh, stderr=subprocess.STDOUT)
                seconds = time.monotonic() - t0
            staged.unlink()
            if "Outcome" not in (d / "run.log").read_text(errors="replace"):
                raise env.SetupError(f"LVS of {cell} gave no outcome (exit {proc.returncode}, log {d / 'run.log'})")
            cache.store(k, d, seconds)
    if not _PASS.search((folder / "run.log").read_text(errors="replace")):
        return False
    # what the deck leaves out: exact sizes and finger counts (device_problems below)
    problems = device_problems(folder / f"{cell}.lvsdb", cdl)
    (folder / "devices.txt").write_text("".join(p + "\n" for p in problems) or "all matched devices: sizes and fingers equal\n")
    return not problems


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


# ---- device check: what the kit deck does not compare ---------------------------------
# The kit deck compares MOS W and L with KLayout's default tolerance and does not read
# `ng` at all (its CDL reader drops it; fingers are merged into one device of the summed
# W). A sign-off needs both exactly: a finger count is the device's layout (drain
# capacitance, matching, gate resistance), and a W one grid step off is a drawn error.
# So every device pair that LVS matched is held again here, from the LVS database:
#   * each primary parameter within SIZE_TOL of the schematic's (half a 5 nm grid step,
#     in um; relative 1e-6 for parameters that are not lengths);
#   * for MOS, the finger count: layout = the gates KLayout combined into the device (its
#     main abstract and every combined one), schematic = ng x m from the CDL line (devices
#     the schematic side itself combined, parallel instances, are summed into the survivor).
SIZE_TOL_UM = 0.0025
_LENGTH_PARAMS = {"W", "L"}


def _cdl_devices(cdl: Path) -> dict:
    """{SUBCKT: {DEVICE: {'model', 'nets', 'ng', 'm', 'l'}}} of the MOS lines of a CDL
    (names upper-case, as KLayout reads them; the element letter dropped)."""
    text = re.sub(r"\n\+", " ", Path(cdl).read_text(errors="replace"))
    out: dict = {}
    sub = None
    for line in text.splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        key = f[0].lower()
        if key == ".subckt":
            sub = f[1].upper()
            out.setdefault(sub, {})
        elif key == ".ends":
            sub = None
        elif sub and key[0] == "m" and len(f) >= 6:
            params = {k.lower(): v for k, _, v in (t.partition("=") for t in f[6:] if "=" in t)}
            out[sub][f[0][1:].upper()] = {
                "model": f[5].lower(), "nets": (f[1].upper(), f[2].upper(), f[3].upper(), f[4].upper()),
                "ng": int(float(params.get("ng", "1"))), "m": int(float(params.get("m", "1"))),
                "l": params.get("l", "")}
    return out


def _schematic_fingers(devs: dict) -> dict:
    """{device: fingers}: ng x m of each CDL device, with parallel devices (same model, L,
    gate, bulk and drain/source pair) summed into every member of their group."""
    groups: dict = {}
    for name, d in devs.items():
        dn, g, s, b = d["nets"]
        groups.setdefault((d["model"], d["l"], g, b, frozenset((dn, s))), []).append(name)
    out = {}
    for members in groups.values():
        total = sum(devs[n]["ng"] * devs[n]["m"] for n in members)
        out.update({n: total for n in members})
    return out


def device_problems(lvsdb: Path, cdl: Path) -> list[str]:
    """Matched device pairs whose sizes or finger counts differ (one line each)."""
    import klayout.db as kdb
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    cdl_devs = _cdl_devices(cdl)
    problems = []
    xref = db.xref()
    for cp in xref.each_circuit_pair():
        lay_c, sch_c = cp.first(), cp.second()
        if lay_c is None or sch_c is None:
            continue
        fingers = _schematic_fingers(cdl_devs.get(sch_c.name.upper(), {}))
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if a is None or b is None:
                continue
            where = f"{sch_c.name}/{b.name}"
            for pd in a.device_class().parameter_definitions():
                if not pd.is_primary:
                    continue
                va, vb = a.parameter(pd.name), b.parameter(pd.name)
                tol = SIZE_TOL_UM if pd.name in _LENGTH_PARAMS else 1e-6 * max(abs(va), abs(vb))
                if abs(va - vb) > tol:
                    problems.append(f"{where}: {pd.name} layout {va:g} schematic {vb:g}")
            if "mos" in a.device_class().name.lower() and b.name.upper() in fingers:
                nf = 1 + sum(1 for _ in a.each_combined_abstract())
                want = fingers[b.name.upper()]
                if nf != want:
                    problems.append(f"{where}: fingers layout {nf} schematic {want} (ng x m)")
    return problems


def _main(cell: str) -> int:
    ok = lvs(cell_gds(cell), lvs_netlist(cell), cell)
    print(f"LVS {cell}: {'match' if ok else 'mismatch'}")
    devices = env.BUILD / "lvs" / cell / "devices.txt"
    if not ok and devices.exists():
        print("  " + devices.read_text().strip().replace("\n", "\n  "))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(cli(_main, "make lvs CELL=name"))

