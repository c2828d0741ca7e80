"""Engine of the charge-pump benches: fill the deck templates of cells/charge_pump/, run
them in parallel over corners, and turn the measurements into figures.

The deck text lives in cells/charge_pump/bench_*.spice (string.Template fields); this
module only supplies netlists, corner sections, supply, timing and the device-voltage
monitor, then reads the RESULT/measure lines back (coxpump.sim.ngspice.run).
"""
from __future__ import annotations

import os
import re
import string
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from coxpump import env
from coxpump.sim import corners as cn
from coxpump.sim import counter
from coxpump.sim.ngspice import Run, run as ng_run

BENCH_DIR = env.CELLS / "charge_pump"
TC = counter.TC_DEFAULT           # clock cycles in state 00 before the switch to 11
T_CLK0 = 1e-6                      # clock and load start (vdd settles first)
IL_WRITE = 1.0e-6                  # state 00 load (spec/coxpump.yaml load_current_write_a)
IL_HOLD = 0.2e-6                   # state 11 load (load_current_hold_a)

# Kit limits (V) per device class; the same figures as spec/coxpump.yaml kit_limits.
LIMITS = {"lv": 1.5, "hv": 3.3, "well": 12.0}


def _kit_limits() -> dict:
    """Read kit limits from the spec table when it has them (milestone 1 owns the figures)."""
    try:
        import yaml
        data = yaml.safe_load(env.SPEC_YAML.read_text())
        kl = data.get("kit_limits", {})
        return {"lv": float(kl["lv_vds"]["value"]), "hv": float(kl["hv_vds"]["value"]),
                "well": float(kl["well_sub"]["value"])}
    except Exception:
        return dict(LIMITS)


def monitor() -> tuple[str, dict]:
    """Control lines measuring max |V| between device terminals over the transient.

    Returns (lines, {meas_name: device class}). Terminal pairs cover Vgs, Vds, Vgb and Vgd
    (bulks are tied to a source in this design, so Vgb and Vbd are among the pairs)."""
    pairs: list[tuple[str, str, str, str]] = []   # (name, node a, node b, class)
    nodes = ["vdd", "xdut.n1", "xdut.n2", "xdut.n3", "vout"]
    for k in range(1, 5):
        vin, vout = nodes[k - 1], nodes[k]
        na, nb = f"xdut.xs{k}.na", f"xdut.xs{k}.nb"
        for tag, a, b in (("nain", na, vin), ("nbin", nb, vin), ("naout", na, vout),
                          ("nbout", nb, vout), ("nanb", na, nb)):
            pairs.append((f"s{k}_{tag}", a, b, "lv"))
        # isolated p-well (at vin) and n-well (at vout) to the p-substrate
        pairs.append((f"s{k}_well", vout, "0", "well"))
    pairs += [("ma_gs", "xdut.g_ma", "xdut.n2", "lv"), ("ma_ds", "vdd", "xdut.n2", "lv"),
              ("ma_gd", "xdut.g_ma", "vdd", "lv"),
              ("mb_gs", "xdut.lsa", "xdut.n2", "hv"), ("mb_ds", "xdut.g_ma", "xdut.n2", "hv"),
              ("mb_gd", "xdut.lsa", "xdut.g_ma", "hv"),
              ("mc_ds1", "xdut.lsa", "0", "hv"), ("mc_ds2", "xdut.g_ma", "0", "hv"),
              ("mc_gd1", "xdut.stg", "xdut.lsa", "hv"), ("mc_gd2", "xdut.stg_n", "xdut.g_ma", "hv")]
    for d in ("d1a", "d2b", "d3a", "d4b"):
        pairs.append((f"drv_{d}_p", f"xdut.{d}", "xdut.vck", "lv"))
        pairs.append((f"drv_{d}_n", f"xdut.{d}", "0", "lv"))
    for g in ("ck", "cki", "ga", "gb"):           # driver gates (vdd logic) against their pmos source
        pairs.append((f"drv_g{g}_p", f"xdut.{g}", "xdut.vck", "lv"))
    for k in (1, 2):
        for tag, a, b in (("tvdd", f"xdut.xckar.t{k}", "vdd"), ("tvck", f"xdut.xckar.t{k}", "xdut.vck"),
                          ("bvck", f"xdut.xckar.b{k}", "xdut.vck"), ("b0", f"xdut.xckar.b{k}", "0"),
                          ("t0", f"xdut.xckar.t{k}", "0")):
            pairs.append((f"ckar{k}_{tag}", a, b, "lv"))
    lines, classes = [], {}
    for name, a, b, cls in pairs:
        vec = f"v({a})" if b == "0" else f"v({a})-v({b})"
        lines.append(f"let dv_{name} = abs({vec})")
        lines.append(f"meas tran dv_{name} max dv_{name}")
        classes[f"dv_{name}"] = cls
    return "\n".join(lines), classes


