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
LINE_ROWS = ("vce_state11_hold",)
AT_LOAD_ROWS = ("vce_state11", "input_power_ratio", "power_equal_output", "ripple")
POWER_ROWS = ("input_power_ratio_noload",)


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
    rows = STARTUP_ROWS + LINE_ROWS + AT_LOAD_ROWS + POWER_ROWS + ("reducer_half_level",)
    return cn.union(_trimmed(), *(cn.row_quick(r) for r in rows))


# Device-voltage stress corner of the short form (spec/coxpump.yaml device_voltage_margin
# quick_corners, its last entry): the worst of the {bcs, -40 C, 1.32 V} corners in a start-up
# scan (session 5, reltol 1e-4, device margin: ss -0.098 V, fs -0.070, tt -0.041, ff +0.025,
# sf +0.005 V). The corners.quick extremes (ss hot and low, ff cold and high) miss it: the
# over-voltage on the 00 -> 11 edge grows with a slow NMOS at a high, cold supply.
STRESS = cn.row_quick("device_voltage_margin")[-1]


def corners(quick: bool) -> list[cn.Corner]:
    """The corners of the states held with no dc load (input_power_ratio_noload, and the
    reducer's level, read in the same state-11 runs)."""
    return cn.union(*(cn.row_quick(r) for r in POWER_ROWS + ("reducer_half_level",))) if quick else full_corners()


def line_corners(quick: bool) -> list[cn.Corner]:
    """The state-11 load line's corners (hold load): every corner state 11 is held at, whose
    searches start from the line's points."""
    return cn.union(*(cn.row_quick(r) for r in LINE_ROWS + AT_LOAD_ROWS + POWER_ROWS + ("reducer_half_level",))) \
        if quick else full_corners()


def at_load_corners(quick: bool) -> list[cn.Corner]:
    """The corners of the rows held at the Specification's load (1 uA)."""
    return cn.union(*(cn.row_quick(r) for r in AT_LOAD_ROWS)) if quick else full_corners()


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


def _row(parameter, value, unit, c: cn.Corner, view: str, seed: str = "", decks: tuple = (),
         variant: str = "") -> Row:
    """A figure at corner c; `variant` names the row's variant ("state=11": corner
    "tt/typ/typ state=11", spec/coxpump.yaml variants)."""
    return Row(block=BLOCK, parameter=parameter, measured=value, unit=unit, view=view,
               corner=f"{c.name} {variant}".strip(), temp_c=c.temp_c, vdd_v=c.vdd_v, seed=seed, decks=tuple(decks))


STARTUP_FIGURES = (("vce_state00", "%"), ("rise_time_90", "us"), ("ripple", "mV"),
                ("device_voltage_margin", "V"), ("load", "uA"), ("load_capacitance", "pF"))
LOAD_UA_DIGITS = 4              # the row load's resolution (spec/coxpump.yaml load: method)


def startup_rows(res: pb.StartupResult, view: str) -> list[Row]:
    """The start-up bench's rows; `load` and `load_capacitance` are measured in the same run
    (the current the sink drew over the state-00 window; the charge into the load capacitor
    over the rise over its voltage change)."""
    c = res.corner
    value = {"vce_state00": 100 * res.v00 / (3 * c.vdd_v), "rise_time_90": res.rise_us,
             "ripple": res.ripple00_mv,    # last period of state 00 (state 11 here is at the hold load)
             "device_voltage_margin": res.margin_v, "load": round(res.load_ua, LOAD_UA_DIGITS),
             "load_capacitance": res.load_cap_pf}
    return [_row(p, value[p], u, c, view, decks=(res.run.deck,), variant="state=00" if p == "ripple" else "")
            for p, u in STARTUP_FIGURES]


def aborted_startup_rows(c: cn.Corner, view: str, err: Exception) -> list[Row]:
    """NaN rows of a start-up run that aborted under every numerical setting (they fail, and
    the report says why); they name the decks that aborted."""
    return [_row(p, float("nan"), u, c, view, decks=getattr(err, "decks", ()),
                 variant="state=00" if p == "ripple" else "") for p, u in STARTUP_FIGURES]


