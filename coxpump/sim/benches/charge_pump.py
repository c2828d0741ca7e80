"""Pump rows of spec/coxpump.yaml from the charge_pump benches (cells/charge_pump/bench_*.spice).

Short form (quick=True): corners.QUICK (typical + the two extremes), start-up bench (state
00 from power-up, counter expiry, state 11; 60 us after the switch) and the held-state
power bench (00 and 11, capacitive load). Full form: corners.full() trimmed to what the
pump is sensitive to (see FULL_NOTE), 90 us after the switch, plus VCE against five load
currents and the VDD line steps at typical.

Rows: load, load_capacitance, pump_capacitance, vce_state00, vce_state11, rise_time_90,
ripple, input_power_ratio, device_voltage_margin. (core_area comes from the layout issue.)
"""
from __future__ import annotations

import re
import time
from pathlib import Path

from coxpump import env
from coxpump.sim import corners as cn
from coxpump.sim import ngspice
from coxpump.sim import pump_bench as pb
from coxpump.spec import progress
from coxpump.spec.results import Row

BLOCK = "charge_pump"
STATE_T_STOP = 12e-6          # held-state measuring step (after pump_bench.SETTLE_T of settling)

FULL_NOTE = ("full form: 5 MOS corners x cap/res typ, bcs, wcs paired x -40/27/85 C x "
             "1.08/1.2/1.32 V is 135 start-up runs of ~3 min; trimmed to every MOS corner at "
             "the paired cap/res extreme that slows it (wcs) or speeds it (bcs), at the "
             "temperature/supply pairs that bound it, plus typical")


# The rows each bench of this module gives (their short-form corners are read per row from
# spec/coxpump.yaml: corners.quick, or the row's own quick_corners).
STARTUP_ROWS = ("vce_state00", "rise_time_90", "ripple", "device_voltage_margin", "load", "load_capacitance")
LINE_ROWS = ("vce_state11",)
POWER_ROWS = ("input_power_ratio",)


def _trimmed() -> list[cn.Corner]:
    out = [cn.TYPICAL]
    g = cn.SUPPLY
    tlo, _, thi = cn.TEMPERATURES
    for mos in cn.MOS:
        out.append(cn.Corner(mos=mos, cap="wcs", res="wcs", temp_c=thi, vdd_v=g[0]))
        out.append(cn.Corner(mos=mos, cap="bcs", res="bcs", temp_c=tlo, vdd_v=g[2]))
        out.append(cn.Corner(mos=mos, cap="typ", res="typ", temp_c=cn.TYPICAL.temp_c, vdd_v=g[0]))
        # cold + low supply: least gate drive for the stage switches in state 11
        out.append(cn.Corner(mos=mos, cap="wcs", res="wcs", temp_c=tlo, vdd_v=g[0]))
    return out


def full_corners() -> list[cn.Corner]:
    """The full form's corners: the trimmed grid (FULL_NOTE) and every pump row's short-form
    corners (so the full form always holds the short one)."""
    rows = STARTUP_ROWS + LINE_ROWS + POWER_ROWS + ("reducer_half_level",)
    return cn.union(_trimmed(), *(cn.row_quick(r) for r in rows))


# Device-voltage stress corner of the short form (spec/coxpump.yaml device_voltage_margin
# quick_corners, its last entry): the worst of the {bcs, -40 C, 1.32 V} corners in a start-up
# scan (session 5, reltol 1e-4, device margin: ss -0.098 V, fs -0.070, tt -0.041, ff +0.025,
# sf +0.005 V). The corners.quick extremes (ss hot and low, ff cold and high) miss it: the
# over-voltage on the 00 -> 11 edge grows with a slow NMOS at a high, cold supply.
STRESS = cn.row_quick("device_voltage_margin")[-1]


def corners(quick: bool) -> list[cn.Corner]:
    """The held-state corners (power pair: states 00 and 11)."""
    return cn.union(*(cn.row_quick(r) for r in POWER_ROWS)) if quick else full_corners()


def line_corners(quick: bool) -> list[cn.Corner]:
    """The state-11 VCE corners."""
    return cn.union(*(cn.row_quick(r) for r in LINE_ROWS)) if quick else full_corners()


