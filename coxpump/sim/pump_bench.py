"""Engine of the charge-pump benches: fill the deck templates of cells/charge_pump/, run
them in parallel over corners, and turn the measurements into figures.

The deck text lives in cells/charge_pump/bench_*.spice (string.Template fields); this
module only supplies netlists, corner sections, supply, timing and the device-voltage
monitor, then reads the RESULT/measure lines back (coxpump.sim.ngspice.run).
"""
from __future__ import annotations

import math
import re
import string
from dataclasses import dataclass
from pathlib import Path

from coxpump import env
from coxpump.sim import corners as cn
from coxpump.sim import counter
from coxpump.sim import crosscheck as xc
from coxpump.sim.ngspice import Run, SimError, run as ng_run
from coxpump.sizing import devices

BENCH_DIR = env.CELLS / "charge_pump"
STARTUP_TEMPLATE = BENCH_DIR / "bench_startup.spice"
TC = counter.TC_DEFAULT           # clock cycles in state 00 before the switch to 11
T_CLK0 = 1e-6                      # clock and load start (vdd ramps 0 -> vdd in 100 ns first)


def design() -> dict:
    """The `design:` section of spec/coxpump.yaml (clock, capacitances, load currents): the
    benches read the figures there, they are not typed again here."""
    import yaml
    return yaml.safe_load(env.SPEC_YAML.read_text())["design"]


_DESIGN = design()
IL_WRITE = float(_DESIGN["load_current_write_a"])      # state 00 load (start-up / write)
IL_HOLD = float(_DESIGN["load_current_hold_a"])        # state 11 load (steady hold)
CL_F = float(_DESIGN["load_capacitance_f"])            # load capacitance on vout
F_CLK = float(_DESIGN["clock_frequency_hz"])           # pump clock
T_CLK = 1.0 / F_CLK

def _kit_limits() -> dict:
    """Kit limits (V) per device class of the monitor, from spec/coxpump.yaml kit_limits (the
    one place they are written; a missing entry is a one-line error)."""
    return {"lv": min(devices.LIMITS["lv"].values()), "hv": min(devices.LIMITS["hv"].values()),
            "well": devices.LIMITS["well_sub"]}


def monitor_pairs() -> list[tuple[str, str, str, str]]:
    """The device-terminal pairs of the device-voltage monitor: (name, node a, node b, class),
    node "0" the ground. They cover Vgs, Vds, Vgb and Vgd (bulks are tied to a source in this
    design, so Vgb and Vbd are among the pairs)."""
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
    return pairs


def monitor() -> tuple[str, dict]:
    """Control lines measuring max |V| between device terminals over the transient.

    Returns (lines, {meas_name: device class}); the pairs are monitor_pairs()."""
    lines, classes = [], {}
    for name, a, b, cls in monitor_pairs():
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


def _template(name: str) -> str:
    """A bench template of cells/charge_pump/, its first line naming it (repo-relative): the
    filled deck says which bench it came from."""
    path = BENCH_DIR / name
    return f"* bench: {path.relative_to(env.REPO).as_posix()}\n" + path.read_text()


def _clock_fields() -> dict:
    """The held-state benches' clock (PULSE: first rise after half a period, 2 ns edges,
    half a period high) at spec/coxpump.yaml design clock_frequency_hz."""
    return dict(tck=_s(T_CLK), tck_delay=_s(T_CLK / 2), tck_high=_s(T_CLK / 2 - 2e-9))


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
    v_start: float = float("nan")      # vout at the clock start (V)
    load_ua: float = float("nan")      # current the sink drew, state-00 window (uA)
    load_cap_pf: float = float("nan")  # load capacitance, current-slope fit over the rise (pF; the row)
    load_cap_charge_pf: float = float("nan")  # charge into it over the rise / its dV (pF; cross-check)


def _numerics_fields(numerics: tuple[str, str], settings: tuple) -> dict:
    return dict(options=numerics[1], method_note=f"numerical setting '{numerics[0]}' "
                f"({', '.join(n for n, _ in settings)} tried in turn)")


def run_numerics(settings: tuple, make_deck, name: str, keys: tuple) -> tuple[Run, str, list]:
    """Run the deck under each numerical setting in turn until one completes.

    make_deck(setting) gives the deck text; the next setting runs only when the transient
    aborted (a key missing or NaN: ngspice 45 loses the time step at clock edges in the
    kit's standard cells, see cells/charge_pump/report.md). Returns the run, the name of
    the setting that completed and the reasons of those that aborted before it."""
    aborted, decks = [], []
    for numerics in settings:
        sub = name if numerics is settings[0] else f"{name}/{numerics[0]}"
        try:
            r = ng_run(make_deck(numerics), sub)
        except SimError as e:      # ngspice ended without a result (operating point failed)
            aborted.append(f"{numerics[0]}: {' '.join(str(e).split())[:160]}")
            decks.append(env.build_dir("sim", *sub.split("/")) / "deck.spice")
            continue
        missing = [k for k in keys if k not in r.values or r.values[k] != r.values[k]]
        if not missing:
            r.numerics = numerics[0]
            return r, numerics[0], aborted
        aborted.append(f"{numerics[0]}: '{missing[0]}' not measured (log {r.log})")
        decks.append(r.deck)
    err = RuntimeError(f"bench {name}: every numerical setting aborted: " + "; ".join(aborted))
    err.decks = tuple(decks)          # the decks that aborted: the NaN rows name them
    raise err