def jobs(quick: bool, view: str) -> list[tuple]:
    """The bench jobs of this form: (kind, corner or (corner, load)). Longest chains first, so
    the last jobs to start are short ones (2 cores, one thread per run; session 10: a forced
    point or a direct run ~50 s, the state-11 chain (load line, then state 11 at 1 uA and with
    no load from its points) ~450 s, state 00 at one load ~150-200 s, start-up ~150 s)."""
    return ([("line", c) for c in line_corners(quick)]
            + [("state00", c) for c in cn.union(at_load_corners(quick), corners(quick))]
            + [("startup", c) for c in startup_corners(quick)])


def _where(c: cn.Corner) -> str:
    return f"{c.name} {c.temp_c:g}C {c.vdd_v:g}V"


def _fig(r) -> str:
    return "ABORTED" if isinstance(r, Exception) else f"vout {r.vout:.3f} V, {r.power * 1e9:.0f} nW"


def _progress(kind: str, c: cn.Corner, res, seconds: float) -> None:
    what = {"state00": "state 00 at 1 uA, no dc load", "line": "state 11: load line, at 1 uA, no dc load"}.get(kind, kind)
    if isinstance(res, Exception):
        fig = "ABORTED (NaN rows)"
    elif kind == "startup":
        fig = f"t90 {res.rise_us:.1f} us, VCE00 {100 * res.v00 / (3 * c.vdd_v):.1f} %, margin {res.margin_v:.3f} V"
    elif kind == "line":
        ll, at1, at0 = res
        fig = (f"VCE11 {100 * ll.vout_at(pb.IL_HOLD) / (3 * c.vdd_v):.1f} % at 0.2 uA"
               + ("" if at1 is None else f"; at 1 uA {_fig(at1)}") + ("" if at0 is None else f"; no load {_fig(at0)}"))
    else:
        at1, at0 = res
        fig = ("" if at1 is None else f"at 1 uA {_fig(at1)}") + ("" if at0 is None else f"; no load {_fig(at0)}")
    progress.done(BLOCK, f"{what} {_where(c)}", fig, seconds)


def state11_chain(c: cn.Corner, quick: bool, pump, cnt) -> tuple:
    """The state-11 load line (vce_state11_hold), then state 11 held at 1 uA and with no dc
    load where the form asks for them, each search starting from the line's points."""
    ll = pb.run_loadline(c, "11", pump, cnt, workers=1)
    out = [ll]
    for il, where in ((pb.IL_WRITE, at_load_corners(quick)), (0.0, corners(quick))):
        if c not in where:
            out.append(None)
            continue
        try:
            out.append(pb.run_at_load(c, "11", il, pump, cnt, list(ll.points)))
        except (RuntimeError, ngspice.SimError) as e:
            out.append(e)
    return tuple(out)


def state00_chain(c: cn.Corner, quick: bool, pump, cnt) -> tuple:
    """State 00 held at 1 uA, then with no dc load where the form asks for each; the no-load
    search starts from the 1 uA search's points (state 00's output is near linear in its
    current: the first step lands within tens of nA)."""
    out, pts = [], []
    for il, where in ((pb.IL_WRITE, at_load_corners(quick)), (0.0, corners(quick))):
        if c not in where:
            out.append(None)
            continue
        try:
            r = pb.run_at_load(c, "00", il, pump, cnt, list(pts))
            pts = list(r.points)
            out.append(r)
        except (RuntimeError, ngspice.SimError) as e:
            out.append(e)
    return tuple(out)


def pair(c: cn.Corner, il: float, r00, r11, ll, pump, cnt, start00: list = ()) -> tuple:
    """Both states at one load under one numerical setting (their power is compared): the one
    that completed under an earlier setting than the other runs again from the later one."""
    if isinstance(r00, (Exception, type(None))) or isinstance(r11, (Exception, type(None))) \
            or r00.run.numerics == r11.run.numerics:
        return r00, r11
    names = [n for n, _ in pb.STATE_NUMERICS]
    late = max(names.index(r.run.numerics) for r in (r00, r11))
    try:
        if names.index(r00.run.numerics) < late:
            r00 = pb.run_at_load(c, "00", il, pump, cnt, list(start00), first=names[late])
        else:
            r11 = pb.run_at_load(c, "11", il, pump, cnt, list(ll.points), first=names[late])
    except (RuntimeError, ngspice.SimError) as e:
        print(f"  charge_pump at {il * 1e6:g} uA {_where(c)}: no common numerical setting: {e}")
        r00 = e
    return r00, r11