def margin(run: Run, classes: dict) -> tuple[float, str]:
    """Smallest (limit - max |V|) over the monitored pairs, and the pair that sets it."""
    lim = _kit_limits()
    worst, who = float("inf"), ""
    for name, cls in classes.items():
        v = run.values.get(name)
        if v is None:
            raise RuntimeError(f"device-voltage monitor: {name} missing (log {run.log})")
        m = lim[cls] - v
        if m < worst:
            worst, who = m, name[3:]
    return worst, who


def _fill(template: str, fields: dict) -> str:
    text = string.Template(template).safe_substitute(fields)
    left = sorted(set(re.findall(r"\$(?!&)\{?([A-Za-z_]\w*)", text)))
    if left:
        raise ValueError(f"bench template: unfilled fields {', '.join(left)}")
    return text


def _s(t: float) -> str:
    return f"{t:.6g}"


def netlists(view: str, pump_netlist: Path | None = None) -> tuple[Path, Path]:
    if view == "pex":
        # extracted by coxpump.verify.pex: same subcircuit name, ports and probe node names
        from coxpump.verify.pex import bench_netlist
        return bench_netlist("charge_pump"), counter.spice_netlist("typ")
    if view != "schematic":
        raise ValueError(f"view '{view}' unknown (schematic or pex)")
    if pump_netlist is None:
        from coxpump.verify.netlist import netlist
        pump_netlist = netlist("charge_pump")
    return pump_netlist, counter.spice_netlist("typ")


def corner_libs(c: cn.Corner) -> str:
    # the level shifter uses sg13_hv devices: cornerMOShv is always loaded
    text = cn.Corner(mos=c.mos, cap=c.cap, res=c.res, temp_c=c.temp_c, vdd_v=c.vdd_v,
                     hv=True, mc=c.mc).lib_lines()
    if c.mc == "mismatch":
        # the reducer's level rests on its two flying caps matching: their mismatch sections too
        text = text.replace(f"cap_{c.cap}\n", f"cap_{c.cap}_mismatch\n")
        text = text.replace(f"res_{c.res}\n", f"res_{c.res}_mismatch\n")
    return text


@dataclass
class StartupResult:
    corner: cn.Corner
    run: Run
    v00: float
    v11: float
    rise_us: float
    ripple00_mv: float
    ripple11_mv: float
    settle_err: float          # |v11 - v11early| / v11: how far state 11 still moves
    margin_v: float
    margin_at: str
    numerics: str = ""         # the STARTUP_NUMERICS entry that completed
    aborted_before: int = 0    # how many settings aborted before it


# Numerical settings of the start-up transient, tried in order: the next one runs only when the
# transient aborts ("timestep too small" at a clock edge, a numerical failure of ngspice 45 with
# the kit's PSP models; see cells/charge_pump/report.md). cshunt puts 1 fF on every node, below
# the 5-9 fF of wiring that extraction finds on the pump's nodes. The method used is reported.
STARTUP_NUMERICS = (
    ("trap", "method=trap rshunt=1e12 gmin=1e-10 reltol=2e-3 cshunt=1e-15"),
    ("euler", "method=gear maxord=1 rshunt=1e12 gmin=1e-10 reltol=2e-3 cshunt=1e-15"),
    ("gear2", "method=gear rshunt=1e12 gmin=1e-10 reltol=2e-3 cshunt=1e-15"),
)