# Numerical settings of the start-up transient, tried in order: the next one runs only when the
# transient aborts ("timestep too small" at a clock edge, a numerical failure of ngspice 45 with
# the kit's PSP models; see cells/charge_pump/report.md). cshunt puts 1 fF on every node, below
# the 5-9 fF of wiring that extraction finds on the pump's nodes. The method used is reported.
# reltol 1e-4: at 2e-3 the device-voltage peaks on the 00 -> 11 edge were off by tens of mV
# (ff/-40 C/1.32 V, stage 4 PMOS nb-vout: 1.533 V at 2e-3, 1.475 V at 1e-4) and VCE00 read
# 2.4 points high there (86.2 against 83.8 %); the run takes 15-20 % longer (report, session 5).
STARTUP_NUMERICS = (
    ("trap", "method=trap rshunt=1e12 gmin=1e-10 reltol=1e-4 cshunt=1e-15"),
    ("euler", "method=gear maxord=1 rshunt=1e12 gmin=1e-10 reltol=1e-4 cshunt=1e-15"),
    ("gear2", "method=gear rshunt=1e12 gmin=1e-10 reltol=1e-4 cshunt=1e-15"),
)


# Maximum time step of the start-up transient (the step of `tran`), both forms. Measured
# (session 6, schematic, TC 48, trap, one ngspice thread; cells/charge_pump/report.md): 10 ns
# agrees with a 5 ns reference within 0.004 points of VCE00, 1 ns of t90, 0.09 mV of ripple,
# 0.3 mV of v11 and 1 mV of the device margin at typical, the stress corner and ff -40 C.
# 20, 40 and 80 ns agree as closely where they complete, but trap aborted at ff/bcs/bcs
# -40 C 1.32 V at 20 and 80 ns (the euler fallback then took 5x as long and read the margin
# 6-7 mV lower), and 80 ns saved only 18 % where it completed (the clock edges set the step
# most of the time). So 10 ns is the largest step that agrees at every corner it was tried:
# both forms use it; tests/test_pump_startup_step.py re-measures the agreement at typical.
# Session 8 (power-up from a discharged output): 10 ns against 5 ns at typical 0.005 points of
# VCE00, 0.00001 us of t90, 0.012/0.001 mV of ripple, 0.075 mV of v11, 0.066 mV of the margin;
# at the stress corner 0.65 mV of the margin (backward Euler 2.1 mV from trap).
STARTUP_TSTEP = "10n"
REFERENCE_TSTEP = "5n"
# agreement of a start-up run with the reference step (figure: (tolerance, unit)); about
# 2-10 times what 10 ns vs 5 ns showed, far below what a wrong step would move (a shorter
# counter count moved VCE00 by 0.35-17 points and the margin by 5-157 mV)
STEP_TOLERANCE = {"vce00_pct": (0.05, "points"), "t90_us": (0.1, "us"), "ripple00_mv": (0.5, "mV"),
                  "ripple11_mv": (0.5, "mV"), "v11_mv": (2.0, "mV"), "margin_mv": (2.0, "mV")}


WAVE_FILE = "startup.raw"        # waveforms of the start-up run, in its run folder


def wave_nodes() -> list[str]:
    """Nodes whose waveforms the start-up deck writes (WAVE_FILE): the output, the load
    capacitor's lower plate and every node of the device-voltage monitor."""
    out = ["vout", "vcl"]
    for _, a, b, _ in monitor_pairs():
        out += [n for n in (a, b) if n != "0" and n not in out]
    return out


def startup_deck(c: cn.Corner, quick: bool, pump: Path, cnt: Path,
                 numerics: tuple[str, str] = STARTUP_NUMERICS[0],
                 tstep: str = STARTUP_TSTEP) -> tuple[str, dict]:
    mon, classes = monitor()
    t_sw = T_CLK0 + TC * T_CLK           # counter expiry (done rises on the TC-th edge)
    # short form: through the state change (the monitor sees the 00 -> 11 transition); the
    # settled state-11 figures come from the load-line and power benches
    t_stop = t_sw + (12e-6 if quick else 90e-6)
    f = dict(pump_netlist=pump, counter_netlist=cnt, corner_libs=corner_libs(c), vdd_v=f"{c.vdd_v:g}",
             tper=_s(T_CLK), thigh=_s(T_CLK / 2 - 2e-9), cl=_s(CL_F),
             tclk0=_s(T_CLK0), trst1=_s(T_CLK0 + 1e-9), til1=_s(T_CLK0 + 1e-9), il00=_s(IL_WRITE),
             tsw=_s(t_sw), tswr=_s(t_sw + 1e-9), tsw1=_s(t_sw + T_CLK), il11=_s(IL_HOLD),
             tstep=tstep, tstop=_s(t_stop), **_numerics_fields(numerics, STARTUP_NUMERICS),
             w00a=_s(t_sw - 8 * T_CLK), w00b=_s(t_sw - T_CLK), w11a=_s(t_stop - 6 * T_CLK), w11b=_s(t_stop),
             w11e=_s(t_stop - 11 * T_CLK), w11f=_s(t_stop - 6 * T_CLK),
             # ripple: peak-to-peak over the last clock period of each state (a longer window
             # would add the output's own settling drift to it)
             r00a=_s(t_sw - 2 * T_CLK), r00b=_s(t_sw - T_CLK), r11a=_s(t_stop - T_CLK), r11b=_s(t_stop),
             vhalf=f"{c.vdd_v / 2:g}", monitor=mon, wave_file=WAVE_FILE,
             wave_vectors=" ".join(f"v({n})" for n in wave_nodes()))
    # first line: the template that made the deck (repo-relative), for whoever reads the deck
    head = f"* bench: {STARTUP_TEMPLATE.relative_to(env.REPO).as_posix()}\n"
    return head + _fill(STARTUP_TEMPLATE.read_text(), f), classes


