"""Planted fault of the charge pump: the cross-coupled PMOS of every pump stage cut to the
kit's minimum width (0.15 um, one finger). The statement of work's fault: "VCE falls".

The fault is planted in a scratch copy of the pump's schematics under
build/faults/pump_pmos_min/cells/, netlisted from there with xschem, and the held-state
load-line bench runs on it in state 11 at the 0.2 uA hold load, at the slow/cold/low-supply
corner of the full form (FAULT_CORNER), where the stage PMOS has only VDD/2 of gate drive:
steady VCE from the pump's Thevenin line. At typical the cut costs only ~2 points of VCE
(1 MHz, sub-uA currents: even a 0.15 um PMOS transfers most of the charge), so the catch is
made where the spec's corner set makes it matter. The figure is held against the limit of
vce_state11_hold (the designer's row beside vce_state11: state 11 at the hold load), which
the intact pump passes there (90.1 %, session 10); the Specification's vce_state11 at 1 uA fails on the
intact pump too (spec/known_shortfalls.yaml), so it could not show the fault. The twin runs
the intact pump through the same check at the same corner: it must pass.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from coxpump import env
from coxpump.faults import Fault

CELLS_USED = ("charge_pump", "pump_stage", "clock_reducer", "counter")
MIN_W = "0.15u"


def plant(folder: Path, width: str = MIN_W) -> Path:
    """Copy the pump's cells into folder/cells with MP1/MP2 of pump_stage at `width`; return
    the charge_pump netlist written from the copy."""
    from coxpump.verify.netlist import substitute, xschem_netlist

    cells = folder / "cells"
    if cells.exists():
        shutil.rmtree(cells)
    for c in CELLS_USED:
        shutil.copytree(env.CELLS / c, cells / c)
    sch = cells / "pump_stage" / "pump_stage.sch"
    sch.write_text(substitute(sch.read_text(), {"MP1": {"w": width, "ng": "1"},
                                                "MP2": {"w": width, "ng": "1"}}))
    rc = folder / "xschemrc"
    rc.write_text(f"source {{{env.kit_file('libs.tech/xschem/xschemrc')}}}\n"
                  f"append XSCHEM_LIBRARY_PATH \":{cells}\"\n")
    out = xschem_netlist(cells / "charge_pump" / "charge_pump.sch", folder / "charge_pump.spice", rc)
    text = out.read_text()
    if f"w={width}" not in text:
        raise RuntimeError("planted width not found in the netlist of the copy")
    return out


ROW_ID = "vce_state11_hold"


def vce_limits() -> dict:
    import yaml
    rows = yaml.safe_load(env.SPEC_YAML.read_text())["rows"]
    return {ROW_ID: float(rows[ROW_ID]["limit_min"])}


# Where the stage PMOS has least drive: slow corner, cold, low supply, state 11 (VDD/2 of
# gate swing). A corner of the full form; the intact pump holds 90.1 % there (its twin, session 10).
FAULT_CORNER = dict(mos="ss", cap="wcs", res="wcs", temp_c=-40.0, vdd_v=1.08)


def measure_vce(pump: Path, tag: str) -> dict:
    """Steady VCE (% of 3*VDD) of state 11 at the hold load from the load-line bench
    (cells/charge_pump/bench_vce_load.spice): settled in 15 us where the output itself
    would take Rout*CL ~ 40 us (or, for a starved pump, milliseconds)."""
    from coxpump.sim import corners as cn
    from coxpump.sim import counter
    from coxpump.sim import pump_bench as pb

    cnt = counter.spice_netlist("typ")
    c = cn.Corner(**FAULT_CORNER)
    ll = pb.run_loadline(c, "11", pump, cnt, tag=tag)
    i_low = ll.points[0][1]
    print(f"  state 11 at {c.name} {c.temp_c:g}C {c.vdd_v:g}V: delivers {i_low * 1e9:.0f} nA at "
          f"{100 * ll.points[0][0] / (3 * c.vdd_v):.0f}% of 3*VDD (hold load {pb.IL_HOLD * 1e9:.0f} nA)")
    return {ROW_ID: 100 * ll.vout_at(pb.IL_HOLD) / (3 * c.vdd_v)}


def _fails(vce: dict) -> bool:
    lim = vce_limits()
    print("  " + ", ".join(f"{k} {v:.1f}% (limit {lim[k]:g}%)" for k, v in vce.items()))
    return any(not v >= lim[k] for k, v in vce.items())


def check_pmos_min() -> bool:
    folder = env.build_dir("faults", "pump_pmos_min")
    return _fails(measure_vce(plant(folder), "_fault_pmos_min"))


def intact_passes() -> bool:
    """The twin: the intact pump's schematic through the same check at the same corner."""
    from coxpump.verify.netlist import netlist
    return not _fails(measure_vce(netlist("charge_pump"), "_fault_intact"))


FAULT_CORNER_KEY = "ss/wcs/wcs -40C 1.08V"
FAULTS = [Fault(name="pump_pmos_min_width", caught_by=f"spec {ROW_ID} ({FAULT_CORNER_KEY})",
                check=check_pmos_min, twin=intact_passes, row=ROW_ID, corner=FAULT_CORNER_KEY)]
