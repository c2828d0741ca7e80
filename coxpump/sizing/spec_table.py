"""The specification table: spec/coxpump.yaml read, validated and printed beside the
hand figures.

Validation (used by `make sizing`, `make spec` and the tests): every row of the statement
of work's Specification is present under its fixed id, with the statement of work's own
wording, its own figure as the limit and, for the pump's rows, its own load as the
measuring condition (SOW_FIGURES); a designer's row is marked added, says why, and names
the Specification row it sits beside, if any. A limit is never eased: there is no field
that could carry a reason for one.
"""
from __future__ import annotations

import math
import textwrap
from pathlib import Path

import yaml

from coxpump import env

# The statement of work's Specification (statement of work, Specification), row by row under
# the project's fixed ids: its wording, its figure as (min, max) and, for the pump's
# measured rows, its load (20 pF, 1 uA) and the state the row is measured in. Others
# depend on these ids: do not rename. tests/test_spec_table.py holds every entry against the
# statement of work's text.
SOW_LOAD_F = 20e-12
SOW_LOAD_A = 1e-6
SOW_FIGURES = {
    "supply_range": {"text": "Supply: 1.08 to 1.32 V.", "min": 1.08, "max": 1.32},
    "load": {"text": "Load: 20 pF, 1 µA.", "min": 1.0, "max": None, "load": True, "state": "00"},
    "load_capacitance": {"text": "Load: 20 pF, 1 µA.", "min": 20.0, "max": None, "load": True},
    "pump_capacitance": {"text": "Total pumping capacitance: 10 pF.", "min": 10.0, "max": 10.0},
    "vce_state00": {"text": "Voltage conversion efficiency: at least 80% of 3·VDD in both states.",
                    "min": 80.0, "max": None, "load": True, "state": "00"},
    "vce_state11": {"text": "Voltage conversion efficiency: at least 80% of 3·VDD in both states.",
                    "min": 80.0, "max": None, "load": True, "state": "11"},
    "rise_time_90": {"text": "Rise to 90%: at most 30 µs in the start-up state (hand τ ≈ 9.3 µs).",
                     "min": None, "max": 30.0, "load": True, "state": "00"},
    "ripple": {"text": "Ripple: at most 50 mV.", "min": None, "max": 50.0, "load": True,
               "variants": ["state=00", "state=11"]},
    "input_power_ratio": {"text": "Steady input power: the 4-stage half-clock state draws at most 0.7× the "
                          "2-stage full-clock state at equal output.", "min": None, "max": 0.7, "load": True,
                          "requires": ["power_equal_output"]},
    "osc_current_ring": {"text": "Oscillator current: at most 300 nA.", "min": None, "max": 300.0},
    "osc_current_relax": {"text": "Oscillator current: at most 300 nA.", "min": None, "max": 300.0},
    "osc_frequency_ring": {"text": "Frequency: 1 MHz ±35% over corners and supply.", "min": 0.65, "max": 1.35},
    "osc_frequency_relax": {"text": "Frequency: 1 MHz ±35% over corners and supply.", "min": 0.65, "max": 1.35},
    "osc_duty": {"text": "Duty cycle: 45 to 55%.", "min": 45.0, "max": 55.0},
    "core_area": {"text": "Pump core area: at most 0.06 mm².", "min": None, "max": 0.06},
}
SOW_ROWS = tuple(SOW_FIGURES)
# Rows the design adds (marked `added: true` in the table); beside a Specification row where
# they measure it at another condition.
DESIGNER_ROWS = ("vce_state11_hold", "power_equal_output", "input_power_ratio_noload", "reducer_half_level",
                 "device_voltage_margin", "clock_select")
REQUIRED_ROWS = SOW_ROWS + DESIGNER_ROWS
BLOCKS = ("charge_pump", "clock_reducer", "ring_oscillator", "relaxation_oscillator", "clock_source",
          "coxpump_top")
FIELDS = ("block", "title", "sow", "limit_min", "limit_max", "unit", "conditions", "bench")
# fields of the milestone-1 table that carried an eased limit and its argument: gone
RETIRED_FIELDS = ("brief", "brief_min", "brief_max", "reason")
CONDITION_KEYS = ("state", "load", "supply", "corners")
KINDS = ("measured", "design", "coverage")


class SpecError(ValueError):
    """The spec table is malformed; the message is one line naming the row and field."""


def read_yaml(path: Path, what: str):
    """A YAML file of the spec folder; missing or unparsable is a one-line SpecError naming it."""
    if not path.exists():
        raise SpecError(f"{path.name}: {what} is missing ({path})")
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"{path.name}: not valid YAML ({str(e).splitlines()[0]})")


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


def _same(a, b) -> bool:
    if a is None or b is None:
        return a is None and b is None
    return math.isclose(float(a), float(b), rel_tol=1e-12, abs_tol=0.0)


def _loads(v) -> list:
    return [v] if not isinstance(v, list) else list(v)


