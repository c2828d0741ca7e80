"""The oscillator bench's full corner grid, summarised per spec row (docs/osc_full_grid.md).

Reads the CSV of a full-form run of coxpump/sim/benches/oscillators.py (rows written by
coxpump.spec.results.write_csv): per row the lowest and highest figure over the corners
with the corner that gave it, how many corners fail the spec table's limits, the runs
that gave no figure (nan) by name, and the Monte Carlo rows (seed set) on their own.

    python -m coxpump.sim.osc_grid build/osc_full.csv --seconds 3600 [--log build/osc_full.out] \
        [--out docs/osc_full_grid.md]

--seconds is the run's wall time (the CSV does not hold it); --log the run's printed
output, whose half-step retries (ngspice aborted a transient, run again at half the
step) are listed.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROWS = ("osc_frequency_ring", "osc_frequency_relax", "osc_current_ring", "osc_current_relax",
        "osc_duty", "clock_select")
DIGITS = {"MHz": 4, "nA": 1, "%": 2, "bool": 0}


@dataclass(frozen=True)
class Point:
    value: float
    corner: str
    temp_c: float
    vdd_v: float

    def where(self) -> str:
        return f"{self.corner} {self.temp_c:g} C {self.vdd_v:g} V"


@dataclass
class Summary:
    row: str
    unit: str
    n: int
    lo: Point | None
    hi: Point | None
    fails: list            # Points outside the limits (nan included)
    nan: list              # Points without a figure
    limit_min: float | None
    limit_max: float | None
    mc: dict | None        # n, failed_runs, mean, sigma, min, max


def _num(s) -> float:
    try:
        return float(s)
    except (TypeError, ValueError):
        return float("nan")


def outside(value: float, lo: float | None, hi: float | None) -> bool:
    """True when value fails the limits (a missing figure fails)."""
    if not math.isfinite(value):
        return True
    return (lo is not None and value < lo) or (hi is not None and value > hi)


def mc_stats(values: list[float], lo: float | None = None, hi: float | None = None) -> dict:
    """Mean, sample sigma, min, max of the finite values; runs without a figure; seeds failing."""
    finite = [v for v in values if math.isfinite(v)]
    mean = sum(finite) / len(finite) if finite else float("nan")
    sd = (sum((v - mean) ** 2 for v in finite) / (len(finite) - 1)) ** 0.5 if len(finite) > 1 else float("nan")
    return dict(n=len(values), failed_runs=len(values) - len(finite), mean=mean, sigma=sd,
                min=min(finite, default=float("nan")), max=max(finite, default=float("nan")),
                failing=sum(1 for v in values if outside(v, lo, hi)))


def summarise(rows: list[dict], limits: dict, select: str = "") -> Summary:
    """One spec row (rows: CSV dicts of that parameter); `select`, if given, keeps the rows
    whose corner text contains it (osc_duty: "sel=0")."""
    corner_rows = [r for r in rows if not r.get("seed") and select in r["corner"]]
    mc_rows = [r for r in rows if r.get("seed") and select in r["corner"]]
    pts = [Point(_num(r["measured"]), r["corner"], _num(r["temp_c"]), _num(r["vdd_v"])) for r in corner_rows]
    finite = [p for p in pts if math.isfinite(p.value)]
    lo_lim, hi_lim = limits.get("limit_min"), limits.get("limit_max")
    name = rows[0]["parameter"] if rows else "?"
    return Summary(
        row=name + (f" ({select})" if select else ""), unit=rows[0]["unit"] if rows else "", n=len(pts),
        lo=min(finite, key=lambda p: p.value, default=None), hi=max(finite, key=lambda p: p.value, default=None),
        fails=[p for p in pts if outside(p.value, lo_lim, hi_lim)], nan=[p for p in pts if not math.isfinite(p.value)],
        limit_min=lo_lim, limit_max=hi_lim,
        mc=mc_stats([_num(r["measured"]) for r in mc_rows], lo_lim, hi_lim) if mc_rows else None)


def summaries(rows: list[dict], spec_rows: dict) -> list[Summary]:
    out = []
    for rid in ROWS:
        mine = [r for r in rows if r["parameter"] == rid]
        if not mine:
            continue
        out.append(summarise(mine, spec_rows[rid]))
        if rid == "osc_duty":
            out += [summarise(mine, spec_rows[rid], select=f"sel={s}") for s in (0, 1)]
    return out


def half_step_retries(log_text: str) -> list[str]:
    """The runs the bench ran again at half the step (ngspice aborted them), by name."""
    return re.findall(r"^oscillators: (\S+): ngspice aborted the transient", log_text, re.M)


def _fmt(v: float, unit: str) -> str:
    return "nan" if not math.isfinite(v) else f"{v:.{DIGITS.get(unit, 3)}f}"


def _limits(s: Summary) -> str:
    lo = "" if s.limit_min is None else f"{s.limit_min:g}"
    hi = "" if s.limit_max is None else f"{s.limit_max:g}"
    return f"{lo}..{hi}" if lo and hi and lo != hi else (f"= {lo}" if lo == hi else (f">= {lo}" if lo else f"<= {hi}"))


def table(sums: list[Summary], seconds: float | None, retries: list[str], source: str, note: str = "") -> str:
    lines = ["# Oscillator bench, full corner grid (schematic view)", "",
             f"Generated by `python -m coxpump.sim.osc_grid` from `{source}` (a full-form run of "
             "coxpump/sim/benches/oscillators.py: corners.full(), 135 corners per cell, and 30 "
             "Monte Carlo seeds at typical for each oscillator's frequency).", ""]
    if note:
        lines += [note, ""]
    if seconds is not None:
        lines += [f"Run time: {seconds:.0f} s ({seconds / 60:.1f} min) wall.", ""]
    lines += ["| row | unit | limit | corners | min (corner) | max (corner) | failing | no figure |",
              "|---|---|---|---|---|---|---|---|"]
    for s in sums:
        lo = f"{_fmt(s.lo.value, s.unit)} ({s.lo.where()})" if s.lo else "-"
        hi = f"{_fmt(s.hi.value, s.unit)} ({s.hi.where()})" if s.hi else "-"
        lines.append(f"| {s.row} | {s.unit} | {_limits(s)} | {s.n} | {lo} | {hi} | {len(s.fails)} | {len(s.nan)} |")
    lines += ["", "Monte Carlo (mismatch at tt/typ/typ 27 C 1.2 V):", "",
              "| row | seeds | no figure | mean | sigma | min | max | failing |", "|---|---|---|---|---|---|---|---|"]
    for s in sums:
        if s.mc:
            m = s.mc
            lines.append(f"| {s.row} | {m['n']} | {m['failed_runs']} | {_fmt(m['mean'], s.unit)} | "
                         f"{m['sigma']:.2g} | {_fmt(m['min'], s.unit)} | {_fmt(m['max'], s.unit)} | "
                         f"{m['failing']} |")
    whole = [s for s in sums if "(" not in s.row]
    lines += ["", f"Failing corners (figure outside the limits or none): {sum(len(s.fails) for s in whole)}."]
    lines += [f"- {s.row} ({len(s.fails)}, {s.unit}): " + "; ".join(f"{p.where()}: {_fmt(p.value, s.unit)}" for p in s.fails)
              for s in whole if s.fails]
    lines += ["", f"Runs without a figure (nan): {sum(len(s.nan) for s in whole)}."]
    lines += [f"- {s.row}: " + "; ".join(p.where() for p in s.nan) for s in whole if s.nan]
    lines += ["", f"Runs ngspice aborted and the bench ran again at half the step: {len(retries)}"
              + (": " + "; ".join(r.split("/", 2)[-1] for r in retries) if retries else ".")]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    from coxpump.sizing import spec_table
    from coxpump.spec.results import read_csv
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("csv", type=Path)
    ap.add_argument("--seconds", type=float, default=None, help="the run's wall time")
    ap.add_argument("--log", type=Path, default=None, help="the run's printed output (half-step retries)")
    ap.add_argument("--out", type=Path, default=None, help="write the table here (default: print)")
    ap.add_argument("--note", default="", help="a paragraph under the title (e.g. what the run had not finished)")
    a = ap.parse_args(argv)
    rows = read_csv(a.csv)
    retries = half_step_retries(a.log.read_text()) if a.log else []
    source = a.csv.name if a.csv.is_absolute() else a.csv.as_posix()
    text = table(summaries(rows, spec_table.load()["rows"]), a.seconds, retries, source, a.note)
    if a.out:
        a.out.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
