"""`make spec [QUICK=1] [VIEW=schematic|pex]`: run every bench module, hold each measured
figure against spec/coxpump.yaml, write build/spec_results.csv and docs/spec_report.md.

Bench modules are coxpump/sim/benches/*.py, each with BLOCK and run(quick, view) ->
list[Row] (see that package's docstring). The checker, never a bench, fills limit_min,
limit_max, sow (the statement of work's wording) and pass from the yaml by the row's
`parameter` id. A row whose spec names `requires` passes only where each required row
passes at the same corner (input_power_ratio: "at equal output", power_equal_output).

The run fails (exit 1) on: a failing row; a row whose id is not in the yaml; a bench
module that raises (one line printed, never skipped silently); a yaml row that no bench
reported (MISSING); a malformed spec table (a limit or a load that is not the statement of
work's figure, a Specification row gone: coxpump.sizing.spec_table.validate). Rows of the other view already in the CSV are kept, so the report shows both.

It also fails on: a measured row without a figure at one of the corners its form requires
(COVERAGE: spec/coxpump.yaml corners.quick or the row's quick_corners, in both forms; and
the row's Monte Carlo seeds); and a figure whose decks do not run at what the table says
(AUDIT: bench file, corner sections, temperature, supply, clock, load; coxpump.spec.audit).

`--known FILE` (what `make test` passes: spec/known_shortfalls.yaml) lists the shortfalls
that are diagnosed and open: per row the view, each corner where it fails with the worst
value measured there, the run-to-run noise and the cause (coxpump.spec.shortfalls). A
failure of a listed row is printed as KNOWN and does not fail the run only at a listed
corner and no worse than the listed value by more than the noise; a failure anywhere else
still fails, and so does a listed corner that passes now (the list must be emptied as the
design is fixed). Coverage and audit problems are never excused. The report and the CSV
still say FAIL: the list changes the exit status only.
"""
from __future__ import annotations

import argparse
import importlib
import math
import pkgutil
import statistics
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from coxpump import env
from coxpump.sizing import spec_table
from coxpump.spec.results import Row, read_csv, write_csv

VIEWS = ("schematic", "pex")
TYPICAL = ("tt/typ/typ", 27.0, 1.2)
COVERAGE_TOL_V = 1e-3


@dataclass
class BenchRun:
    module: str
    block: str
    seconds: float
    rows: list = field(default_factory=list)
    error: str = ""


def discover(package: str = "coxpump.sim.benches") -> list[str]:
    pkg = importlib.import_module(package)
    return [f"{package}.{m.name}" for m in sorted(pkgutil.iter_modules(pkg.__path__), key=lambda m: m.name)
            if not m.name.startswith("_")]


def plan(modules: list[str], quick: bool, view: str) -> dict:
    """{module: number of jobs} of the modules that list their jobs (`jobs(quick, view)`); a
    module without the list counts as one job. Printed before the run, counted by
    coxpump.spec.progress as each job ends."""
    out = {}
    for name in modules:
        short = name.rsplit(".", 1)[-1]
        try:
            mod = importlib.import_module(name)
            out[short] = len(mod.jobs(quick, view)) if callable(getattr(mod, "jobs", None)) else 1
        except Exception:           # run_benches says what is wrong with the module
            out[short] = 1
    return out


def run_benches(modules: list[str], quick: bool, view: str) -> list[BenchRun]:
    from coxpump.spec import progress
    counts = plan(modules, quick, view)
    print(f"SPEC {'short' if quick else 'full'} form, {view} view: {sum(counts.values())} bench jobs ("
          + ", ".join(f"{m} {n}" for m, n in counts.items()) + f") on {env.cores()} cores", flush=True)
    progress.start(sum(counts.values()))
    out = []
    for name in modules:
        t0 = time.monotonic()
        short = name.rsplit(".", 1)[-1]
        try:
            mod = importlib.import_module(name)
            block = getattr(mod, "BLOCK", None)
            if not block or not callable(getattr(mod, "run", None)):
                raise TypeError("bench module needs BLOCK and run(quick, view)")
            rows = list(mod.run(quick, view))
            for r in rows:
                if not isinstance(r, Row):
                    raise TypeError(f"run() returned {type(r).__name__}, not coxpump.spec.results.Row")
            out.append(BenchRun(short, block, time.monotonic() - t0, rows))
            if not callable(getattr(mod, "jobs", None)):
                progress.done(short, "all", f"{len(rows)} rows", time.monotonic() - t0)
        except Exception as e:  # a bench that raises fails the run, in one line
            msg = " ".join(f"{type(e).__name__}: {e}".split())
            out.append(BenchRun(short, getattr(sys.modules.get(name), "BLOCK", "?"), time.monotonic() - t0,
                                [], msg[:300]))
    return out