def startup_corners(quick: bool) -> list[cn.Corner]:
    """The start-up bench's corners: every start-up row's short-form corners (the device
    margin's include the stress corner); the full form has them all."""
    return cn.union(*(cn.row_quick(r) for r in STARTUP_ROWS)) if quick else full_corners()


def pump_capacitance_pf(netlist: Path) -> float:
    """Installed pumping capacitance: the cap_cmim of the four pump_stage instances (drawn area)."""
    text = netlist.read_text()
    m = re.search(r"\.subckt pump_stage .*?\.ends", text, re.S | re.I)
    if not m:
        raise RuntimeError("pump_stage subcircuit not in the charge_pump netlist")
    total = 0.0
    for w, l, mult in re.findall(r"cap_cmim w=([\d.e+-]+)u? l=([\d.e+-]+)u?(?: m=(\d+))?", m.group(0)):
        w_um, l_um = float(w), float(l)
        total += (w_um * l_um * 1.5e-3 + 2 * (w_um + l_um) * 40e-6) * int(mult or 1)   # pF, kit symbol's formula
    stages = len(re.findall(r"^X\S+ .* pump_stage\s*$", text, re.M | re.I))
    return total * stages


def _row(parameter, value, unit, c: cn.Corner, view: str, seed: str = "", decks: tuple = ()) -> Row:
    return Row(block=BLOCK, parameter=parameter, measured=value, unit=unit, view=view,
               corner=c.name, temp_c=c.temp_c, vdd_v=c.vdd_v, seed=seed, decks=tuple(decks))


STARTUP_FIGURES = (("vce_state00", "%"), ("rise_time_90", "us"), ("ripple", "mV"),
                ("device_voltage_margin", "V"), ("load", "uA"), ("load_capacitance", "pF"))


def startup_rows(res: pb.StartupResult, view: str) -> list[Row]:
    """The start-up bench's rows; `load` and `load_capacitance` are measured in the same run
    (the current the sink drew over the state-00 window; the charge into the load capacitor
    over the rise over its voltage change)."""
    c = res.corner
    value = {"vce_state00": 100 * res.v00 / (3 * c.vdd_v), "rise_time_90": res.rise_us,
             "ripple": max(res.ripple00_mv, res.ripple11_mv),    # last period of each state
             "device_voltage_margin": res.margin_v, "load": res.load_ua, "load_capacitance": res.load_cap_pf}
    return [_row(p, value[p], u, c, view, decks=(res.run.deck,)) for p, u in STARTUP_FIGURES]


def aborted_startup_rows(c: cn.Corner, view: str, err: Exception) -> list[Row]:
    """NaN rows of a start-up run that aborted under every numerical setting (they fail, and
    the report says why); they name the decks that aborted."""
    return [_row(p, float("nan"), u, c, view, decks=getattr(err, "decks", ())) for p, u in STARTUP_FIGURES]


def jobs(quick: bool, view: str) -> list[tuple]:
    """The bench jobs of this form: (kind, corner or (corner, state)). Longest chains first,
    so the last jobs to start are short ones (2 cores, session 6, one thread per run: state 11
    settle + measure ~230 s, load line 2 x ~80 s, state 00 ~150 s, start-up ~100 s)."""
    cs = corners(quick)
    return ([("state", (c, "11")) for c in cs] + [("line", c) for c in line_corners(quick)]
            + [("state", (c, "00")) for c in cs]
            + [("startup", c) for c in startup_corners(quick)])


def _where(c: cn.Corner) -> str:
    return f"{c.name} {c.temp_c:g}C {c.vdd_v:g}V"


def _progress(kind: str, arg, res, seconds: float) -> None:
    c, what = (arg[0], f"state {arg[1]}") if kind == "state" else (arg, "load line 11" if kind == "line" else kind)
    if isinstance(res, Exception):
        fig = "ABORTED (NaN rows)"
    elif kind == "startup":
        fig = f"t90 {res.rise_us:.1f} us, VCE00 {100 * res.v00 / (3 * c.vdd_v):.1f} %, margin {res.margin_v:.3f} V"
    elif kind == "line":
        fig = f"VCE11 {100 * res.vout_at(pb.IL_HOLD) / (3 * c.vdd_v):.1f} %"
    else:
        fig = f"vout {res['vavg']:.3f} V"
    progress.done(BLOCK, f"{what} {_where(c)}", fig, seconds)


