"""The specification table: spec/coxpump.yaml read, validated and printed beside the
hand figures.

Validation (used by `make sizing`, `make spec` and the tests): every brief row id is
present, every row has the mandatory fields, and a limit that differs from the brief's
figure carries a reason.
"""
from __future__ import annotations

import math
import textwrap
from pathlib import Path

import yaml

from coxpump import env

# The brief's rows (statement of work, Specification) under their fixed ids, plus the
# rows a designer adds. Others depend on these ids: do not rename.
BRIEF_ROWS = ("supply_range", "load", "pump_capacitance", "vce_state00", "vce_state11", "rise_time_90",
              "ripple", "input_power_ratio", "osc_current_ring", "osc_current_relax", "osc_frequency_ring",
              "osc_frequency_relax", "osc_duty", "core_area")
DESIGNER_ROWS = ("reducer_half_level", "device_voltage_margin", "clock_select", "load_capacitance")
REQUIRED_ROWS = BRIEF_ROWS + DESIGNER_ROWS
BLOCKS = ("charge_pump", "clock_reducer", "ring_oscillator", "relaxation_oscillator", "clock_source",
          "coxpump_top")
FIELDS = ("block", "title", "brief", "brief_min", "brief_max", "limit_min", "limit_max", "unit",
          "conditions", "bench", "reason")
CONDITION_KEYS = ("state", "load", "supply", "corners")
KINDS = ("measured", "design", "coverage")


class SpecError(ValueError):
    """The spec table is malformed; the message is one line naming the row and field."""


def load(path: Path | None = None) -> dict:
    path = Path(path) if path else env.SPEC_YAML
    if not path.exists():
        raise SpecError(f"spec table missing: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"spec table {path.name}: not valid YAML ({str(e).splitlines()[0]})")
    if not isinstance(data, dict) or not isinstance(data.get("rows"), dict):
        raise SpecError(f"spec table {path.name}: no 'rows' mapping")
    return data


def _num(row_id: str, key: str, v):
    if v is None:
        return None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SpecError(f"spec row {row_id}: {key} must be a number or null (got {v!r})")
    return float(v)


def validate(data: dict) -> list[str]:
    """Return the problems found (empty list = valid). Never raises on content."""
    problems = []
    rows = data["rows"]
    for rid in REQUIRED_ROWS:
        if rid not in rows:
            problems.append(f"spec row {rid}: missing")
    for rid, row in rows.items():
        if not isinstance(row, dict):
            problems.append(f"spec row {rid}: not a mapping")
            continue
        for f in FIELDS:
            if f not in row:
                problems.append(f"spec row {rid}: field '{f}' missing")
        if row.get("block") not in BLOCKS:
            problems.append(f"spec row {rid}: unknown block {row.get('block')!r}")
        if not str(row.get("brief") or "").strip():
            problems.append(f"spec row {rid}: brief figure text is empty")
        cond = row.get("conditions")
        if not isinstance(cond, dict) or any(k not in cond for k in CONDITION_KEYS):
            problems.append(f"spec row {rid}: conditions need {', '.join(CONDITION_KEYS)}")
        try:
            bmin, bmax = _num(rid, "brief_min", row.get("brief_min")), _num(rid, "brief_max", row.get("brief_max"))
            lmin, lmax = _num(rid, "limit_min", row.get("limit_min")), _num(rid, "limit_max", row.get("limit_max"))
        except SpecError as e:
            problems.append(str(e))
            continue
        if lmin is None and lmax is None:
            problems.append(f"spec row {rid}: no limit in force (limit_min and limit_max both null)")
        if lmin is not None and lmax is not None and lmin > lmax:
            problems.append(f"spec row {rid}: limit_min {lmin} > limit_max {lmax}")
        if row.get("kind") not in KINDS:
            problems.append(f"spec row {rid}: kind {row.get('kind')!r} unknown ({', '.join(KINDS)})")
        bench = str(row.get("bench") or "").strip()
        if not bench or " " in bench or not (env.REPO / bench).is_file():
            problems.append(f"spec row {rid}: bench {bench!r} is not a file of the repo (one path, repo-relative)")
        for b in row.get("also_benches") or []:
            if not (env.REPO / str(b)).is_file():
                problems.append(f"spec row {rid}: also_benches {b!r} is not a file of the repo")
        for n in row.get("quick_corners") or []:
            try:
                from coxpump.sim.corners import from_text
                from_text(n)
            except ValueError as e:
                problems.append(f"spec row {rid}: quick_corners: {e}")
        mc = row.get("monte_carlo")
        if mc is not None and (not isinstance(mc, dict) or any(
                not isinstance(mc.get(k), int) or isinstance(mc.get(k), bool) or mc.get(k) < 0
                for k in ("seeds_quick", "seeds_full", "seed0"))):
            problems.append(f"spec row {rid}: monte_carlo needs integer seeds_quick, seeds_full, seed0")
        if (bmin, bmax) != (lmin, lmax) and (bmin is not None or bmax is not None):
            if not str(row.get("reason") or "").strip():
                problems.append(f"spec row {rid}: limit differs from the brief ({bmin}, {bmax}) -> "
                                f"({lmin}, {lmax}) without a reason")
    return problems


def check(data: dict) -> None:
    problems = validate(data)
    if problems:
        raise SpecError(problems[0] + (f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""))


def limit_text(row: dict) -> str:
    lo, hi, u = row.get("limit_min"), row.get("limit_max"), row.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo:g} {u}" if lo == hi else f"{lo:g} .. {hi:g} {u}"
    if lo is not None:
        return f">= {lo:g} {u}"
    return f"<= {hi:g} {u}"


def render(data: dict, hand: dict[str, str], width: int = 110) -> str:
    """The table `make sizing` prints: row, brief figure, limit in force, hand figure, reason."""
    out = []
    head = f"{'row':<22} {'limit in force':<20} {'hand figure':<34} brief figure"
    out.append(head)
    out.append("-" * min(width, 130))
    for rid, row in data["rows"].items():
        out.append(f"{rid:<22} {limit_text(row):<20} {hand.get(rid, '-'):<34} {row['brief']}")
        cond = row.get("conditions", {})
        out.append(f"{'':<22} conditions: state {cond.get('state')}; load {cond.get('load')}; "
                   f"supply {cond.get('supply')}; corners {cond.get('corners')}")
        reason = str(row.get("reason") or "").strip()
        if reason:
            for line in textwrap.wrap("reason: " + reason, width=width - 23):
                out.append(f"{'':<22} {line}")
    return "\n".join(out)