# the measurements without which a start-up run counts as aborted
STARTUP_KEYS = ("v00", "v11", "t90abs", "tdone", "iload00", "vstart", "qcl", "vcl0", "vcl90")


def run_startup(c: cn.Corner, quick: bool, pump: Path, cnt: Path, tag: str = "",
                tstep: str = STARTUP_TSTEP) -> StartupResult:
    step = "" if tstep == STARTUP_TSTEP else f"_step{tstep}"
    name = f"charge_pump/startup{tag}/{c.mos}_{c.cap}_{c.res}_{c.temp_c:g}C_{c.vdd_v:g}V{step}"
    classes = monitor()[1]
    r, used, aborted = run_numerics(
        STARTUP_NUMERICS, lambda n: startup_deck(c, quick, pump, cnt, n, tstep)[0], name,
        STARTUP_KEYS)
    m, who = margin(r, classes)
    dv_cap = r["vcl90"] - r["vcl0"]
    return StartupResult(c, r, r["v00"], r["v11"], (r["t90abs"] - T_CLK0) * 1e6,
                         (r["vmax00"] - r["vmin00"]) * 1e3, (r["vmax11"] - r["vmin11"]) * 1e3,
                         abs(r["v11"] - r["v11early"]) / max(abs(r["v11"]), 1e-9), m, who,
                         used, len(aborted), v_start=r["vstart"], load_ua=r["iload00"] * 1e6,
                         load_cap_pf=load_cap_from_wave(r) * 1e12,
                         load_cap_charge_pf=r["qcl"] / dv_cap * 1e12 if dv_cap else float("nan"))


# The load capacitance row: the least-squares slope of the capacitor branch's current
# (v(vcl) / ESR) against the rate of change of its voltage over the rise (clock start to t90),
# from the run's waveforms. The deck's own reading, the charge through the ESR (meas integ, a
# trapezoid over the time points) over the voltage change, is exact under trap (19.997 pF at
# typical) but reads 2.4 % low under the gear-2 fallback (19.52 pF at ss/wcs/wcs -40 C 1.08 V,
# where the slope fit reads 20.03): the same time-point bias as avg i(VDD) in the power bench
# (cells/charge_pump/report.md, session 8). It stays the cross-check (tests/test_pump_crosscheck.py).
def load_cap_from_wave(r: Run) -> float:
    """Load capacitance (F) of a start-up run from its WAVE_FILE; NaN when the file is missing
    or unreadable (the row then fails, as an aborted run does)."""
    try:
        w = xc.read_raw(r.folder / WAVE_FILE)
        esr = float(re.search(r"^RCL vcl 0 (\S+)$", r.deck.read_text(), re.M).group(1))
        return xc.cap_from_slope(w["time"], w["vout"], w["vcl"], esr, r["t0"], r["t90abs"])
    except (OSError, ValueError, KeyError, AttributeError):
        return float("nan")


def step_agreement(run: StartupResult, ref: StartupResult) -> dict:
    """{figure: (difference, tolerance, ok)} of a start-up run against the same run at the
    reference step (STEP_TOLERANCE); a NaN never agrees."""
    vdd = run.corner.vdd_v

    def fig(r: StartupResult) -> dict:
        return {"vce00_pct": 100 * r.v00 / (3 * vdd), "t90_us": r.rise_us, "ripple00_mv": r.ripple00_mv,
                "ripple11_mv": r.ripple11_mv, "v11_mv": 1e3 * r.v11, "margin_mv": 1e3 * r.margin_v}
    a, b = fig(run), fig(ref)
    out = {}
    for k, (tol, _) in STEP_TOLERANCE.items():
        d = abs(a[k] - b[k])
        out[k] = (d, tol, d <= tol)          # False for NaN
    return out


# Held-state benches (power, reducer level and its Monte Carlo, load line, line step): gear-2
# with 1 fF on every node, reltol 1e-5. The driver currents of state 00 (crossing and reversion
# spikes at 1.2 V) are under-resolved at the default reltol: typical P00 (1 pF load, 40 us)
# reads 828 nW at reltol 1e-3, 1019 at 1e-4 (1055 with 1 ns steps), 1062 at 1e-5, against
# 1097/1084 nW under trap at 1e-4/1e-5; P11 reads 714/728/737 nW (trap 744). Converged, the
# two methods agree within 2 %; the run time hardly changes. Trap only after an abort.
# Both states of a power ratio run under one setting (run_state_pair).
STATE_NUMERICS = (
    ("gear2", "method=gear rshunt=1e12 gmin=1e-11 cshunt=1e-15 reltol=1e-5"),
    ("trap", "method=trap rshunt=1e12 gmin=1e-10 reltol=1e-5 cshunt=1e-15"),
    ("euler", "method=gear maxord=1 rshunt=1e12 gmin=1e-10 reltol=1e-5 cshunt=1e-15"),
)