def run(quick: bool, view: str) -> list[Row]:
    pump, cnt = pb.netlists(view)
    cs = corners(quick)
    todo = jobs(quick, view)

    def one(job):
        kind, arg = job
        t0 = time.monotonic()
        # An aborted transient is a measured outcome, not a crash of the checker: its rows
        # come out NaN, so they fail and the report says why (spec/known_shortfalls.yaml).
        try:
            if kind == "startup":
                res = pb.run_startup(arg, quick, pump, cnt)
            elif kind == "line":
                # state 11's own settling (Rout*CL ~ 25 us, 250 us to 0.01 mV) outlasts the
                # start-up bench: its VCE comes from the load line, settled in 15 us; a 300 us
                # direct transient settles 0.12 points above it (report, session 8)
                res = pb.run_loadline(arg, "11", pump, cnt, workers=1)
            else:
                c, s = arg
                res = pb.run_state(c, s, 0.0, pump, cnt, STATE_T_STOP)
        except (RuntimeError, ngspice.SimError) as e:
            res = e
        _progress(kind, arg, res, time.monotonic() - t0)
        return res

    results = env.parallel(one, todo)
    rows: list[Row] = [_row("pump_capacitance", pump_capacitance_pf(pump), "pF", cn.TYPICAL, view)]
    by_state = {}
    nan = float("nan")
    for job, res in zip(todo, results):
        c = job[1] if job[0] != "state" else job[1][0]
        where = f"{c.name} {c.temp_c:g}C {c.vdd_v:g}V"
        if isinstance(res, Exception):
            print(f"  charge_pump {job[0]} {where}: ABORTED: {res}")
        if job[0] == "startup" and isinstance(res, Exception):
            rows += aborted_startup_rows(c, view, res)
        elif job[0] == "startup":
            rows += startup_rows(res, view)
            print(f"  charge_pump startup {where}: "
                  f"v00 {res.v00:.3f} V, v11 {res.v11:.3f} V (moving {100 * res.settle_err:.1f}% in 10 us), "
                  f"t90 {res.rise_us:.1f} us from {res.v_start:.3f} V, "
                  f"ripple {res.ripple00_mv:.1f}/{res.ripple11_mv:.1f} mV, "
                  f"load {res.load_ua:.3f} uA, {res.load_cap_pf:.2f} pF, "
                  f"margin {res.margin_v:.3f} V at {res.margin_at} [{res.numerics}, "
                  f"{res.aborted_before} aborted before; {res.run.seconds:.0f} s]")
        elif job[0] == "line" and isinstance(res, Exception):
            rows.append(_row("vce_state11", nan, "%", c, view, decks=getattr(res, "decks", ())))
        elif job[0] == "line":
            v = res.vout_at(pb.IL_HOLD)
            rows.append(_row("vce_state11", 100 * v / (3 * c.vdd_v), "%", c, view,
                             decks=tuple(r.deck for r in res.runs)))
            print(f"  charge_pump state 11 load line {where}: "
                  f"Voc {res.voc:.3f} V, Rout {res.rout / 1e6:.2f} MOhm, vout(0.2 uA) {v:.3f} V")
        else:
            by_state[(job[1][0], job[1][1])] = res
    for c in cs:
        r00, r11 = by_state[(c, "00")], by_state[(c, "11")]
        if not isinstance(r00, Exception) and not isinstance(r11, Exception):
            try:   # both states under one numerical setting (integration methods bias power)
                pair = pb.run_state_pair(c, ("00", "11"), 0.0, pump, cnt, STATE_T_STOP,
                                         done={"00": r00, "11": r11})
                r00, r11 = pair["00"], pair["11"]
            except (RuntimeError, ngspice.SimError) as e:
                print(f"  charge_pump power {c.name}: no common numerical setting: {e}")
                r00 = e
        if isinstance(r00, Exception) or isinstance(r11, Exception):
            # the NaN row names the decks that aborted (and the other state's, if it ran)
            decks = tuple(d for r in (r00, r11) for d in (getattr(r, "decks", ()) if isinstance(r, Exception)
                                                           else pb.state_decks(r)))
            rows.append(_row("input_power_ratio", nan, "ratio", c, view, decks=decks))
            continue
        # the charge drawn from VDD over the window (the bench's integrator): the average of
        # i(VDD) under gear-2 reads ~2 % low (report, session 8); printed beside it
        p00, p11 = (pb.state_power(r, c, STATE_T_STOP) for r in (r00, r11))
        a00, a11 = -r00["ivdd"] * c.vdd_v, -r11["ivdd"] * c.vdd_v
        rows.append(_row("input_power_ratio", p11 / p00 if p00 > 0 else nan, "ratio", c, view,
                         decks=pb.state_decks(r00) + pb.state_decks(r11)))
        print(f"  charge_pump power {c.name} {c.temp_c:g}C {c.vdd_v:g}V: P00 {p00 * 1e9:.0f} nW at "
              f"{r00['vavg']:.3f} V (drift {1e3 * (r00['vavg'] - r00['vdrift']):+.1f} mV/5 us) [{r00.numerics}], "
              f"P11 {p11 * 1e9:.0f} nW at {r11['vavg']:.3f} V (drift {1e3 * (r11['vavg'] - r11['vdrift']):+.1f} "
              f"mV/5 us) [{r11.numerics}], vck11/vdd {r11['vckavg'] / c.vdd_v:.3f}; from avg i(VDD) "
              f"{a00 * 1e9:.0f}/{a11 * 1e9:.0f} nW")
    if not quick:
        # printed diagnostics of the full form (no row rests on them): one that aborts is said
        # and does not take the rows with it
        extras = [load_sweep, line_steps] + ([power_split] if view == "schematic" else [])
        for extra in extras:
            try:
                extra(pump, cnt)
            except (RuntimeError, ngspice.SimError) as e:
                print(f"  charge_pump {extra.__name__}: ABORTED: {' '.join(str(e).split())[:300]}")
    return rows


