"""`make pex CELL=name`: parasitic extraction with klayout-pex (KPEX/2.5D engine, RC).

Writes build/pex/<name>.spice: the cell as a subcircuit with its extracted R and C and
the kit device calls (X... sg13_lv_nmos ...), in the SCHEMATIC's port order, so a bench
swaps it for the schematic netlist without other change. Run folder build/pex/<name>/.
Python API: `pex(gds, cdl, cell) -> Path`.

klayout-pex needs Python >= 3.12, so it lives in its own venv (.pex-venv, made by
`make pex-venv`, which `make`, `make test` and `make pex` call). It runs its own LVS
(bundled deck) to find the nets, then the 2.5D analytical engine: wire resistance of
the metals and poly, area/fringe/side coupling capacitance. Known limits upstream:
wells carry no resistance; its bundled LVS deck lags the kit's (the kit deck's LVS is
the sign-off, coxpump.verify.lvs).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

from coxpump import env
from coxpump.verify._common import cell_gds, cli, run_dir

PEX_VENV = env.REPO / ".pex-venv"


def kpex_exe() -> Path:
    exe = PEX_VENV / "bin" / "kpex"
    if not exe.exists():
        raise env.SetupError("klayout-pex not installed: .pex-venv/bin/kpex missing (run `make pex-venv`)")
    return exe


def _ports(netlist_text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist_text, re.I | re.M)
    if not m:
        raise env.SetupError(f"no .subckt {cell} in the netlist")
    return m.group(1).split()


def pex(gds, cdl, cell: str, tag: str | None = None) -> Path:
    """Extract `cell` from `gds` (nets matched against `cdl`); return build/pex/<tag or cell>.spice."""
    gds, cdl = Path(gds), Path(cdl)
    for p in (gds, cdl):
        if not p.exists():
            raise env.SetupError(f"extraction input not found: {p}")
    exe = kpex_exe()
    name = tag or cell
    d = run_dir("pex", name)
    raw = d / f"{cell}_kpex.spice"
    cmd = [str(exe), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds.resolve()),
           "--schematic", str(cdl.resolve()), "--cell", cell, "--2.5D", "--mode", "RC",
           "--out-dir", str(d / "out"), "-o", str(raw), "--threads", "2"]
    log = d / "kpex.log"
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, cwd=d, env=env.tool_env(), stdout=fh, stderr=subprocess.STDOUT,
                              timeout=1800)
    if proc.returncode != 0 or not raw.exists():
        raise env.SetupError(f"klayout-pex failed on {cell} (exit {proc.returncode}, log {log})")
    text = raw.read_text()
    want = _ports(cdl.read_text(), cell)
    have = _ports(text, cell)
    if sorted(want) != sorted(have):
        lvs_note = (" (klayout-pex's own LVS did not match: its bundled deck lags the kit's)"
                    if "Netlists don't match" in log.read_text(errors="replace") else "")
        raise env.SetupError(f"extracted ports of {cell} {have} differ from the schematic's {want}{lvs_note}; log {log}")
    text = re.sub(rf"^(\.subckt\s+{re.escape(cell)}\s+)[^\n]*$", lambda m: m.group(1) + " ".join(want),
                  text, count=1, flags=re.I | re.M)
    text = re.sub(r"^\*+\s*Date:.*\n", "", text, flags=re.M)   # no run date: same input, same file
    out = env.build_dir("pex") / f"{name}.spice"
    out.write_text(text)
    return out


def summary(path: Path) -> str:
    lines = path.read_text().splitlines()
    n = lambda c: sum(1 for l in lines if l[:1].upper() == c)  # noqa: E731
    return f"{n('X')} devices, {n('R')} resistors, {n('C')} capacitors"


def _main(cell: str) -> int:
    from coxpump.verify.netlist import netlist
    p = pex(cell_gds(cell), netlist(cell, cdl=True), cell)
    print(f"PEX {cell}: {p.relative_to(env.REPO)} ({summary(p)})")
    return 0


if __name__ == "__main__":
    sys.exit(cli(_main, "make pex CELL=name"))
