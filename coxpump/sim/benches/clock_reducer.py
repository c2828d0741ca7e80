"""reducer_half_level row: the CKAR output over VDD in reduction mode (state 11 held with
man=1, the four stages' drivers as its load, capacitive pump load), over corners and a
fixed-seed Monte Carlo of the kit's mismatch sections.

Deck: cells/charge_pump/bench_power.spice (the reducer is measured in its place in the
pump, as the row's condition says). The corners read vck in the pump's own state-11 runs
with no dc load (pump_bench.run_at_load from the state-11 load line's points: the same runs
as input_power_ratio_noload); the seeds read it in one step from the hand estimate. Seeds: SEED0 + k, applied as `setseed N` then
`reset` in .control (the reproducible way, the toolchain notes). Short form: the row's short-form
corners and MC_QUICK seeds; full form: the pump's full corner list and MC_FULL seeds (both
counts and SEED0 from the row's monte_carlo in spec/coxpump.yaml).
"""
from __future__ import annotations

import time

from coxpump import env
from coxpump.sim import corners as cn
from coxpump.sim import ngspice
from coxpump.sim import pump_bench as pb
from coxpump.spec import progress
from coxpump.spec.results import Row

BLOCK = "clock_reducer"
ROW = "reducer_half_level"
_MC = cn._table()["rows"][ROW]["monte_carlo"]          # spec/coxpump.yaml: seeds per form
SEED0 = int(_MC["seed0"])
MC_FULL = int(_MC["seeds_full"])
MC_QUICK = int(_MC["seeds_quick"])
from coxpump.sim.benches.charge_pump import STATE_T_STOP as T_STOP   # the seeds' one-step run


def mc_corner() -> cn.Corner:
    return cn.Corner(mc="mismatch")


def jobs(quick: bool, view: str, seeds: int | None = None) -> list[tuple]:
    """(corner, None | seed | "reference") of every run of this form."""
    from coxpump.sim.benches.charge_pump import full_corners
    cs = cn.row_quick(ROW) if quick else full_corners()
    n = seeds if seeds is not None else (MC_QUICK if quick else MC_FULL)
    out = [(c, None) for c in cs] + [(mc_corner(), SEED0 + k) for k in range(n)]
    if n:
        out.append((cn.TYPICAL, "reference"))     # the seeds' one-step run without mismatch
    return out


def run(quick: bool, view: str, seeds: int | None = None) -> list[Row]:
    pump, cnt = pb.netlists(view)
    jobs_ = jobs(quick, view, seeds)

    def one(j):
        t0 = time.monotonic()
        what = f"{j[0].name} {j[0].temp_c:g}C {j[0].vdd_v:g}V" + ("" if j[1] is None else f" seed {j[1]}")
        try:
            if j[1] is None:
                # the corners share the power rows' runs: state 11 held with no dc load, its
                # search started from the load line's points (both read from the run cache)
                ll = pb.run_loadline(j[0], "11", pump, cnt, workers=1)
                r = pb.run_at_load(j[0], "11", 0.0, pump, cnt, list(ll.points))
                progress.done(BLOCK, what, f"vck/vdd {r.run['vckavg'] / j[0].vdd_v:.4f}", time.monotonic() - t0)
                return r
            # the seeds need vck only, which settles within a few cycles whatever vout does:
            # one step from the hand estimate
            r = pb.run_state(j[0], "11", 0.0, pump, cnt, T_STOP, tag="",
                             seed=j[1] if isinstance(j[1], int) else None, settle_s=0.0)
        except (RuntimeError, ngspice.SimError) as e:   # every numerical setting aborted: a NaN row, said so
            print(f"  clock_reducer {j[0].name} seed {j[1]}: ABORTED: {e}")
            progress.done(BLOCK, what, "ABORTED (NaN row)", time.monotonic() - t0)
            return e
        progress.done(BLOCK, what, f"vck/vdd {r['vckavg'] / j[0].vdd_v:.4f}", time.monotonic() - t0)
        return r
    res = env.parallel(one, jobs_)
    rows = []
    mc = []
    ref = None
    for (c, seed), r in zip(jobs_, res):
        aborted = isinstance(r, Exception)
        held = isinstance(r, pb.AtLoad)
        level = float("nan") if aborted else (r.run if held else r)["vckavg"] / c.vdd_v
        if seed == "reference":
            ref = level
            continue
        rows.append(Row(block=BLOCK, parameter="reducer_half_level", measured=level, unit="ratio",
                        view=view, corner=c.name + ("/mismatch" if c.mc else ""), temp_c=c.temp_c,
                        vdd_v=c.vdd_v, seed="" if seed is None else str(seed),
                        decks=tuple(getattr(r, "decks", ())) if aborted else (r.decks if held else pb.state_decks(r))))
        if seed is not None:
            mc.append(level)
    ok = [x for x in mc if x == x]          # aborted runs are NaN: their rows fail, the stats skip them
    if mc:
        fell_back = sum(1 for (_, seed), r in zip(jobs_, res) if isinstance(seed, int)
                        and not isinstance(r, Exception) and r.aborted_before > 0)
        print(f"  clock_reducer MC: {len(mc) - len(ok)} of {len(mc)} seeds from {SEED0} aborted (NaN rows); "
              f"{fell_back} completed only under a fallback numerical setting")
    if ok:
        import statistics
        sd = statistics.pstdev(ok) if len(ok) > 1 else 0.0
        print(f"  clock_reducer MC ({len(ok)} seeds from {SEED0}): vck/vdd mean {statistics.mean(ok):.4f}, "
              f"sigma {sd:.4f}, min {min(ok):.4f}, max {max(ok):.4f}; the same one-step run without "
              f"mismatch {'ABORTED' if ref is None or ref != ref else f'{ref:.4f}'} "
              f"(the corner rows come from the pump's state-11 runs with no dc load)")
    return rows