LOADS_UA = (0.1, 0.2, 0.5, 1.0, 1.5, 2.0)


def load_sweep(pump: Path, cnt: Path) -> None:
    """Full form: VCE against load in both states at typical, from three-point load lines
    (printed; the spec rows hold the load each state is specified at)."""
    c = cn.TYPICAL
    for s in ("00", "11"):
        ll = pb.run_loadline(c, s, pump, cnt, fracs=(0.6, 0.75, 0.9), tag="_sweep")
        vce = ", ".join(f"{il:g} uA {100 * ll.vout_at(il * 1e-6) / (3 * c.vdd_v):.1f}%" for il in LOADS_UA)
        print(f"  charge_pump VCE vs load, state {s} (Voc {ll.voc:.3f} V, Rout {ll.rout / 1e6:.2f} MOhm, "
              f"fit residual {ll.residual_ua:.3f} uA): {vce}")


def line_steps(pump: Path, cnt: Path) -> None:
    """Full form: VDD steps 1.08 -> 1.32 -> 1.08 V in state 11 at the hold load (printed)."""
    r = pb.run_line_step(pump, cnt)
    print(f"  charge_pump line step (state 11, 0.2 uA): vout {r['vlo1']:.3f} V at 1.08 V -> "
          f"{r['vhi']:.3f} V at 1.32 V -> {r['vlo2']:.3f} V at 1.08 V; max {r['vpk']:.3f} V")


def power_split(pump: Path, cnt: Path) -> None:
    """Full form: where the input power of each held state goes, at typical (printed)."""
    c = cn.TYPICAL
    for s in ("00", "11"):
        p = pb.power_breakdown(c, s, pump, cnt, STATE_T_STOP)
        print(f"  charge_pump power split, state {s} at typical (nW): "
              + ", ".join(f"{k} {v * 1e9:.0f}" for k, v in p.items()))