def _fmt(v) -> str:
    return "" if v is None else f"{float(v):g}"


def judge(row: Row, spec_row: dict) -> bool:
    """Fill limits, sow and pass of `row` from its spec row; return pass."""
    lo, hi = spec_row.get("limit_min"), spec_row.get("limit_max")
    row.limit_min, row.limit_max = _fmt(lo), _fmt(hi)
    row.sow = " ".join(str(spec_row.get("sow", "")).split())
    m = row.measured
    ok = isinstance(m, (int, float)) and math.isfinite(m)
    if ok and lo is not None:
        ok = m >= float(lo)
    if ok and hi is not None:
        ok = m <= float(hi)
    row.passed = "yes" if ok else "no"
    return ok


def coverage_rows(rows: list[Row], spec_row: dict, view: str) -> list[Row]:
    """supply_range: the benches of this view must have run at both ends of the range."""
    vdds = [r.vdd_v for r in rows if r.view == view and isinstance(r.vdd_v, (int, float))]
    out = []
    for corner, target in (("coverage_min", spec_row.get("limit_min")), ("coverage_max", spec_row.get("limit_max"))):
        if target is None:
            continue
        if vdds:
            near = min(vdds, key=lambda v: abs(v - float(target)))
        else:
            near = float("nan")
        r = Row(block=spec_row["block"], parameter="supply_range", measured=near, unit=spec_row.get("unit", "V"),
                view=view, corner=corner, temp_c=27.0, vdd_v=near)
        judge(r, spec_row)
        if r.passed == "yes" and abs(near - float(target)) > COVERAGE_TOL_V:
            r.passed = "no"
        out.append(r)
    return out


def row_key(r: Row) -> str:
    """The corner of a figure as spec/coxpump.yaml and the shortfall list write it
    ("ss/bcs/bcs -40C 1.32V", "tt/typ/typ sel=0 27C 1.2V"; Monte Carlo adds " seed N")."""
    from coxpump.sim.corners import key
    return key(r.corner, r.temp_c, r.vdd_v) + (f" seed {r.seed}" if r.seed else "")


def required(spec: dict, rid: str, quick: bool) -> tuple[list[str], list[str]]:
    """(corner keys, Monte Carlo seeds) a measured row must have figures at in this form."""
    from coxpump.sim.corners import from_text, key
    sr = spec["rows"][rid]
    names = sr.get("quick_corners") or spec.get("corners", {}).get("quick") or []
    keys = []
    for n in names:
        c = from_text(n)
        for v in sr.get("variants") or [""]:
            keys.append(key(f"{c.name} {v}".strip(), c.temp_c, c.vdd_v))
    mc = sr.get("monte_carlo") or {}
    n = int(mc.get("seeds_quick" if quick else "seeds_full", 0) or 0)
    seeds = [str(int(mc["seed0"]) + i) for i in range(n)]
    return keys, seeds


def coverage_problems(rows: list[Row], spec: dict, view: str, quick: bool) -> list[str]:
    """Every measured row has a figure at each corner (and seed) its form requires."""
    out = []
    for rid, sr in spec["rows"].items():
        if sr.get("kind") != "measured":
            continue
        keys, seeds = required(spec, rid, quick)
        sel = [r for r in rows if r.parameter == rid and r.view == view]
        if not sel:
            continue                    # MISSING says it
        have = {row_key(r) for r in sel if not r.seed}
        for k in keys:
            if k not in have:
                out.append(f"COVERAGE {rid}: no figure at {k} (a corner of its {'short' if quick else 'full'} form)")
        got = {str(r.seed) for r in sel if r.seed}
        lost = [s for s in seeds if s not in got]
        if lost:
            out.append(f"COVERAGE {rid}: no Monte Carlo figure for seed(s) {', '.join(lost)} "
                       f"({len(seeds)} required in the {'short' if quick else 'full'} form)")
    return out


def requires_problems(rows: list[Row], spec: dict) -> list[str]:
    """A row whose spec names `requires` fails where a required row does not pass at the
    same corner, view and seed (or has no figure there); marks it failed and says why."""
    out = []
    for r in rows:
        sr = spec["rows"].get(r.parameter) or {}
        for need in sr.get("requires") or []:
            at = [q for q in rows if q.parameter == need and q.view == r.view and row_key(q) == row_key(r)]
            if at and all(q.passed == "yes" for q in at):
                continue
            what = (f"{need} {', '.join(f'{q.measured:g} {q.unit}' for q in at)} fails there" if at
                    else f"{need} has no figure there")
            if r.passed == "yes":
                r.passed = "no"
            out.append(f"{fail_text(r, sr)} -- its condition is not met: {what}")
    return out