def sow_problems(rid: str, row: dict) -> list[str]:
    """A Specification row against the statement of work's figure, load and state."""
    sow = SOW_FIGURES[rid]
    out = []
    if row.get("added"):
        out.append(f"spec row {rid}: a Specification row cannot be marked added")
    if " ".join(str(row.get("sow") or "").split()) != sow["text"]:
        out.append(f"spec row {rid}: sow must be the statement of work's wording '{sow['text']}'")
    for side in ("min", "max"):
        got = row.get(f"limit_{side}")
        if isinstance(got, bool) or (got is not None and not isinstance(got, (int, float))) \
                or not _same(got, sow[side]):
            out.append(f"spec row {rid}: limit_{side} {got!r} is not the statement of work's "
                       f"{sow[side]!r} ({sow['text']})")
    cond = row.get("conditions") if isinstance(row.get("conditions"), dict) else {}
    if sow.get("load"):
        for key, want in (("load_f", SOW_LOAD_F), ("load_a", SOW_LOAD_A)):
            got = cond.get(key)
            if isinstance(got, bool) or not isinstance(got, (int, float)) or not _same(got, want):
                out.append(f"spec row {rid}: conditions.{key} {got!r} is not the statement of work's "
                           f"load {want:g} (Load: 20 pF, 1 µA)")
    if sow.get("state") and str(cond.get("state", "")).split(",")[0].split()[0:1] != [sow["state"]]:
        out.append(f"spec row {rid}: conditions.state {cond.get('state')!r} is not state {sow['state']}")
    if sow.get("variants") and list(row.get("variants") or []) != sow["variants"]:
        out.append(f"spec row {rid}: variants {row.get('variants')!r} must be {sow['variants']} (both states)")
    for need in sow.get("requires", []):
        if need not in (row.get("requires") or []):
            out.append(f"spec row {rid}: requires must name {need} (the row's condition, measured)")
    return out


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
        for f in RETIRED_FIELDS:
            if f in row:
                problems.append(f"spec row {rid}: field '{f}' is retired (the limit is the statement of "
                                "work's; a designer's figure goes in an added row)")
        if row.get("block") not in BLOCKS:
            problems.append(f"spec row {rid}: unknown block {row.get('block')!r}")
        if not str(row.get("sow") or "").strip():
            problems.append(f"spec row {rid}: sow text is empty")
        if rid in SOW_FIGURES:
            problems += sow_problems(rid, row)
        else:
            if row.get("added") is not True:
                problems.append(f"spec row {rid}: not a row of the statement of work's Specification: "
                                "it must be marked added: true")
            if not str(row.get("why") or "").strip():
                problems.append(f"spec row {rid}: a designer's row needs 'why'")
            if not str(row.get("sow") or "").startswith("(designer's row"):
                problems.append(f"spec row {rid}: the sow text of a designer's row starts \"(designer's row\"")
            beside = row.get("beside")
            if beside is not None and beside not in SOW_FIGURES:
                problems.append(f"spec row {rid}: beside {beside!r} is not a Specification row")
        for need in row.get("requires") or []:
            if need not in rows:
                problems.append(f"spec row {rid}: requires {need!r}, not a row of the table")
        cond = row.get("conditions")
        if not isinstance(cond, dict) or any(k not in cond for k in CONDITION_KEYS):
            problems.append(f"spec row {rid}: conditions need {', '.join(CONDITION_KEYS)}")
        elif any(k in cond and any(isinstance(v, bool) or not isinstance(v, (int, float)) or not v >= 0
                                   for v in _loads(cond[k])) for k in ("load_f", "load_a")):
            problems.append(f"spec row {rid}: conditions load_f / load_a must be numbers >= 0 (a list for load_a)")
        try:
            lmin, lmax = _num(rid, "limit_min", row.get("limit_min")), _num(rid, "limit_max", row.get("limit_max"))
        except SpecError as e:
            problems.append(str(e))
            continue
        if lmin is None and lmax is None:
            problems.append(f"spec row {rid}: no limit (limit_min and limit_max both null)")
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
    """The table `make sizing` prints: row, limit (the statement of work's), hand figure, the
    statement of work's wording; a designer's row says so and why."""
    out = []
    head = f"{'row':<24} {'limit':<20} {'hand figure':<34} statement of work"
    out.append(head)
    out.append("-" * min(width, 130))
    for rid, row in data["rows"].items():
        out.append(f"{rid:<24} {limit_text(row):<20} {hand.get(rid, '-'):<34} {row['sow']}")
        cond = row.get("conditions", {})
        out.append(f"{'':<24} conditions: state {cond.get('state')}; load {cond.get('load')}; "
                   f"supply {cond.get('supply')}; corners {cond.get('corners')}")
        if row.get("added"):
            why = " ".join(str(row.get("why") or "").split())
            lead = f"designer's row{', beside ' + row['beside'] if row.get('beside') else ''}: "
            for line in textwrap.wrap(lead + why, width=width - 25):
                out.append(f"{'':<24} {line}")
    return "\n".join(out)