def _hand_nodes(c: cn.Corner, state: str) -> dict:
    """Hand estimate of a held state's nodes (ideal, no load): the first step starts here."""
    stg, ckar = state[0] == "1", state[1] == "1"
    vck = c.vdd_v / 2 if ckar else c.vdd_v
    # stages 1-2 are bypassed in the 2-stage states: n1 = n2 = vdd
    n1 = c.vdd_v + vck if stg else c.vdd_v
    n2 = c.vdd_v + 2 * vck if stg else c.vdd_v
    return {"vout": c.vdd_v + (4 if stg else 2) * vck, "xdut.n1": n1, "xdut.n2": n2, "xdut.n3": n2 + vck}


# Every capacitor terminal of the pump that the operating point does not fix: read at the end
# of the settling step with the clock low (as at t = 0 of the next run), they carry each
# capacitor's charge into the measuring step (vout itself starts at its average).
SNAP_NODES = (("vout", "xdut.n1", "xdut.n2", "xdut.n3", "xdut.vck")
              + tuple(f"xdut.xs{k}.{n}" for k in range(1, 5) for n in ("na", "nb"))
              + tuple(f"xdut.xckar.{n}{k}" for k in (1, 2) for n in ("t", "b")))


def _snap_name(node: str) -> str:
    return "snap_" + node.replace("xdut.", "").replace(".", "_")


STATE_WINDOW = 5e-6            # the held-state bench's measuring window: its last 5 us
Q_EARLY = 1e-9                 # the charge integrator is read this much before each window end


def state_deck(c: cn.Corner, state: str, il: float, pump: Path, cnt: Path, t_stop: float,
               seed: int | None = None, numerics: tuple[str, str] = STATE_NUMERICS[0],
               cl: str = "20p", start: dict | None = None, snap_s: float | None = None,
               extra_meas: str = "", load_on: bool = False) -> str:
    """Held-state deck: load capacitance cl, nodes started at `start` (default: hand estimate);
    with snap_s, the SNAP_NODES are read at that time for a following run. The dc load il is
    ramped in over 0.5-1.5 us, or on from t = 0 with load_on (a start that is already the
    steady state at that load)."""
    if state not in ("00", "11", "01", "10"):
        raise ValueError(f"state '{state}' unknown (00, 01, 10, 11)")
    stg, ckar = state[0] == "1", state[1] == "1"
    ic = start or _hand_nodes(c, state)
    mon, _ = monitor()
    seed_cmd = f"setseed {seed}\nreset" if seed is not None else ""
    f = dict(pump_netlist=pump, counter_netlist=cnt, corner_libs=corner_libs(c), vdd_v=f"{c.vdd_v:g}",
             stg_v=f"{c.vdd_v if stg else 0:g}", ckar_v=f"{c.vdd_v if ckar else 0:g}", il=_s(il),
             cl=cl, ic_line=" ".join(f"v({n})={v:.6g}" for n, v in ic.items()),
             il0=_s(il) if load_on else "0", il_t1="0.5u", il_t2="1.5u", ra=_s(t_stop - 2 * T_CLK),
             snap_meas="\n".join(f"meas tran {_snap_name(n)} find v({n}) at={_s(snap_s)}" for n in SNAP_NODES)
             if snap_s is not None else extra_meas,
             seed_cmd=seed_cmd, tstep="10n", tstop=_s(t_stop), wa=_s(t_stop - STATE_WINDOW), wb=_s(t_stop),
             qa=_s(t_stop - STATE_WINDOW - Q_EARLY), qb=_s(t_stop - Q_EARLY),
             wd=_s(t_stop - 10e-6), we=_s(t_stop - 5e-6), monitor=mon,
             **_clock_fields(), **_numerics_fields(numerics, STATE_NUMERICS))
    text = _fill(_template("bench_power.spice"), f)
    if snap_s is not None:
        # the checker's audit (coxpump.spec.audit) reads this line: the load here is not the
        # figure's condition, the measuring run that starts from these nodes carries it
        first, rest = text.split("\n", 1)
        text = (f"{first}\n{SETTLE_MARK} initial node voltages for a measuring run; vout loaded with {cl} "
                "here only\n" + rest)
    return text


def state_power(r: Run, c: cn.Corner, t_stop: float) -> float:
    """Input power (W) of a held-state run from its charge integrator (bench_power.spice: the
    charge drawn from VDD, in nC, at both ends of the measuring window). Under gear-2 the
    average of i(VDD) over the time points reads 2.4 % (state 00) and 1.8 % (state 11) lower;
    under trap the two agree to 1e-5 and equal this figure (report, session 8)."""
    from coxpump.sim.crosscheck import power_from_charge
    return power_from_charge(r["qvdd_a"], r["qvdd_b"], t_stop - STATE_WINDOW - Q_EARLY, t_stop - Q_EARLY,
                             c.vdd_v)


# Held state in two steps. The output's own settling with the 20 pF load is slow (Rout*CL:
# 8 us in state 00, about 30-50 us in state 11), and an output still moving adds or removes
# the charge of CL to the input power (session 2 measured P00 at 12 us from the hand estimate
# at half its settled value). Step 1 settles the pump with 1 pF on vout and reads every
# capacitor node with the clock low; step 2 starts there with the specified 20 pF and
# measures. With no dc load the steady input power does not depend on CL; step 2's drift
# (vavg - vdrift over 5 us) shows what is left.
SETTLE_CL = "1p"
SETTLE_MARK = "* settling step:"     # second line of a settling deck (coxpump.spec.audit)
# state 11 at ss/85 C drifted +5.7 mV per 5 us after 20 us (P11 679 nW) and +2.0 after 30 us (618)
SETTLE_T = 30e-6               # 4-stage states
SETTLE_T_2STAGE = 15e-6        # 2-stage states settle about 4 times faster (N squared)
T_SNAP = 0.6 * T_CLK            # before the end of step 1: clock low, 100 ns before its rise
STATE_KEYS = ("vavg", "ivdd", "vckavg", "vmax", "vmin", "qvdd_a", "qvdd_b")