def fail_text(r: Row, sr: dict) -> str:
    return (f"FAIL {r.block}/{r.parameter} {r.view} {r.corner} {r.temp_c:g}C {r.vdd_v:g}V"
            f"{' seed ' + str(r.seed) if r.seed else ''}: {r.measured:g} {r.unit} "
            f"(limit {spec_table.limit_text(sr)})")


def check(rows: list[Row], spec: dict, view: str, quick: bool = True) -> tuple[list[Row], list[str]]:
    """Judge every row; return the rows (with coverage rows added) and the failures."""
    from coxpump.spec.audit import audit_row
    failures = []
    spec_rows = spec["rows"]
    for r in rows:
        sr = spec_rows.get(r.parameter)
        if sr is None:
            r.passed = "no"
            failures.append(f"UNKNOWN row id '{r.parameter}' (block {r.block}): not in spec/coxpump.yaml")
            continue
        if r.block != sr.get("block"):
            failures.append(f"row {r.parameter}: block {r.block} but the spec says {sr.get('block')}")
        if not judge(r, sr):
            failures.append(fail_text(r, sr))
        failures += [f"AUDIT {p}" for p in audit_row(r, spec)]
    failures += requires_problems(rows, spec)
    for rid, sr in spec_rows.items():
        if sr.get("kind") == "coverage":
            cov = coverage_rows(rows, sr, view)
            rows = rows + cov
            for c in cov:
                if c.passed != "yes":
                    failures.append(f"FAIL {rid}: benches ran at {c.measured:g} V, not at the {c.corner[9:]} "
                                    f"{spec_table.limit_text(sr)}")
    reported = {r.parameter for r in rows if r.view == view}
    for rid in spec_rows:
        if rid not in reported:
            failures.append(f"MISSING {rid}: no bench reported it ({spec_rows[rid].get('bench', '')})")
    failures += coverage_problems(rows, spec, view, quick)
    return rows, failures


def _row_from_csv(d: dict) -> Row:
    def num(x, default=float("nan")):
        try:
            return float(x)
        except (TypeError, ValueError):
            return default
    return Row(block=d["block"], parameter=d["parameter"], measured=num(d["measured"]), unit=d["unit"],
               view=d["view"], corner=d["corner"], temp_c=num(d["temp_c"]), vdd_v=num(d["vdd_v"]),
               seed=d["seed"], limit_min=d["limit_min"], limit_max=d["limit_max"], sow=d["sow"],
               passed=d["pass"])


def tool_versions() -> dict:
    from coxpump.check_env import versions
    return versions()


def _margin(sr: dict, m: float) -> float:
    lo, hi = sr.get("limit_min"), sr.get("limit_max")
    cands = []
    if lo is not None:
        cands.append(m - float(lo))
    if hi is not None:
        cands.append(float(hi) - m)
    return min(cands) if cands else float("nan")


