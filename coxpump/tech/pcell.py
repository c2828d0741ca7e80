"""Kit devices from the SG13_dev PCells, cached per parameter set under build/pcell/.

The PCells run in-process with the PyPI klayout module: the sg13g2 technology is
registered from the kit's sg13g2.lyt, the kit's python folders go on sys.path and
KLAYOUT=1 is set (without it ptap1/ntap1/via_stack take other parameters). This was
checked XOR-identical against `klayout -zz` (the toolchain notes). Each device is written once
to build/pcell/<cell>.gds, with a cell name built from its parameters, and read back
from there: the GDS of a design merges these cells in (coxpump.tech.gds).

Parameters are the PCell's own strings with units ({"w": "1u", "l": "0.13u", "ng": "2"}).
"""
from __future__ import annotations

import contextlib
import functools
import io
import os
import re
import shutil
import sys
import tempfile
import threading
from pathlib import Path

from coxpump import env

DEVICES = ("nmos", "pmos", "nmosHV", "pmosHV", "cmim", "rppd", "ptap1", "ntap1", "isolbox", "via_stack", "dpantenna")
LIB = "SG13_dev"


_LOAD_LOCK = threading.Lock()


@functools.lru_cache(maxsize=None)
def _library():
    import klayout.db as db

    kl = env.pdk_root() / "libs.tech" / "klayout"
    lyt = env.kit_file("libs.tech/klayout/tech/sg13g2.lyt")
    os.environ["KLAYOUT"] = "1"
    os.environ.setdefault("KLAYOUT_PATH", str(kl))
    if not db.Technology.has_technology("sg13g2"):
        tech = db.Technology.create_technology("sg13g2")
        tech.load(str(lyt))
    for p in (kl / "python", kl / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    # The kit library prints a psutil warning on import when psutil is absent. It writes
    # its preprocessed modules at fixed names in the temp folder while it loads, so the
    # load gets a folder of its own (env.private_tmpdir): other runs load it at once.
    # tempfile.tempdir is the process's: the lock keeps two threads from swapping it.
    with _LOAD_LOCK:
        private = env.private_tmpdir()
        shared, tempfile.tempdir = tempfile.tempdir, str(private)
        said = io.StringIO()
        try:
            with contextlib.redirect_stdout(said), contextlib.redirect_stderr(said):
                import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
        except SystemExit:
            # a module that fails to load makes the library print its traceback and exit
            last = (said.getvalue().strip().splitlines() or ["no message"])[-1]
            raise env.SetupError(f"kit PCell library {LIB} did not load: {last}") from None
        finally:
            tempfile.tempdir = shared
            shutil.rmtree(private, ignore_errors=True)
    if LIB not in db.Library.library_names():
        raise env.SetupError(f"kit PCell library {LIB} did not register (libs.tech/klayout/python)")
    return db


def cell_name(device: str, params: dict) -> str:
    """A readable, parameter-unique GDS cell name: nmos_w1u_l0p13u_ng2."""
    parts = [device]
    for k in sorted(params):
        v = re.sub(r"[^A-Za-z0-9]", lambda m: "p" if m.group(0) == "." else "", str(params[k]))
        parts.append(f"{k}{v}")
    if len(parts) == 1:
        parts.append("default")   # never the PCell's own name (the generator's cell would clash)
    return "_".join(parts)


def device_gds(device: str, params: dict, tie: bool = False) -> tuple[Path, str]:
    """Generate (or reuse) the PCell; return (gds path, cell name).

    tie=True (ptap1/ntap1 only): the PCell's 'sub!'/'well' text is left out. The kit LVS
    deck makes a tap with that text a two-terminal ptap1/ntap1 device (tie to a separate
    substrate/well net); without it the tap is a plain connection, so the bulk of the
    transistors is the supply net itself, as in the kit's standard cells and in our
    schematics (NMOS B=vss, PMOS B=vdd, no tap devices).
    """
    if device not in DEVICES:
        raise ValueError(f"device '{device}' is not one of the kit PCells used here ({', '.join(DEVICES)})")
    params = {k: str(v) for k, v in params.items()}
    if tie and device not in ("ptap1", "ntap1"):
        raise ValueError(f"tie=True is for ptap1/ntap1, not {device}")
    name = cell_name(device, params) + ("_tie" if tie else "")
    path = env.build_dir("pcell") / f"{name}.gds"
    if path.exists():
        return path, name
    # One PCell at a time in this process: the kit library keeps each PCell variant in its
    # own layout, shared by every thread, and two threads making PCells at once left a
    # wrong cell in the cache (an ntap1 56 x 30 um with 222 shapes, where 6 x 1 um with 24
    # is right; eight-core run of make test). Other processes have libraries of their own,
    # but one cache: the first to make a device writes it and the others read that file
    # (the kit writes a cell's shapes in an order that differs from process to process, and
    # every layout of the build must be made of the same bytes).
    with _GEN_LOCK, env.build_lock(f"pcell_{name}"):
        if path.exists():
            return path, name
        return _generate(device, params, tie, name, path)


_GEN_LOCK = threading.Lock()


def _generate(device: str, params: dict, tie: bool, name: str, path: Path) -> tuple[Path, str]:
    db = _library()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    pc = ly.create_cell(device, LIB, params)
    if pc is None:
        raise ValueError(f"PCell {LIB}/{device} refused parameters {params}")
    top = ly.create_cell(name)
    top.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
    top.flatten(True)
    if tie:
        for li in ly.layer_indexes():
            texts = [s for s in top.shapes(li).each() if s.is_text()]
            for s in texts:
                top.shapes(li).erase(s)
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    tmp = env.aside_path(path)
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    ly.write(str(tmp), opts)
    os.replace(tmp, path)  # atomic: parallel runs never read a half-written cache file
    return path, name


def load(device: str, params: dict, tie: bool = False):
    """(klayout.db.Layout, Cell) of the cached device."""
    db = _library()
    path, name = device_gds(device, params, tie)
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.cell(name)