def run_state(c: cn.Corner, state: str, il: float, pump: Path, cnt: Path, t_stop: float,
              seed: int | None = None, tag: str = "", settle_s: float | None = None,
              extra_meas: str = "", first: str | None = None) -> Run:
    """Held state, settled then measured. `first` names the STATE_NUMERICS entry to start
    from (the ones before it are skipped): two runs compared with each other use one setting."""
    if settle_s is None:
        settle_s = SETTLE_T if state[0] == "1" else SETTLE_T_2STAGE
    key = (c, state, il, str(pump), str(cnt), t_stop, seed, settle_s, extra_meas, first)
    if key in _STATE_CACHE:              # the pump and reducer rows share the state-11 runs
        return _STATE_CACHE[key]
    s = f"_seed{seed}" if seed is not None else ""
    # one folder per run: the one-step runs (reducer Monte Carlo and its reference) and a
    # settled run of the same state and corner are different decks
    steps = "_onestep" if settle_s == 0 else f"_settle{settle_s * 1e6:g}us"
    name = (f"charge_pump/state{tag}/{state}_{il * 1e6:g}uA_{c.mos}{('_' + c.mc) if c.mc else ''}_{c.cap}_"
            f"{c.res}_{c.temp_c:g}C_{c.vdd_v:g}V{s}{steps}_{t_stop * 1e6:g}us")
    names = [n for n, _ in STATE_NUMERICS]
    if first is not None and first not in names:
        raise ValueError(f"numerical setting '{first}' unknown ({', '.join(names)})")
    settings = STATE_NUMERICS[names.index(first):] if first else STATE_NUMERICS
    start, aborted = None, []
    if first:
        name += f"/from_{first}"
    if settle_s > 0:
        snaps = tuple(_snap_name(n) for n in SNAP_NODES)
        r1, used, aborted = run_numerics(
            settings, lambda n: state_deck(c, state, il, pump, cnt, settle_s, seed, n, cl=SETTLE_CL,
                                           snap_s=settle_s - T_SNAP),
            f"{name}/settle", STATE_KEYS + snaps)
        start = {n: r1[k] for n, k in zip(SNAP_NODES, snaps)}
        # with 1 pF the output swings by tenths of a volt each cycle; under 20 pF it sits at
        # its average, which is where it starts
        start["vout"] = r1["vavg"]
        # the measuring step keeps the setting that completed the settling step
        settings = tuple(sorted(settings, key=lambda n: n[0] != used))
    r, used, more = run_numerics(
        settings, lambda n: state_deck(c, state, il, pump, cnt, t_stop, seed, n, start=start,
                                       extra_meas=extra_meas),
        name, STATE_KEYS)
    r.aborted_before = len(aborted) + len(more)
    r.settle_run = r1 if settle_s > 0 else None
    _STATE_CACHE[key] = r
    return r


def state_decks(r: Run) -> tuple:
    """The decks of a held-state result: the measuring run and, when it was settled first,
    the settling run whose node voltages it started from."""
    first = getattr(r, "settle_run", None)
    return (r.deck,) + ((first.deck,) if first is not None else ())


def run_state_pair(c: cn.Corner, states: tuple, il: float, pump: Path, cnt: Path, t_stop: float,
                   done: dict | None = None, **kw) -> dict:
    """Two held states under one numerical setting (their power is compared): when they
    completed under different settings, the one that ran under the earlier setting is
    re-run from the later one. `done` may hold runs already made ({state: Run})."""
    runs = dict(done or {})
    for s in states:
        if s not in runs:
            runs[s] = run_state(c, s, il, pump, cnt, t_stop, **kw)
    names = [n for n, _ in STATE_NUMERICS]
    for _ in range(len(names)):
        order = {s: names.index(r.numerics) for s, r in runs.items()}
        late = max(order.values())
        if min(order.values()) == late:
            break
        for s, k in order.items():
            if k < late:
                runs[s] = run_state(c, s, il, pump, cnt, t_stop, first=names[late], **kw)
    return runs


# ---- where the input power goes (diagnostic, full form) ------------------------------------
# The pump's netlist with its supply split by 0 V sources into the groups whose power the
# state change trades: the reducer's switches (vdd -> vck, whatever the drivers do not take),
# the reducer's standard cells (phase generator and switch gates), the stage drivers and the
# stage 1-2 clock gating (on vck),
# the pump's own clock and state logic, and the counter. Only supply connections change.
SPLIT_GROUPS = ("reducer_cells", "reducer_switches", "drivers", "clock_logic", "counter")


