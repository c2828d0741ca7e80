"""`make netlist CELL=name`: the cell's netlists from its xschem schematic.

    build/netlist/<cell>.spice   subcircuit for ngspice (kit device calls `XM1 ... sg13_lv_nmos`)
    build/netlist/<cell>.cdl     CDL for the kit LVS deck (`MM1 ...`: M/R/C element letters)

Python API (used by the benches, LVS and the planted faults):

    netlist(cell, cdl=False, params=None) -> Path
    netlist_with(cell, changes, folder, cdl=False) -> Path   (instance attributes given directly)

The schematic cells/<cell>/<cell>.sch holds one size (its default). For a sweep or a
layout of another size, `params` are the cell's generator parameters (the same dict
`python -m coxpump.layout` takes): the generator module's
`schematic_params(**params) -> {instance: {attribute: value}}` says which instance
attributes change, a copy of the schematic with those values is written under
build/netlist/<cell>@<tag>/ and netlisted from there (output
build/netlist/<cell>@<tag>/<cell>.spice|.cdl, tag = short hash of the parameters).
So the schematic stays the one source of connectivity; only sizes are substituted.

Hierarchy: cells/ is on xschem's library path, so a schematic places another cell's
symbol as `inverter_driver/inverter_driver.sym`; xschem writes its subcircuit too.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from coxpump import env


def _rcfile() -> Path:
    """The kit's xschemrc, plus cells/ on the symbol path (for hierarchical cells)."""
    kit_rc = env.kit_file("libs.tech/xschem/xschemrc")
    rc = env.build_dir("netlist") / "xschemrc"
    text = (f"source {{{kit_rc}}}\n"
            f"append XSCHEM_LIBRARY_PATH \":{env.CELLS}\"\n")
    if not rc.exists() or rc.read_text() != text:
        env.write_atomic(rc, text)
    return rc


def schematic(cell: str) -> Path:
    sch = env.CELLS / cell / f"{cell}.sch"
    if not sch.exists():
        raise env.SetupError(f"no schematic for cell '{cell}': cells/{cell}/{cell}.sch")
    return sch


# An instance line `C {sym} x y rot flip {attrs}`; attrs may span lines, up to the closing brace.
_INST = re.compile(r"^C \{[^}]*\} [-\d.e]+ [-\d.e]+ \d \d \{(.*?)\}", re.S | re.M)


def substitute(sch_text: str, changes: dict) -> str:
    """Set instance attributes in schematic text: {"M1": {"w": "2u", "ng": "4"}}."""
    todo = {k: dict(v) for k, v in changes.items()}

    def repl(m: re.Match) -> str:
        attrs = m.group(1)
        name = re.search(r"(?:^|\s)name=(\S+)", attrs)
        if not name or name.group(1) not in todo:
            return m.group(0)
        for key, val in todo.pop(name.group(1)).items():
            pat = re.compile(rf"(^|\s){re.escape(key)}=(\"[^\"]*\"|\S+)")
            if pat.search(attrs):
                attrs = pat.sub(lambda mm: f"{mm.group(1)}{key}={val}", attrs, count=1)
            else:
                attrs = attrs.rstrip("\n") + f"\n{key}={val}\n"
        return m.group(0)[: m.start(1) - m.start(0)] + attrs + "}"

    out = _INST.sub(repl, sch_text)
    if todo:
        raise ValueError(f"schematic has no instance named {', '.join(sorted(todo))}")
    return out


def _variant(cell: str, params: dict) -> tuple[Path, str]:
    """Write the sized copy of the schematic; return its path and tag."""
    from coxpump.layout import find_generator  # the generator owns the size mapping

    mod = find_generator(cell)
    full = mod.check_params(params) if hasattr(mod, "check_params") else {**mod.DEFAULT, **params}
    if not hasattr(mod, "schematic_params"):
        raise env.SetupError(f"cell '{cell}': its generator has no schematic_params() for sized netlists")
    changes = mod.schematic_params(**full)
    tag = hashlib.sha1(json.dumps(full, sort_keys=True, default=str).encode()).hexdigest()[:10]
    folder = env.build_dir("netlist", f"{cell}@{tag}")
    src = schematic(cell)
    text = substitute(src.read_text(), changes)
    sch = folder / f"{cell}.sch"
    if not sch.exists() or sch.read_text() != text:
        env.write_atomic(sch, text)
    sym = src.with_suffix(".sym")
    if sym.exists():
        env.copy_atomic(sym, folder / sym.name)
    return sch, tag