def at_load_rows(c: cn.Corner, r00, r11, view: str, ripple: bool = True) -> list[Row]:
    """The rows of both states held at the Specification's load: vce_state11, ripple
    (state=11; only with `ripple`: at the ripple row's own corners, where the start-up bench
    gives its state=00 half), input_power_ratio, power_equal_output; NaN where a state has no
    run (the row names the decks that aborted)."""
    nan = float("nan")
    bad = [r for r in (r00, r11) if isinstance(r, Exception)]
    decks = tuple(d for r in (r00, r11) for d in (getattr(r, "decks", ()) if r is not None else ()))
    out = []
    if isinstance(r11, Exception) or r11 is None:
        out += [_row("vce_state11", nan, "%", c, view, decks=decks)]
        out += [_row("ripple", nan, "mV", c, view, decks=decks, variant="state=11")] if ripple else []
    else:
        out += [_row("vce_state11", 100 * r11.vout / (3 * c.vdd_v), "%", c, view, decks=r11.decks)]
        out += [_row("ripple", r11.ripple_mv, "mV", c, view, decks=r11.decks, variant="state=11")] if ripple else []
    if bad or r00 is None or r11 is None:
        out += [_row("input_power_ratio", nan, "ratio", c, view, decks=decks),
                _row("power_equal_output", nan, "%", c, view, decks=decks)]
    else:
        out += [_row("input_power_ratio", r11.power / r00.power if r00.power > 0 else nan, "ratio", c, view,
                     decks=r00.decks + r11.decks),
                _row("power_equal_output", 100 * (r11.vout - r00.vout) / r00.vout, "%", c, view,
                     decks=r00.decks + r11.decks)]
    return out


def _print_held(c: cn.Corner, il: float, r00, r11) -> None:
    for s, r in (("00", r00), ("11", r11)):
        if r is not None and not isinstance(r, Exception):
            print(f"  charge_pump state {s} at 20 pF + {il * 1e6:g} uA {_where(c)}: vout {r.vout:.4f} V "
                  f"(VCE {100 * r.vout / (3 * c.vdd_v):.1f} %, drift {r.drift_mv:+.1f} mV/5 us), "
                  f"P {r.power * 1e9:.0f} nW (avg i(VDD) {-r.run['ivdd'] * c.vdd_v * 1e9:.0f} nW), "
                  f"ripple {r.ripple_mv:.1f} mV, vck/vdd {r.run['vckavg'] / c.vdd_v:.3f} [{r.run.numerics}; "
                  "forced points " + ", ".join(f"{v:.3f} V {i * 1e9:.1f} nA" for v, i in r.points) + "]")
    if not isinstance(r00, (Exception, type(None))) and not isinstance(r11, (Exception, type(None))):
        eq = abs(r11.vout - r00.vout) <= 0.01 * r00.vout
        print(f"  charge_pump at {il * 1e6:g} uA {_where(c)}: P11/P00 {r11.power / r00.power:.3f} with vout11 "
              f"{r11.vout:.3f} V against vout00 {r00.vout:.3f} V: equal output "
              f"{'holds' if eq else 'does NOT hold'} (within 1 %)")