def report(rows: list[Row], spec: dict, benches: list[BenchRun], failures: list[str], quick: bool) -> str:
    lines = ["# coxpump spec report", "",
             "Generated by `make spec` (coxpump/spec/run.py) from build/spec_results.csv; limits from "
             "spec/coxpump.yaml (the statement of work's figures), its wording beside each. Do not edit by hand.", "",
             f"Form: {'short (QUICK)' if quick else 'full'}; run: `make spec{' QUICK=1' if quick else ''}` at "
             f"commit {source_commit()}. Result: "
             f"{'PASS' if not failures else f'FAIL ({len(failures)} problems)'}.", "",
             "| block | parameter | view | n | min | typ | max | unit | limit | statement of work | worst margin | pass |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    spec_rows = spec["rows"]
    for rid, sr in spec_rows.items():
        views = sorted({r.view for r in rows if r.parameter == rid})
        if not views:
            lines.append(f"| {sr['block']} | {rid} | - | 0 | | | | {sr.get('unit', '')} | "
                         f"{spec_table.limit_text(sr)} | {' '.join(str(sr['sow']).split())} | | MISSING |")
            continue
        for v in views:
            sel = [r for r in rows if r.parameter == rid and r.view == v]
            vals = [r.measured for r in sel if isinstance(r.measured, float) and math.isfinite(r.measured)]
            typ = [r.measured for r in sel if (r.corner, r.temp_c, r.vdd_v) == TYPICAL and not r.seed]
            t = typ[0] if typ else (statistics.median(vals) if vals else float("nan"))
            margins = [_margin(sr, m) for m in vals]
            worst = min(margins) if margins else float("nan")
            ok = all(r.passed == "yes" for r in sel) and len(vals) == len(sel)
            lines.append(f"| {sr['block']} | {rid} | {v} | {len(sel)} | {min(vals) if vals else float('nan'):.4g} | "
                         f"{t:.4g} | {max(vals) if vals else float('nan'):.4g} | {sr.get('unit', '')} | "
                         f"{spec_table.limit_text(sr)} | {' '.join(str(sr['sow']).split())} | {worst:.4g} | "
                         f"{'pass' if ok else 'FAIL'} |")
    extra = sorted({r.parameter for r in rows} - set(spec_rows))
    for rid in extra:
        lines.append(f"| ? | {rid} | | | | | | | not in spec | | | FAIL |")
    lines += ["", "## Worst corner of each row", "",
              "Per row and view, the smallest and the largest figure over the corners (Monte Carlo seeds "
              "apart) and where each was found; the short form must include the corner of each side that "
              "has a limit (tests/test_spec_vs_benches.py holds spec/coxpump.yaml against "
              "docs/spec_report_full.md).", "",
              "| parameter | view | side | figure | unit | corner |", "|---|---|---|---|---|---|"]
    for rid, side, v, val, unit, where in worst_corners(rows, spec):
        lines.append(f"| {rid} | {v} | {side} | {val:.6g} | {unit} | {where} |")
    lines += ["", "## Benches", "", "| module | block | rows | run time (s) | error |", "|---|---|---|---|---|"]
    for b in benches:
        lines.append(f"| {b.module} | {b.block} | {len(b.rows)} | {b.seconds:.1f} | {b.error} |")
    if not benches:
        lines.append("| (none found in coxpump/sim/benches) | | | | |")
    lines += ["", "## Problems", ""]
    lines += [f"- {f}" for f in failures] or ["- none"]
    lines += ["", "## Tools", ""]
    lines += [f"- {k}: {v}" for k, v in tool_versions().items()]
    return "\n".join(lines) + "\n"


def source_commit() -> str:
    """The commit the run was made from ("<hash>+changes" when the tree differs from it);
    "unknown" outside a git clone."""
    import subprocess
    try:
        h = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=env.REPO, capture_output=True,
                           text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=env.REPO,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    return (h + ("+changes" if dirty else "")) if h else "unknown"


def worst_corners(rows: list[Row], spec: dict) -> list[tuple]:
    """(row id, 'min'|'max', view, figure, unit, corner key) of the extremes of each row over
    its corners (seeds apart; a NaN figure is itself the worst: its corner is named)."""
    out = []
    for rid, sr in spec["rows"].items():
        if sr.get("kind") != "measured":
            continue
        for v in sorted({r.view for r in rows if r.parameter == rid}):
            sel = [r for r in rows if r.parameter == rid and r.view == v and not r.seed]
            if not sel:
                continue
            nan = [r for r in sel if not (isinstance(r.measured, float) and math.isfinite(r.measured))]
            fin = [r for r in sel if r not in nan]
            for side in ("min", "max"):
                if nan:
                    r = nan[0]
                elif fin:
                    r = (min if side == "min" else max)(fin, key=lambda x: x.measured)
                else:
                    continue
                out.append((rid, side, v, r.measured, r.unit, row_key(r)))
    return out


def read_worst_corners(path: Path) -> dict:
    """{(row id, side, view): corner key} from a report's 'Worst corner of each row' table."""
    out = {}
    text = Path(path).read_text()
    if "## Worst corner of each row" not in text:
        raise ValueError(f"{path}: no 'Worst corner of each row' table")
    sec = text.split("## Worst corner of each row", 1)[1].split("\n## ", 1)[0]
    for ln in sec.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[2] in ("min", "max"):
            out[(cells[0], cells[2], cells[1])] = cells[5]
    return out


def load_known(path: Path, spec: dict | None = None) -> dict:
    """The shortfall list (coxpump.spec.shortfalls.load): {entry id: entry}."""
    from coxpump.spec import shortfalls, sow_items
    return shortfalls.load(path, spec, sow_items.load())


def apply_known(failures: list[str], rows: list[Row], known: dict, view: str,
                spec: dict | None = None) -> tuple[list[str], list[str]]:
    """Split failures into (still failing, known). Only a row failure at a listed corner of
    the row's failing-figure entry (fails or out_of_reach) in this view, no worse than the
    listed value by more than the entry's noise, is known; a listed corner that ran and
    passes is stale (a failure)."""
    from coxpump.spec import shortfalls
    spec = spec or spec_table.load()
    figures = shortfalls.figure_entries(known, view)
    accepted_texts, left_notes = set(), {}
    for r in rows:
        if r.view != view or r.passed != "no" or r.parameter not in figures:
            continue
        sr = spec["rows"][r.parameter]
        text = fail_text(r, sr)
        # a row failed on its condition (requires) carries its own failure line
        cond = [f for f in failures if f.startswith(text + " -- its condition is not met")]
        why = shortfalls.excuses(figures[r.parameter], sr, row_key(r), r.measured, view, condition=bool(cond))
        for t in [text] + cond:
            if why is True:
                accepted_texts.add(t)
            else:
                left_notes[t] = why
    left, accepted = [], []
    for f in failures:
        if f in accepted_texts:
            accepted.append(f)
        elif f in left_notes:
            left.append(f"{f} -- listed shortfall, but {left_notes[f]}")
        else:
            left.append(f)
    for rid, entry in figures.items():
        for k in entry["corners"]:
            at = [r for r in rows if r.parameter == rid and r.view == view and row_key(r) == k]
            if at and all(r.passed == "yes" for r in at):
                left.append(f"STALE known shortfall '{rid}' at {k}: it passes there now "
                            f"({', '.join(f'{r.measured:g}' for r in at)} {at[0].unit}); remove it from the list")
    return left, accepted


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m coxpump.spec.run", description="run benches, check the spec")
    ap.add_argument("--quick", action="store_true", help="short form of every bench (CI)")
    ap.add_argument("--view", default="schematic", help="schematic or pex")
    ap.add_argument("--csv", default=str(env.BUILD / "spec_results.csv"))
    ap.add_argument("--report", default="", help="default docs/spec_report.md (short form), "
                    "docs/spec_report_full.md (full form)")
    ap.add_argument("--known", default="", help="YAML of open, diagnosed shortfalls (see docstring)")
    ap.add_argument("--benches", default="coxpump.sim.benches", help=argparse.SUPPRESS)
    ap.add_argument("--spec", default=str(env.SPEC_YAML), help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    if not args.report:
        args.report = str(env.REPO / "docs" / ("spec_report.md" if args.quick else "spec_report_full.md"))
    if args.view not in VIEWS:
        print(f"error: --view must be one of {', '.join(VIEWS)} (got '{args.view}')", file=sys.stderr)
        return 2
    try:
        spec = spec_table.load(Path(args.spec))
    except spec_table.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    failures = [f"SPEC TABLE {p}" for p in spec_table.validate(spec)]
    benches = run_benches(discover(args.benches), args.quick, args.view)
    rows = []
    for b in benches:
        if b.error:
            print(f"BENCH {b.module}: ERROR {b.error}")
            failures.append(f"BENCH {b.module} raised: {b.error}")
        else:
            print(f"BENCH {b.module}: {len(b.rows)} rows in {b.seconds:.1f} s")
        for r in b.rows:
            r.view = args.view
        rows.extend(b.rows)
    from coxpump.sim import ngspice
    if ngspice.TIMES:          # where the simulation time went (CI budget, issue 13)
        total = sum(s for _, s in ngspice.TIMES)
        print(f"SIM {len(ngspice.TIMES)} ngspice runs, {total:.0f} s of simulation on {env.cores()} cores; "
              "the longest:")
        for name, s in sorted(ngspice.TIMES, key=lambda x: -x[1])[:12]:
            print(f"  {s:7.1f} s  {name}")
    rows, more = check(rows, spec, args.view, args.quick)
    failures += more
    csv_path = Path(args.csv)
    kept = []
    if csv_path.exists():
        try:
            kept = [_row_from_csv(d) for d in read_csv(csv_path) if d.get("view") != args.view]
        except (KeyError, ValueError):
            kept = []
    write_csv(kept + rows, csv_path)
    rep = Path(args.report)
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(report(kept + rows, spec, benches, failures, args.quick))
    accepted = []
    if args.known:
        try:
            known = load_known(Path(args.known), spec)
        except (OSError, spec_table.SpecError) as e:
            print(f"error: --known: {e}", file=sys.stderr)
            return 2
        failures, accepted = apply_known(failures, rows, known, args.view, spec)
        for f in accepted:
            print(f"KNOWN {f}")
    for f in failures:
        print(f)
    n_pass = sum(r.passed == "yes" for r in rows)
    print(f"SPEC {args.view}: {n_pass}/{len(rows)} rows pass, {len(failures)} problems, {len(accepted)} known shortfalls "
          f"-> {'PASS' if not failures else 'FAIL'} ({csv_path.relative_to(env.REPO) if csv_path.is_relative_to(env.REPO) else csv_path})")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
