"""The hand model checked by a transistor-level run: the planned stages (kit devices and
cap_cmim, sizes from spec/coxpump.yaml) driven by IDEAL two-phase clocks, so that what
is compared is the model of eq. (6), (10), (11), not the drivers or the reducer.

This is a test bench (ideal sources live here, never inside a block). It is not a spec
bench: the pump helpers' benches in cells/charge_pump measure the real block.

Findings that the paper's model does not contain and that the pump design must respect:
* The cross-coupled stage conducts from output back to input while both flying nodes
  pass mid-swing, so slow bottom-plate edges cost VCE in state 00 (1.08 V, 1 uA-class
  load: about 85 % at 1-2 ns edges, 79.5 % at 10 ns). Drivers must give edges of a few ns.
* A start-up bench must not load vout with an ideal current sink from t = 0: the DC
  operating point then pulls vout to about -1.8 V. A resistor of 0.8*3*VDD/1 uA (or a sink
  that cannot pull vout below ground) is used here.
"""
from __future__ import annotations

import math

from coxpump.sim import ngspice


def _mos(name, d, g, s, b, size):
    return (f"X{name} {d} {g} {s} {b} {size['model']} w={size['w_um']}u l={size['l_um']}u "
            f"ng={size['ng']} m=1")


def deck(sizes: dict, c_branch_f: float, vdd_v: float, state: str = "00", corner: str = "tt",
         temp_c: float = 27.0, edge_ns: float = 2.0, f_hz: float = 1e6, c_load_f: float = 20e-12,
         r_load_ohm: float | None = None, tstop_s: float = 80e-6) -> str:
    if state not in ("00", "11"):
        raise ValueError(f"simcheck state must be 00 or 11 (got {state!r})")
    if not edge_ns > 0:
        raise ValueError(f"edge_ns must be > 0 (got {edge_ns!r})")
    side_um = math.sqrt(c_branch_f / 1.5e-15)          # cap_cmim at 1.5 fF/um2
    side_um = round(side_um * 200) / 200                # 5 nm grid
    vck = vdd_v / 2 if state == "11" else vdd_v
    period_ns = 1e9 / f_hz
    width_ns = period_ns / 2 - edge_ns
    sn, sp = sizes["stage_nmos"], sizes["stage_pmos"]
    stages = (1, 2, 3, 4) if state == "11" else (3, 4)
    node = {0: "vdd", 1: "n1", 2: "n2" if state == "11" else "vdd", 3: "n3", 4: "vout"}
    lines = [f"* coxpump simcheck: ideal-clock pump, state {state}",
             f".lib cornerMOSlv.lib mos_{corner}", ".lib cornerCAP.lib cap_typ", f".temp {temp_c:g}",
             ".subckt stage in out ck ckb",
             _mos("NA", "a", "b", "in", "in", sn), _mos("PA", "a", "b", "out", "out", sp),
             _mos("NB", "b", "a", "in", "in", sn), _mos("PB", "b", "a", "out", "out", sp),
             f"XCA a ck cap_cmim w={side_um}u l={side_um}u",
             f"XCB b ckb cap_cmim w={side_um}u l={side_um}u",
             ".ends stage",
             f"Vdd vdd 0 {vdd_v}",
             f"Vck ck 0 pulse(0 {vck} 0 {edge_ns}n {edge_ns}n {width_ns}n {period_ns}n)",
             f"Vckb ckb 0 pulse({vck} 0 0 {edge_ns}n {edge_ns}n {width_ns}n {period_ns}n)",
             f"Cl vout 0 {c_load_f}"]
    if r_load_ohm:
        lines.append(f"Rl vout 0 {r_load_ohm}")
    for k in stages:
        a, b = ("ck", "ckb") if k % 2 else ("ckb", "ck")
        lines.append(f"X{k} {node[k - 1]} {node[k]} {a} {b} stage")
    t_avg = 10.0 / f_hz
    lines += [".control", f"tran 1n {tstop_s}",
              f"meas tran vend avg v(vout) from={tstop_s - t_avg} to={tstop_s}",
              "let v90 = 0.9*vend",
              "meas tran t90 when v(vout)=v90 rise=1",
              "echo RESULT vend $&vend",
              "echo RESULT t90 $&t90",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state00(sizes: dict, c_branch_f: float, vdd_v: float = 1.08, corner: str = "tt", temp_c: float = 27.0,
            edge_ns: float = 2.0, i_load_a: float = 1e-6) -> dict:
    """Start-up state with a resistive load that draws at least i_load_a whenever VCE >= 80 %
    (R = 0.8*3*VDD/IL); returns vout, VCE, t90 (from vout ~ 0) and the load current."""
    r_load = 0.8 * 3 * vdd_v / i_load_a if i_load_a > 0 else None
    text = deck(sizes, c_branch_f, vdd_v, "00", corner, temp_c, edge_ns, r_load_ohm=r_load)
    run = ngspice.run(text, ngspice.by_deck("sizing/simcheck_00", text))
    v = run["vend"]
    return {"vout": v, "vce": v / (3 * vdd_v), "t90": run["t90"], "i_load": v / r_load if r_load else 0.0,
            "seconds": run.seconds}