def run(quick: bool, view: str) -> list[Row]:
    pump, cnt = pb.netlists(view)
    todo = jobs(quick, view)

    def one(job):
        kind, arg = job
        t0 = time.monotonic()
        c = arg
        # An aborted transient is a measured outcome, not a crash of the checker: its rows
        # come out NaN, so they fail and the report says why (spec/known_shortfalls.yaml).
        try:
            if kind == "startup":
                res = pb.run_startup(arg, quick, pump, cnt)
            elif kind == "line":
                # state 11's own settling (Rout*CL ~ 25 us at the hold load) outlasts the
                # start-up bench: its VCE at the hold load comes from the load line; a 300 us
                # direct transient settles 0.12 points above it (report, session 8)
                res = state11_chain(arg, quick, pump, cnt)
            else:
                res = state00_chain(arg, quick, pump, cnt)
        except (RuntimeError, ngspice.SimError) as e:
            res = e
        _progress(kind, c, res, time.monotonic() - t0)
        return res

    results = env.parallel(one, todo)
    rows: list[Row] = [_row("pump_capacitance", pump_capacitance_pf(pump), "pF", cn.TYPICAL, view)]
    held = {}               # (corner, state, il) -> AtLoad or the exception
    lines = {}
    nan = float("nan")
    for job, res in zip(todo, results):
        c = job[1]
        where = _where(c)
        if isinstance(res, Exception):
            print(f"  charge_pump {job[0]} {where}: ABORTED: {' '.join(str(res).split())[:300]}")
        if job[0] == "startup" and isinstance(res, Exception):
            rows += aborted_startup_rows(c, view, res)
        elif job[0] == "startup":
            rows += startup_rows(res, view)
            print(f"  charge_pump startup {where}: "
                  f"v00 {res.v00:.3f} V, v11 {res.v11:.3f} V at the hold load (moving {100 * res.settle_err:.1f}% "
                  f"in 10 us), t90 {res.rise_us:.1f} us from {res.v_start:.3f} V, "
                  f"ripple {res.ripple00_mv:.1f} mV (state 00) / {res.ripple11_mv:.1f} mV (state 11, hold load), "
                  f"load {res.load_ua:.6f} uA, {res.load_cap_pf:.2f} pF, "
                  f"margin {res.margin_v:.3f} V at {res.margin_at} [{res.numerics}, "
                  f"{res.aborted_before} aborted before; {res.run.seconds:.0f} s]")
        elif job[0] == "line" and isinstance(res, Exception):
            rows.append(_row("vce_state11_hold", nan, "%", c, view, decks=getattr(res, "decks", ())))
            held[(c, "11", pb.IL_WRITE)] = held[(c, "11", 0.0)] = res
        elif job[0] == "line":
            ll, at1, at0 = res
            lines[c] = ll
            v = ll.vout_at(pb.IL_HOLD)
            rows.append(_row("vce_state11_hold", 100 * v / (3 * c.vdd_v), "%", c, view,
                             decks=tuple(r.deck for r in ll.runs)))
            print(f"  charge_pump state 11 load line {where}: "
                  f"Voc {ll.voc:.3f} V, Rout {ll.rout / 1e6:.2f} MOhm, vout(0.2 uA) {v:.3f} V")
            held[(c, "11", pb.IL_WRITE)], held[(c, "11", 0.0)] = at1, at0
        elif isinstance(res, Exception):
            held[(c, "00", pb.IL_WRITE)] = held[(c, "00", 0.0)] = res
        else:
            held[(c, "00", pb.IL_WRITE)], held[(c, "00", 0.0)] = res
    for c in at_load_corners(quick):
        r00, r11 = pair(c, pb.IL_WRITE, held.get((c, "00", pb.IL_WRITE)), held.get((c, "11", pb.IL_WRITE)),
                        lines.get(c), pump, cnt)
        rows += at_load_rows(c, r00, r11, view, ripple=not quick or c in cn.row_quick("ripple"))
        _print_held(c, pb.IL_WRITE, r00, r11)
    for c in corners(quick):
        w = held.get((c, "00", pb.IL_WRITE))
        r00, r11 = pair(c, 0.0, held.get((c, "00", 0.0)), held.get((c, "11", 0.0)), lines.get(c), pump, cnt,
                        start00=list(w.points) if isinstance(w, pb.AtLoad) else [])
        _print_held(c, 0.0, r00, r11)
        bad = [r for r in (r00, r11) if isinstance(r, (Exception, type(None)))]
        if bad:
            decks = tuple(d for r in (r00, r11) for d in (getattr(r, "decks", ()) if r is not None else ()))
            rows.append(_row("input_power_ratio_noload", nan, "ratio", c, view, decks=decks))
        else:
            rows.append(_row("input_power_ratio_noload", r11.power / r00.power if r00.power > 0 else nan, "ratio",
                             c, view, decks=r00.decks + r11.decks))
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