def split_supply_netlist(text: str) -> str:
    a = text.index(".subckt clock_reducer")
    b = text.index(".ends", a)
    red = re.sub(r"^(X\w+ .*) vdd vss (sg13g2_\w+)$", r"\1 vdd_cells vss \2", text[a:b], flags=re.M)
    red = red.replace(".subckt clock_reducer vdd vss vck ck ckar_en",
                      ".subckt clock_reducer vdd vss vck ck ckar_en vdd_cells", 1)
    text = text[:a] + red + text[b:]
    a = text.index(".subckt charge_pump ")
    b = text.index(".ends", a)
    top = text[a:b]
    n0 = len(re.findall(r"^X", top, re.M))
    top = re.sub(r"^(X\w+ .*) vdd vss (sg13g2_\w+)$", r"\1 vdd_logic vss \2", top, flags=re.M)
    # the clock gating of stages 1-2 runs from vck: it counts with the drivers
    top = re.sub(r"^(X\w+ .*) vck vss (sg13g2_\w+)$", r"\1 vck_drv vss \2", top, flags=re.M)
    top = re.sub(r"^(XMD[PN]_\w+ \w+ \w+) vck vck", r"\1 vck_drv vck_drv", top, flags=re.M)
    top = re.sub(r"^XCNT (.*) vdd vss counter$", r"XCNT \1 vdd_cnt vss counter", top, flags=re.M)
    top = re.sub(r"^XCKAR vdd vss vck ck (\w+) clock_reducer$",
                 r"XCKAR vdd_sw vss vck ck \1 vdd_rcells clock_reducer", top, flags=re.M)
    if len(re.findall(r"^X", top, re.M)) != n0 or "vdd_rcells" not in top or "vdd_cnt" not in top:
        raise RuntimeError("power split: the charge_pump netlist no longer has the expected lines")
    top += ("Vp_reducer_switches vdd vdd_sw 0\nVp_reducer_cells vdd vdd_rcells 0\n"
            "Vp_drivers vck vck_drv 0\nVp_clock_logic vdd vdd_logic 0\nVp_counter vdd vdd_cnt 0\n")
    return text[:a] + top + text[b:]


def power_breakdown(c: cn.Corner, state: str, pump: Path, cnt: Path, t_stop: float) -> dict:
    """Input power of one held state by group (W); 'reducer_switches' is what passes the
    reducer's switches minus what the drivers take at vck (its conversion loss). A printed
    diagnostic of the full form: it reads the two-step run (run_state), which since the 10 ohm
    ESR (session 10) is not yet settled after 12 us (typical P00 1252 nW, drifting -4 mV per
    5 us, against 1298 nW settled); the split's shares are read, not the rows' figures."""
    split = env.BUILD / "sim" / "charge_pump" / "power_split.spice"
    split.parent.mkdir(parents=True, exist_ok=True)
    split.write_text(split_supply_netlist(Path(pump).read_text()))
    meas = "\n".join(f"meas tran i_{g} avg i(v.xdut.vp_{g}) from={_s(t_stop - 5e-6)} to={_s(t_stop)}"
                      for g in SPLIT_GROUPS)
    r = run_state(c, state, 0.0, split, cnt, t_stop, tag="_split", extra_meas=meas)
    vd, vck = c.vdd_v, r["vckavg"]
    p = {g: r[f"i_{g}"] * vd for g in SPLIT_GROUPS}
    p["drivers"] = r["i_drivers"] * vck
    p["reducer_switches"] -= p["drivers"]
    p["total"] = -r["ivdd"] * vd
    return p


_STATE_CACHE: dict = {}


def loadline_deck(c: cn.Corner, state: str, frac: float, pump: Path, cnt: Path, t_stop: float,
                  numerics: tuple[str, str] = STATE_NUMERICS[0], snap_s: float | None = None) -> str:
    """Load-line point: vout forced at frac * 3 VDD; with snap_s, the SNAP_NODES are read at
    that time for a following run (as in run_state)."""
    if state not in ("00", "11", "01", "10"):
        raise ValueError(f"state '{state}' unknown (00, 01, 10, 11)")
    if not 0.1 <= frac <= 1.2:
        raise ValueError(f"load line: forced fraction {frac} of 3*VDD out of 0.1..1.2")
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
             wd=_s(t_stop - 10e-6), we=_s(t_stop - 5e-6), **_clock_fields(),
             snap_meas="\n".join(f"meas tran {_snap_name(n)} find v({n}) at={_s(snap_s)}" for n in SNAP_NODES)
             if snap_s is not None else "",
             **_numerics_fields(numerics, STATE_NUMERICS))
    return _fill(_template("bench_vce_load.spice"), f)


@dataclass
class LoadLine:
    """Thevenin line of the pump in one state: vout = voc - rout * iout."""
    voc: float
    rout: float
    points: list
    residual_ua: float = 0.0
    runs: tuple = ()          # the ngspice runs of the points (their decks go on the rows)

    def vout_at(self, il: float) -> float:
        return self.voc - self.rout * il


def run_loadline(c: cn.Corner, state: str, pump: Path, cnt: Path, fracs=(0.75, 0.9),
                 t_stop: float | None = None, tag: str = "", workers: int | None = None) -> LoadLine:
    """The Thevenin line from forced points at `fracs` of 3 VDD, each DIRECT_POINT_T long
    (10 us: the points settle within 1 % in 10 us, report session 8; 15 us before session 10)."""
    t_stop = DIRECT_POINT_T if t_stop is None else t_stop
    def one(frac):
        name = (f"charge_pump/loadline{tag}/{state}_{frac:g}_{c.mos}_{c.cap}_{c.res}_"
                f"{c.temp_c:g}C_{c.vdd_v:g}V")
        r, _, _ = run_numerics(STATE_NUMERICS, lambda n: loadline_deck(c, state, frac, pump, cnt, t_stop, n),
                               name, ("iout",))
        # ngspice's i(V) is positive into the + terminal: what the pump pushes into vf
        return (frac * 3 * c.vdd_v, r["iout"]), r
    out = env.parallel(one, list(fracs), workers)
    ll = fit_line([p for p, _ in out], f"{state} {c.name}")
    ll.runs = tuple(r for _, r in out)
    return ll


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


