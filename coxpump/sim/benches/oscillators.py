"""Clock sources: frequency and supply current of both oscillators, duty cycle of the clock.

Rows (spec/coxpump.yaml): osc_frequency_ring, osc_current_ring (ring_oscillator),
osc_frequency_relax, osc_current_relax (relaxation_oscillator), osc_duty (clock_source,
one row per corner for sel=0 and sel=1, the `corner` column says which).

Corners: each cell at the short-form corners of the rows it gives (CELL_ROWS; clock_select
needs all three cells at its corners) in the short form, corners.full() in the full form
(MOS x CAP/RES x temperature x supply, 135 per cell, untrimmed). Monte Carlo: the kit's
`_mismatch` sections of MOS, CAP and RES at typical, fixed seeds SEED0 + i re-seeded
with `setseed` + `reset` in .control (reproducible; 5 seeds short, 30 full).

Deck texts: cells/<cell>/bench_freq.spice, cells/clock_source/bench_duty.spice. Each filled
deck opens with `* bench: cells/<cell>/<bench file>` (the template it came from), and every
row names the deck(s) that produced it (Row.decks). The decks also write their waveform
(WAVE: time, v(out), i(Vdd)) for the second measurements of coxpump/sim/osc_crosscheck.py.
Parallel runs: one per core this process may use (coxpump.env.cores).
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, replace
from pathlib import Path

from coxpump import env
from coxpump.sim import corners, ngspice
from coxpump.spec import progress
from coxpump.spec.results import Row

BLOCK = "clock_source"

OSCILLATORS = {
    "ring_oscillator": ("osc_frequency_ring", "osc_current_ring"),
    "relaxation_oscillator": ("osc_frequency_relax", "osc_current_relax"),
}
ROWS = ("osc_frequency_ring", "osc_current_ring", "osc_frequency_relax", "osc_current_relax", "osc_duty",
        "clock_select")


def _monte_carlo() -> dict:
    """Seeds of the frequency rows (spec/coxpump.yaml monte_carlo; both rows the same)."""
    mc = {corners._table()["rows"][r]["monte_carlo"]["seed0"] for r in ("osc_frequency_ring", "osc_frequency_relax")}
    n = {(corners._table()["rows"][r]["monte_carlo"]["seeds_quick"], corners._table()["rows"][r]["monte_carlo"]["seeds_full"])
         for r in ("osc_frequency_ring", "osc_frequency_relax")}
    if len(mc) != 1 or len(n) != 1:
        raise ValueError("oscillators: the two frequency rows name different Monte Carlo seeds")
    (q, f), = n
    return {"seed0": mc.pop(), True: q, False: f}


SEED0 = _monte_carlo()["seed0"]
WAVE = "wave.txt"   # the waveform each deck writes beside itself (wrdata in the templates)
MC_SEEDS = {k: v for k, v in _monte_carlo().items() if k != "seed0"}


@dataclass(frozen=True)
class Form:
    tstep: str
    nper: int          # periods measured
    tmeas_us: float    # window starts here (start-up from enable is < 1 us)
    # the run is long enough for nper+1 periods down to this (below the 0.65 MHz limit,
    # so a slow oscillator still gives a failing figure, not a missing one); no longer:
    # relaxation seed 6002 aborted (time step, node enb) at 15.4 us, after its window.
    # A run that ends with too few periods runs once more to f_min_hz / SLOW_FACTOR
    # (full grid: ring 0.40 MHz and no figure at ff/wcs/wcs 85 C).
    f_min_hz: float = 0.5e6

    @property
    def tstop(self) -> str:
        return f"{self.tmeas_us + (self.nper + 1.5) / self.f_min_hz * 1e6:.3g}u"


# The window opens at 6 us: after enable the bias loop settles for a few periods (ring
# at ss/85 C/1.08 V: periods 1.42, 1.06, 1.13, 1.17, 1.13, 1.16 us, the duty of single
# periods 38-53 % before 5 us, 48 % after). The start-up itself is the t_start figure.
SLOW_FACTOR = 3.0
SHORT = Form(tstep="4n", nper=3, tmeas_us=6.0)
FULL = Form(tstep="2n", nper=5, tmeas_us=6.0)


def cell_netlist(cell: str, view: str) -> Path:
    """The subcircuit of `cell` in the chosen view."""
    if view == "schematic":
        from coxpump.verify.netlist import netlist
        return netlist(cell)
    if view == "pex":
        from coxpump.verify.pex import bench_netlist
        return bench_netlist(cell)
    raise ValueError(f"view: unknown view '{view}' (schematic or pex)")


def lib_lines(c: corners.Corner) -> str:
    """Kit sections; Monte Carlo also takes the mismatch sections of CAP and RES."""
    text = c.lib_lines()
    if c.mc == "mismatch":
        text = text.replace(f"cap_{c.cap}\n", f"cap_{c.cap}_mismatch\n")
        text = text.replace(f"res_{c.res}\n", f"res_{c.res}_mismatch\n")
    return text


def fill(template: str, **kw) -> str:
    """Replace each @word@ of a bench template; a word without a value is an error."""
    missing = sorted(set(re.findall(r"@(\w+)@", template)) - set(kw))
    if missing:
        raise ValueError(f"bench template: no value for @{missing[0]}@")
    out = template
    for k, v in kw.items():
        out = out.replace(f"@{k}@", str(v))
    return out


def half_step(tstep: str) -> str:
    """The fallback time step: half of `tstep` ("4n" -> "2n")."""
    m = re.fullmatch(r"([0-9.]+)([a-z]*)", tstep)
    if not m:
        raise ValueError(f"time step '{tstep}' not understood")
    return f"{float(m.group(1)) / 2:g}{m.group(2)}"


def aborted(r: ngspice.Run) -> bool:
    """True when ngspice gave up the transient part-way (its time step lost), which is not
    an oscillator that stopped: that one runs to the end and measures no edge."""
    return "simulation(s) aborted" in r.log.read_text(errors="replace")


def bench_file(cell: str) -> str:
    """The bench template of `cell`, relative to the repository (cells/<cell>/<file>)."""
    return f"cells/{cell}/" + ("bench_duty.spice" if cell == "clock_source" else "bench_freq.spice")


def measure(cell: str, corner: corners.Corner, netlist: Path, form: Form, seed: int | None = None,
            sel: int | None = None, tag: str = "") -> dict:
    """One transient; returns freq (Hz), duty (0..1), current (A), t_start (s); nan if absent;
    and deck: the path of the deck that produced them (its folder holds WAVE).

    A transient that ngspice aborts is run again once at half the time step (folder
    <name>/half_step) and says so: ngspice 45 now and then loses the step at a latch flip
    of the relaxation oscillator (Monte Carlo seed 6003 at 4 ns with the antenna diode in
    the netlist; it completed at 2, 3 and 5 ns at 0.979-0.980 MHz, where it read 0.980
    before). A run that ends before nper+1 periods after tmeas (no frequency) runs once more,
    SLOW_FACTOR times longer (folder <name>/slow; if ngspice aborts that one, once more at half
    the step): a slow oscillator gives a failing figure rather than none; one that has
    stopped still measures no edge."""
    if seed is not None and corner.mc != "mismatch":
        raise ValueError("measure: a seed needs a mismatch corner")
    bench = bench_file(cell)
    tpl = (env.REPO / bench).read_text()
    name = (f"osc/{tag or 'run'}/{cell}/{corner.mos}_{corner.cap}_{corner.res}_{corner.temp_c:g}C_"
            f"{corner.vdd_v:g}V" + ("" if seed is None else f"_seed{seed}") + ("" if sel is None else f"_sel{sel}"))

    def deck(tstep: str) -> str:
        text = fill(tpl, libs=lib_lines(corner), netlist=netlist.resolve(), cell=cell, vdd=f"{corner.vdd_v:g}",
                    tstep=tstep, tstop=form.tstop, tmeas=f"{form.tmeas_us:g}u", nper=form.nper,
                    nlast=form.nper + 1, sel=f"{(sel or 0) * corner.vdd_v:g}",
                    mc="" if seed is None else f"setseed {seed}\nreset")
        return f"* bench: {bench}\n" + text    # first line: the template this deck came from
    run_name, step = name, form.tstep
    try:
        r = ngspice.run(deck(step), run_name)
        if aborted(r):
            step = half_step(form.tstep)
            print(f"oscillators: {name}: ngspice aborted the transient at step {form.tstep}; run again at {step}")
            run_name = f"{name}/half_step"
            r = ngspice.run(deck(step), run_name)
        if not aborted(r) and "freq" not in r.values:
            # too few periods in the run: once more, long enough for a third of f_min
            form = replace(form, f_min_hz=form.f_min_hz / SLOW_FACTOR)
            print(f"oscillators: {name}: fewer than {form.nper + 1} periods after {form.tmeas_us:g} us; "
                  f"run again to {form.tstop}")
            run_name = f"{run_name}/slow"
            r = ngspice.run(deck(step), run_name)
            if aborted(r) and step == form.tstep:
                step = half_step(step)
                print(f"oscillators: {run_name}: ngspice aborted the transient; run again at {step}")
                run_name = f"{run_name}/half_step"
                r = ngspice.run(deck(step), run_name)
    except ngspice.SimError as e:
        # a run that stalls or dies is a failing row (nan), not a lost bench: say why once
        print(f"oscillators: {' '.join(str(e).split())[:200]}")
        out = {k: float("nan") for k in ("freq", "duty", "current", "t_start")}
        out["deck"] = env.build_dir("sim", *run_name.split("/")) / "deck.spice"
        return out
    out = {k: r.values.get(k, float("nan")) for k in ("freq", "duty", "current", "t_start")}
    out["deck"] = r.deck
    return out


CELL_ROWS = {
    "ring_oscillator": ("osc_frequency_ring", "osc_current_ring", "clock_select"),
    "relaxation_oscillator": ("osc_frequency_relax", "osc_current_relax", "clock_select"),
    "clock_source": ("osc_duty", "clock_select"),
}


def corner_list(quick: bool, cell: str | None = None) -> list[corners.Corner]:
    """The corners `cell` runs at: the union of the short-form corners of the rows it gives
    (clock_select compares all three cells at its corners, so each runs there too); without
    a cell, the union over the cells. The full form is the full grid, which holds them."""
    rows = CELL_ROWS[cell] if cell else ROWS
    short = corners.union(*(corners.row_quick(r) for r in rows))
    return short if quick else corners.union(corners.full(), short)


def _row(block, parameter, value, unit, view, c: corners.Corner, seed="", corner_text=None, decks=()) -> Row:
    return Row(block=block, parameter=parameter, measured=value, unit=unit, view=view,
               corner=corner_text or c.name, temp_c=c.temp_c, vdd_v=c.vdd_v, seed=str(seed),
               decks=tuple(decks))


def jobs(quick: bool, view: str) -> list[tuple]:
    """(kind, cell, corner, seed, sel) of every run of this form."""
    out = []
    for cell in OSCILLATORS:
        for c in corner_list(quick, cell):
            out.append(("corner", cell, c, None, None))
        mc = replace(corners.TYPICAL, mc="mismatch")
        for i in range(MC_SEEDS[quick]):
            out.append(("mc", cell, mc, SEED0 + i, None))
    for c in corner_list(quick, "clock_source"):
        for sel in (0, 1):
            out.append(("duty", "clock_source", c, None, sel))
    return out


def run(quick: bool, view: str) -> list[Row]:
    form = SHORT if quick else FULL
    nets = {cell: cell_netlist(cell, view) for cell in (*OSCILLATORS, "clock_source")}

    def one(job):
        kind, cell, c, seed, sel = job
        t0 = time.monotonic()
        m = measure(cell, c, nets[cell], form, seed=seed, sel=sel, tag=view)
        what = (f"{cell} {c.name} {c.temp_c:g}C {c.vdd_v:g}V" + ("" if seed is None else f" seed {seed}")
                + ("" if sel is None else f" sel={sel}"))
        fig = (f"duty {100 * m['duty']:.1f} %, {m['freq'] / 1e6:.3f} MHz" if kind == "duty"
               else f"{m['freq'] / 1e6:.3f} MHz, {m['current'] * 1e9:.0f} nA")
        progress.done(BLOCK, what, fig, time.monotonic() - t0)
        return job, m

    results = env.parallel(one, jobs(quick, view))

    rows: list[Row] = []
    for (kind, cell, c, seed, sel), m in results:
        if kind == "duty":
            rows.append(_row(cell, "osc_duty", 100.0 * m["duty"], "%", view, c,
                             corner_text=f"{c.name} sel={sel}", decks=(m["deck"],)))
            continue
        f_id, i_id = OSCILLATORS[cell]
        if kind == "mc":
            rows.append(_row(cell, f_id, m["freq"] / 1e6, "MHz", view, c, seed=seed,
                             corner_text=f"{c.name} mismatch", decks=(m["deck"],)))
        else:
            rows.append(_row(cell, f_id, m["freq"] / 1e6, "MHz", view, c, decks=(m["deck"],)))
            rows.append(_row(cell, i_id, m["current"] * 1e9, "nA", view, c, decks=(m["deck"],)))
    rows += select_rows(results, view)
    return rows


def select_rows(results, view: str) -> list[Row]:
    """clock_select per corner: 1 when clk at sel=0 runs at the ring's frequency and at sel=1
    at the relaxation oscillator's (each closer to its own source than to the other)."""
    f, deck = {}, {}
    for (kind, cell, c, seed, sel), m in results:
        key = (c, "clk", sel) if kind == "duty" else (c, cell, None)
        if kind != "mc":
            f[key] = m["freq"]
            if m.get("deck"):
                deck[key] = m["deck"]
    out = []
    for (c, what, sel) in list(f):
        if what != "clk" or sel != 0 or (c, "clk", 1) not in f:
            continue
        ring, relax = f.get((c, "ring_oscillator", None)), f.get((c, "relaxation_oscillator", None))
        if ring is None or relax is None:
            continue
        c0, c1 = f[(c, "clk", 0)], f[(c, "clk", 1)]
        ok = abs(c0 - ring) < abs(c0 - relax) and abs(c1 - relax) < abs(c1 - ring)
        keys = [(c, "ring_oscillator", None), (c, "relaxation_oscillator", None), (c, "clk", 0), (c, "clk", 1)]
        out.append(_row("clock_source", "clock_select", 1.0 if ok else 0.0, "bool", view, c,
                        decks=tuple(deck[k] for k in keys if k in deck)))
    return out


def mc_summary(rows: list[Row]) -> dict:
    """Mean, sigma and worst case of the Monte Carlo frequency rows, per block (MHz)."""
    out = {}
    for block in OSCILLATORS:
        v = [r.measured for r in rows if r.block == block and r.seed]
        if not v:
            continue
        finite = [x for x in v if math.isfinite(x)]
        mean = sum(finite) / len(finite) if finite else float("nan")
        sd = (sum((x - mean) ** 2 for x in finite) / (len(finite) - 1)) ** 0.5 if len(finite) > 1 else 0.0
        out[block] = dict(n=len(v), failed_runs=len(v) - len(finite), mean=mean, sigma=sd,
                          min=min(finite, default=float("nan")), max=max(finite, default=float("nan")))
    return out