def netlist_with(cell: str, changes: dict, folder: Path, cdl: bool = False) -> Path:
    """Netlist a copy of the cell's schematic with these instance attributes
    ({instance: {attr: value}}, as `schematic_params` gives them), written into `folder`
    (a planted fault's own folder): for a netlist that no generator parameter describes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    src = schematic(cell)
    sch = folder / f"{cell}.sch"
    sch.write_text(substitute(src.read_text(), changes))
    if src.with_suffix(".sym").exists():
        shutil.copy(src.with_suffix(".sym"), folder / f"{cell}.sym")
    return xschem_netlist(sch, folder / (f"{cell}.cdl" if cdl else f"{cell}.spice"), _rcfile(), cdl)


def netlist(cell: str, cdl: bool = False, params: dict | None = None) -> Path:
    """Netlist cells/<cell>/<cell>.sch (or its sized copy) with xschem; return the file."""
    if params:
        sch, _ = _variant(cell, params)
        out_dir = sch.parent
    else:
        sch = schematic(cell)
        out_dir = env.build_dir("netlist")
    return xschem_netlist(sch, out_dir / (f"{cell}.cdl" if cdl else f"{cell}.spice"), _rcfile(), cdl)


def xschem_netlist(sch: Path, out: Path, rcfile: Path, cdl: bool = False) -> Path:
    """Netlist the schematic `sch` with xschem into `out` (CDL for LVS when `cdl`)."""
    out_dir, name = out.parent, out.name
    # lvs_ignore: instances marked lvs_ignore=open (simulation-only parts) stay out of the CDL.
    # undo_type memory: xschem keeps its undo buffer in memory, not in files under
    # ~/.xschem (runs started in the same second otherwise clash there and exit 1).
    tcl = "set top_is_subckt 1; set undo_type memory" + ("; set lvs_netlist 1; set lvs_ignore 1" if cdl else "")
    log = out_dir / f"{name}.xschem.log"
    # xschem writes into a private folder and the result is moved into place in one step:
    # benches and extraction running in parallel threads read these files while another
    # thread netlists the same cell (a hierarchy shares its sub-cells).
    tmp = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=out_dir))
    try:
        # xschem makes ~/.xschem at its first start; on an empty HOME two first starts at
        # once race for it, so it is made here first
        (Path.home() / ".xschem").mkdir(exist_ok=True)
        cmd = [env.tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "-o", str(tmp), "-N", name, "--tcl", tcl, str(sch)]
        with open(tmp / "xschem.log", "w") as fh:
            proc = subprocess.run(cmd, cwd=tmp, env=env.tool_env(), stdout=fh, stderr=subprocess.STDOUT)
        os.replace(tmp / "xschem.log", log)
        made = tmp / name
        if proc.returncode != 0 or not made.exists() or ".subckt" not in made.read_text().lower():
            raise env.SetupError(f"xschem could not netlist {sch.name} (log {log})")
        os.replace(made, out)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="coxpump.verify.netlist", description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--param", action="append", default=[], metavar="k=v",
                    help="generator parameter for a sized copy of the schematic")
    a = ap.parse_args(argv)
    try:
        if not a.cell:
            raise env.SetupError("CELL is not given (make netlist CELL=name)")
        from coxpump.layout import find_generator, parse_params
        params = parse_params(a.param, find_generator(a.cell).DEFAULT) if a.param else None
        for cdl in (False, True):
            print(netlist(a.cell, cdl=cdl, params=params).relative_to(env.REPO))
    except (env.SetupError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