def startup_deck(c: cn.Corner, quick: bool, pump: Path, cnt: Path,
                 numerics: tuple[str, str] = STARTUP_NUMERICS[0]) -> tuple[str, dict]:
    mon, classes = monitor()
    t_sw = T_CLK0 + TC * 1e-6            # counter expiry (done rises on the TC-th edge)
    # short form: through the state change (the monitor sees the 00 -> 11 transition); the
    # settled state-11 figures come from the load-line and power benches
    t_stop = t_sw + (12e-6 if quick else 90e-6)
    f = dict(pump_netlist=pump, counter_netlist=cnt, corner_libs=corner_libs(c), vdd_v=f"{c.vdd_v:g}",
             tclk0=_s(T_CLK0), trst1=_s(T_CLK0 + 1e-9), til1=_s(T_CLK0 + 1e-6), il00=_s(IL_WRITE),
             tsw=_s(t_sw), tswr=_s(t_sw + 1e-9), tsw1=_s(t_sw + 1e-6), il11=_s(IL_HOLD),
             tstep="10n", tstop=_s(t_stop), options=numerics[1],
             method_note=f"numerical setting '{numerics[0]}' ({', '.join(n for n, _ in STARTUP_NUMERICS)} tried in turn)",
             w00a=_s(t_sw - 8e-6), w00b=_s(t_sw - 1e-6), w11a=_s(t_stop - 6e-6), w11b=_s(t_stop),
             w11e=_s(t_stop - 11e-6), w11f=_s(t_stop - 6e-6),
             # ripple: peak-to-peak over the last clock period of each state (a longer window
             # would add the output's own settling drift to it)
             r00a=_s(t_sw - 2e-6), r00b=_s(t_sw - 1e-6), r11a=_s(t_stop - 1e-6), r11b=_s(t_stop),
             vhalf=f"{c.vdd_v / 2:g}", monitor=mon)
    return _fill((BENCH_DIR / "bench_startup.spice").read_text(), f), classes


def run_startup(c: cn.Corner, quick: bool, pump: Path, cnt: Path, tag: str = "") -> StartupResult:
    name = f"charge_pump/startup{tag}/{c.mos}_{c.cap}_{c.res}_{c.temp_c:g}C_{c.vdd_v:g}V"
    aborted = []
    for numerics in STARTUP_NUMERICS:
        deck, classes = startup_deck(c, quick, pump, cnt, numerics)
        r = ng_run(deck, f"{name}/{numerics[0]}", timeout_s=3600)
        missing = [k for k in ("v00", "v11", "t90abs", "tdone")
                   if k not in r.values or r.values[k] != r.values[k]]   # missing or NaN (aborted run)
        if not missing:
            break
        aborted.append(f"{numerics[0]}: '{missing[0]}' not measured (log {r.log})")
    else:
        raise RuntimeError(f"startup bench {name}: every numerical setting aborted: " + "; ".join(aborted))
    m, who = margin(r, classes)
    return StartupResult(c, r, r["v00"], r["v11"], (r["t90abs"] - T_CLK0) * 1e6,
                         (r["vmax00"] - r["vmin00"]) * 1e3, (r["vmax11"] - r["vmin11"]) * 1e3,
                         abs(r["v11"] - r["v11early"]) / max(abs(r["v11"]), 1e-9), m, who,
                         numerics[0], len(aborted))


# Held-state bench: its own setting first; the start-up bench's fallbacks only after an abort.
STATE_NUMERICS = (("gear2", "method=gear rshunt=1e12 gmin=1e-11"),) + STARTUP_NUMERICS[:2]