# Direct transient of state 11 at the hold load: the cross-check of the load line's VCE11
# (tests/test_pump_state_crosscheck.py; cells/charge_pump/report.md, session 8). Step 1 is a
# load-line point forced at the line's prediction vout(IL_HOLD), read with the clock low at its
# end (every capacitor node, as run_state does); step 2 starts there with the specified 20 pF
# and the hold load and nothing forced. If the prediction is the steady output, vout stays put;
# what it moves between its two 5 us windows, extrapolated with the line's Rout * CL, is how far
# off the prediction is (coxpump.sim.crosscheck.direct_steady_vout). Started on the line
# instead, with the flying caps from the operating point, vout jumps by 30 mV and takes 250 us
# to come back (report, session 8): a short run from there says nothing.
DIRECT_POINT_T = 10e-6          # step 1: the line's points settle within 1 % in 10 us (report, session 8)
DIRECT_T = 10e-6                # step 2: two 5 us windows


@dataclass
class HoldDirect:
    point: Run                  # step 1: the load-line point at the prediction
    run: Run                    # step 2: the direct transient
    v_pred: float               # the load line's vout at IL_HOLD

    @property
    def decks(self) -> tuple:
        return (self.run.deck, self.point.deck)


def run_hold_direct(c: cn.Corner, ll: LoadLine, pump: Path, cnt: Path) -> HoldDirect:
    """State 11 at the hold load and 20 pF, from the load line's prediction (see DIRECT_T)."""
    v = ll.vout_at(IL_HOLD)
    frac = v / (3 * c.vdd_v)
    name = f"charge_pump/hold_direct/{c.mos}_{c.cap}_{c.res}_{c.temp_c:g}C_{c.vdd_v:g}V"
    snaps = tuple(_snap_name(n) for n in SNAP_NODES)
    p, used, _ = run_numerics(
        STATE_NUMERICS, lambda n: loadline_deck(c, "11", frac, pump, cnt, DIRECT_POINT_T, n,
                                                snap_s=DIRECT_POINT_T - T_SNAP),
        f"{name}/point", ("iout",) + snaps)
    start = {n: p[k] for n, k in zip(SNAP_NODES, snaps)}
    settings = tuple(sorted(STATE_NUMERICS, key=lambda n: n[0] != used))
    r = run_numerics(settings, lambda n: state_deck(c, "11", IL_HOLD, pump, cnt, DIRECT_T, numerics=n,
                                                    cl="20p", start=start),
                     name, STATE_KEYS + ("vdrift",))[0]
    return HoldDirect(p, r, v)


# ---- a held state at a dc load (the Specification's 1 uA, or none) --------------------------------
# The output's own settling at 20 pF is slow (Rout * CL: about 8 us in state 00, 50-60 us in
# state 11 at 1 uA), so a held run from the hand estimate still drifts after 40 us (typical
# state 11 at 1 uA, 30 us with 1 pF then 12 us with 20 pF: 2.465 V moving -19 mV per 5 us;
# session 10). With no dc load the two-step run (run_state: settle with 1 pF, then 20 pF)
# read the right state only while vout had 1 kohm in series (its 1 pF and 20 pF states
# happened to coincide); with the 10 ohm ESR they differ and the 20 pF step needs 40-50 us
# (issue 26). Instead vout is forced (bench_vce_load.spice, through 10 ohm) and the forcing
# level is moved by the secant rule until the pump delivers the load current into it: that
# point is the steady state at the load (DC exact, the forced node carries only the ripple).
# From its capacitor nodes, read with the clock low, a direct run with the 20 pF and the load
# current itself (bench_power.spice) measures vout, the input power, the reducer's level and
# the ripple on the capacitor.
AT_LOAD_TOL = 0.02              # the point's current within 2 % of the load current
# with no dc load: within 5 nA of none (3 VDD x 5 nA = 18 nW, 1.4 % of P00 at typical; the
# direct run then drifts by under 1.3 mV per 5 us)
AT_LOAD_TOL_NOLOAD_A = 5e-9
AT_LOAD_POINTS = 6              # forced points at most (session 10: state 00 took 3, state 11 3-5)
AT_LOAD_FRAC = (0.15, 1.1)      # the forcing level's range, fractions of 3 VDD


@dataclass
class AtLoad:
    """A held state at a dc load: the forced points ((v, i) and their runs) and the direct
    run from the last one (20 pF, the load current on from t = 0)."""
    corner: cn.Corner
    state: str
    il: float
    points: list               # (v, i) of every forced point, in the order run
    point_runs: tuple
    run: Run                   # the direct run

    @property
    def vout(self) -> float:
        return self.run["vavg"]

    @property
    def drift_mv(self) -> float:
        """vout's move between the direct run's two 5 us windows (mV)."""
        return 1e3 * (self.run["vavg"] - self.run["vdrift"])

    @property
    def ripple_mv(self) -> float:
        return 1e3 * (self.run["vcmax"] - self.run["vcmin"])

    @property
    def power(self) -> float:
        return state_power(self.run, self.corner, DIRECT_T)

    @property
    def decks(self) -> tuple:
        return (self.run.deck,) + tuple(r.deck for r in self.point_runs)