def state_deck(c: cn.Corner, state: str, il: float, pump: Path, cnt: Path, t_stop: float,
               seed: int | None = None, numerics: tuple[str, str] = STATE_NUMERICS[0]) -> str:
    if state not in ("00", "11", "01", "10"):
        raise ValueError(f"state '{state}' unknown (00, 01, 10, 11)")
    stg, ckar = state[0] == "1", state[1] == "1"
    vck = c.vdd_v / 2 if ckar else c.vdd_v
    n_st = 4 if stg else 2
    # hand estimate of the held state's nodes (ideal, no load): start near steady state
    vout = c.vdd_v + n_st * vck
    base = c.vdd_v if stg else c.vdd_v     # stages 1-2 bypassed in 2-stage states: n1 = n2 = vdd
    n1 = c.vdd_v + vck if stg else c.vdd_v
    n2 = c.vdd_v + 2 * vck if stg else base
    n3 = n2 + vck
    mon, _ = monitor()
    seed_cmd = f"setseed {seed}\nreset" if seed is not None else ""
    f = dict(pump_netlist=pump, counter_netlist=cnt, corner_libs=corner_libs(c), vdd_v=f"{c.vdd_v:g}",
             stg_v=f"{c.vdd_v if stg else 0:g}", ckar_v=f"{c.vdd_v if ckar else 0:g}", il=_s(il),
             vout_ic=f"{vout:.4g}", n1_ic=f"{n1:.4g}", n2_ic=f"{n2:.4g}", n3_ic=f"{n3:.4g}",
             seed_cmd=seed_cmd, tstep="10n", tstop=_s(t_stop), wa=_s(t_stop - 5e-6), wb=_s(t_stop),
             wd=_s(t_stop - 10e-6), we=_s(t_stop - 5e-6), monitor=mon, options=numerics[1],
             method_note=f"numerical setting '{numerics[0]}' ({', '.join(n for n, _ in STATE_NUMERICS)} tried in turn)")
    return _fill((BENCH_DIR / "bench_power.spice").read_text(), f)


def run_state(c: cn.Corner, state: str, il: float, pump: Path, cnt: Path, t_stop: float,
              seed: int | None = None, tag: str = "") -> Run:
    deck = state_deck(c, state, il, pump, cnt, t_stop, seed)
    if deck in _STATE_CACHE:              # the pump and reducer rows share the state-11 runs
        return _STATE_CACHE[deck]
    s = f"_seed{seed}" if seed is not None else ""
    name = (f"charge_pump/state{tag}/{state}_{il * 1e6:g}uA_{c.mos}{('_' + c.mc) if c.mc else ''}_{c.cap}_"
            f"{c.res}_{c.temp_c:g}C_{c.vdd_v:g}V{s}")
    for numerics in STATE_NUMERICS:
        d = state_deck(c, state, il, pump, cnt, t_stop, seed, numerics)
        sub = name if numerics is STATE_NUMERICS[0] else f"{name}/{numerics[0]}"
        r = ng_run(d, sub, timeout_s=3600)
        for key in ("vavg", "ivdd", "vckavg", "vmax", "vmin"):
            if key not in r.values:
                raise RuntimeError(f"state bench {sub}: '{key}' not measured (log {r.log})")
        if r.values["vckavg"] == r.values["vckavg"]:      # not NaN: the transient completed
            break
    r.numerics = numerics[0]            # which setting completed (reported by the benches)
    _STATE_CACHE[deck] = r
    return r


_STATE_CACHE: dict = {}


def loadline_deck(c: cn.Corner, state: str, frac: float, pump: Path, cnt: Path, t_stop: float) -> str:
    if state not in ("00", "11", "01", "10"):
        raise ValueError(f"state '{state}' unknown (00, 01, 10, 11)")
    if not 0.3 <= frac <= 1.2:
        raise ValueError(f"load line: forced fraction {frac} of 3*VDD out of 0.3..1.2")
    stg, ckar = state[0] == "1", state[1] == "1"
    vf = frac * 3 * c.vdd_v
    if stg:
        n1, n2, n3 = (c.vdd_v + k * (vf - c.vdd_v) / 4 for k in (1, 2, 3))
    else:
        n1 = n2 = c.vdd_v
        n3 = c.vdd_v + (vf - c.vdd_v) / 2
    f = dict(pump_netlist=pump, counter_netlist=cnt, corner_libs=corner_libs(c), vdd_v=f"{c.vdd_v:g}",
             stg_v=f"{c.vdd_v if stg else 0:g}", ckar_v=f"{c.vdd_v if ckar else 0:g}",
             vforce=f"{vf:.5g}", n1_ic=f"{n1:.4g}", n2_ic=f"{n2:.4g}", n3_ic=f"{n3:.4g}",
             tstep="10n", tstop=_s(t_stop), wa=_s(t_stop - 5e-6), wb=_s(t_stop),
             wd=_s(t_stop - 10e-6), we=_s(t_stop - 5e-6))
    return _fill((BENCH_DIR / "bench_vce_load.spice").read_text(), f)


@dataclass
class LoadLine:
    """Thevenin line of the pump in one state: vout = voc - rout * iout."""
    voc: float
    rout: float
    points: list
    residual_ua: float = 0.0

    def vout_at(self, il: float) -> float:
        return self.voc - self.rout * il


def run_loadline(c: cn.Corner, state: str, pump: Path, cnt: Path, fracs=(0.75, 0.9),
                 t_stop: float = 15e-6, tag: str = "", workers: int | None = None) -> LoadLine:
    def one(frac):
        deck = loadline_deck(c, state, frac, pump, cnt, t_stop)
        name = (f"charge_pump/loadline{tag}/{state}_{frac:g}_{c.mos}_{c.cap}_{c.res}_"
                f"{c.temp_c:g}C_{c.vdd_v:g}V")
        r = ng_run(deck, name, timeout_s=3600)
        if "iout" not in r.values:
            raise RuntimeError(f"load-line bench {name}: 'iout' not measured (log {r.log})")
        # ngspice's i(V) is positive into the + terminal: what the pump pushes into vf
        return frac * 3 * c.vdd_v, r["iout"]
    pts = parallel(one, list(fracs), workers)
    return fit_line(pts, f"{state} {c.name}")


def fit_line(pts: list, what: str = "") -> LoadLine:
    """Least-squares v = voc - rout * i over the measured (v, i) points."""
    n = len(pts)
    mi = sum(i for _, i in pts) / n
    mv = sum(v for v, _ in pts) / n
    sii = sum((i - mi) ** 2 for _, i in pts)
    if sii < 1e-30:
        raise RuntimeError(f"load line {what}: equal currents at every point")
    slope = sum((i - mi) * (v - mv) for v, i in pts) / sii
    rout, voc = -slope, mv - slope * mi
    res = max(abs(i - (voc - v) / rout) for v, i in pts) if rout else float("inf")
    return LoadLine(voc, rout, pts, res * 1e6)


def run_line_step(pump: Path, cnt: Path, c: cn.Corner = cn.TYPICAL) -> Run:
    """VDD 1.08 -> 1.32 -> 1.08 V in held state 11 at the hold load (bench_line_step.spice)."""
    mon, _ = monitor()
    f = dict(pump_netlist=pump, counter_netlist=cnt, corner_libs=corner_libs(c), il=_s(IL_HOLD),
             tstep="10n", monitor=mon)
    deck = _fill((BENCH_DIR / "bench_line_step.spice").read_text(), f)
    r = ng_run(deck, "charge_pump/line_step", timeout_s=3600)
    for key in ("vlo1", "vhi", "vlo2", "vpk"):
        if key not in r.values:
            raise RuntimeError(f"line-step bench: '{key}' not measured (log {r.log})")
    return r


def parallel(fn, items: list, workers: int | None = None) -> list:
    """Run fn over items with one ngspice per core (order kept)."""
    n = workers or max(1, min(len(items), os.cpu_count() or 2))
    with ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(fn, items))