def at_load_tolerance(il: float) -> float:
    """How close (A) a forced point's current must come to the load current il."""
    return AT_LOAD_TOL * il if il > 0 else AT_LOAD_TOL_NOLOAD_A


def _hand_rout(state: str) -> float:
    """Output resistance of the held state by the hand model (eq. (11) without the reducer):
    N / (f C_stage); only the first step of the secant search uses it."""
    n = 4 if state[0] == "1" else 2
    return n / (F_CLK * float(_DESIGN["stage_capacitance_f"]))


HAND_VOC_FRAC = 0.955          # no-load output over 3 VDD, a first guess (typical: 3.438 / 3.6 V with the old 1 kohm bench, 3.401 with 10 ohm)


def hand_level(c: cn.Corner, state: str, il: float) -> float:
    """The first forcing level of a search without measured points: the hand output at il,
    HAND_VOC_FRAC of 3 VDD less the hand Rout times il (typical state 00 at 1 uA: 3.04 V, the
    search's answer 3.06 V; session 10)."""
    return HAND_VOC_FRAC * 3 * c.vdd_v - _hand_rout(state) * il


def next_level(points: list, il: float, state: str) -> float:
    """The next forcing level: the secant through the two points whose currents lie nearest
    il (one on each side where there are both: crosscheck.vout_at_current), or one point and
    the hand Rout."""
    if len(points) == 1:
        v, i = points[0]
        return v - _hand_rout(state) * (il - i)
    v = xc.vout_at_current(points, il)
    if not math.isfinite(v):
        raise RuntimeError(f"at-load search: no secant through the points {points} (equal currents)")
    return v


def run_at_load(c: cn.Corner, state: str, il: float, pump: Path, cnt: Path, start_points: list = (),
                first: str | None = None, tag: str = "") -> AtLoad:
    """State `state` held at 20 pF and the dc load il (see AT_LOAD_TOL). start_points: (v, i)
    already measured in this state and corner (the load line's), used by the secant search.
    `first` names the STATE_NUMERICS entry to start from (the other state of a compared pair)."""
    key = (c, state, il, str(pump), str(cnt), tuple(start_points), first, tag)
    if key in _AT_LOAD_CACHE:        # the pump's and the reducer's rows share the no-load runs
        return _AT_LOAD_CACHE[key]
    names = [n for n, _ in STATE_NUMERICS]
    settings = STATE_NUMERICS[names.index(first):] if first else STATE_NUMERICS
    v3 = 3 * c.vdd_v
    base = (f"charge_pump/at_load{tag}/{state}_{il * 1e6:g}uA_{c.mos}_{c.cap}_{c.res}_{c.temp_c:g}C_{c.vdd_v:g}V"
            + (f"/from_{first}" if first else ""))
    snaps = tuple(_snap_name(n) for n in SNAP_NODES)
    pts, runs = list(start_points), []
    try:
        v = hand_level(c, state, il) if not pts else next_level(pts, il, state)
        used = settings[0][0]
        for _ in range(AT_LOAD_POINTS):
            frac = min(max(v / v3, AT_LOAD_FRAC[0]), AT_LOAD_FRAC[1])
            p, used, _ = run_numerics(
                settings, lambda n: loadline_deck(c, state, frac, pump, cnt, DIRECT_POINT_T, n,
                                                  snap_s=DIRECT_POINT_T - T_SNAP),
                f"{base}/point_{frac:.4f}", ("iout",) + snaps)
            pts.append((frac * v3, p["iout"]))
            runs.append(p)
            if abs(p["iout"] - il) <= at_load_tolerance(il):
                break
            v = next_level(pts, il, state)
        else:
            raise RuntimeError(f"at-load search {state} {c.name}: no forced point within "
                               f"{at_load_tolerance(il) * 1e9:g} nA of {il * 1e6:g} uA in {AT_LOAD_POINTS} points ({pts})")
        start = {n: runs[-1][k] for n, k in zip(SNAP_NODES, snaps)}
        order = tuple(sorted(settings, key=lambda n: n[0] != used))
        r = run_numerics(order, lambda n: state_deck(c, state, il, pump, cnt, DIRECT_T, numerics=n, cl="20p",
                                                     start=start, load_on=True),
                         base, STATE_KEYS + ("vdrift", "vcmax", "vcmin"))[0]
    except (RuntimeError, SimError) as e:
        # a search or run that fails names every deck it ran (the NaN rows carry them)
        e.decks = tuple(getattr(e, "decks", ())) + tuple(p.deck for p in runs)
        raise
    out = AtLoad(c, state, il, pts, tuple(runs), r)
    _AT_LOAD_CACHE[key] = out
    return out


_AT_LOAD_CACHE: dict = {}


def run_line_step(pump: Path, cnt: Path, c: cn.Corner = cn.TYPICAL) -> Run:
    """VDD 1.08 -> 1.32 -> 1.08 V in held state 11 at the hold load (bench_line_step.spice)."""
    mon, _ = monitor()

    def deck(numerics):
        f = dict(pump_netlist=pump, counter_netlist=cnt, corner_libs=corner_libs(c), il=_s(IL_HOLD),
                 tstep="10n", monitor=mon, omega=f"{2 * math.pi / T_CLK:.7g}",
                 **_numerics_fields(numerics, STATE_NUMERICS))
        return _fill(_template("bench_line_step.spice"), f)
    return run_numerics(STATE_NUMERICS, deck, "charge_pump/line_step", ("vlo1", "vhi", "vlo2", "vpk"))[0]
