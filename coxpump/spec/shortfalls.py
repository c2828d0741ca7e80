"""spec/known_shortfalls.yaml: the one list of what is not met or not built.

Every entry has a `kind`:

    fails          a figure that fails its limit (a Specification row or a designer's row):
      row: ripple                        # the spec row (default: the entry's own id)
      view: schematic                    # the view the figures were measured in
      corners:                           # every corner where the row fails: worst value there
        "ss/bcs/bcs -40C 1.32V": -0.0927 # (.nan: no figure there, a run ngspice cannot complete)
      noise: 0.005                       # run-to-run spread of the figure (its unit), measured
      noise_source: "..."                # how the noise was measured
      cause: >- ...                      # the diagnosis and the fix in view

    not_built      an item of the statement of work not yet built (a row, cell, fault, bench
                   or view; spec/sow_items.yaml maps each item to what shows it or to here):
      item: post_extraction              # the item's id in spec/sow_items.yaml
      missing: >- ...                    # what is missing, said plainly
      cause: >- ...                      # why, and what would build it
      rows: [vce_state11]                # (optional) the spec rows the missing item concerns

    out_of_reach   a failing figure (every field of `fails`) that analysis and three recorded
                   attempts show cannot be met:
      best: 0.71                         # the best figure reached (the row's unit)
      analysis: {document: "...", section: "...", numbers: "..."}   # title and section, with numbers
      attempts:                          # at least three: what was changed, the run, the figure
        - {change: "...", run: "...", figure: "..."}

`make spec --known` (coxpump.spec.run) lets a row fail only at a corner of its `fails` or
`out_of_reach` entry, in that entry's view, no worse than the listed value by more than the
noise. `python -m coxpump.spec.shortfalls` prints the whole list (what `make test` prints at
its end on every run); `--release-check` (`make release-check`) fails while the list holds
any entry that is not out of reach.
"""
from __future__ import annotations

import argparse
import math
import sys
import textwrap
from pathlib import Path

from coxpump import env
from coxpump.sizing import spec_table

KNOWN_YAML = env.REPO / "spec" / "known_shortfalls.yaml"
VIEWS = ("schematic", "pex")
KINDS = ("fails", "not_built", "out_of_reach")
FIGURE_KINDS = ("fails", "out_of_reach")
ATTEMPTS_NEEDED = 3
ANALYSIS_KEYS = ("document", "section", "numbers")
ATTEMPT_KEYS = ("change", "run", "figure")


def _text(v) -> str:
    return " ".join(str(v or "").split())


def _figure_entry(where: str, e: dict, spec: dict) -> dict:
    rid = e["row"]
    if rid not in spec["rows"]:
        raise spec_table.SpecError(f"{where}: row '{rid}' is not in spec/coxpump.yaml")
    view = e.get("view", "schematic")
    if view not in VIEWS:
        raise spec_table.SpecError(f"{where}: view '{view}' unknown ({', '.join(VIEWS)})")
    corners = e.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise spec_table.SpecError(f"{where}: 'corners' must map each failing corner to its worst value")
    for k, v in corners.items():
        # .nan: the corner gives no figure (a run that ngspice cannot complete), diagnosed
        if isinstance(v, bool) or not isinstance(v, (int, float)) or math.isinf(v):
            raise spec_table.SpecError(f"{where}: worst value at '{k}' must be a number or .nan (got {v!r})")
    noise = e.get("noise")
    if isinstance(noise, bool) or not isinstance(noise, (int, float)) or not noise >= 0:
        raise spec_table.SpecError(f"{where}: 'noise' must be a number >= 0 (got {noise!r})")
    if not _text(e.get("noise_source")):
        raise spec_table.SpecError(f"{where}: 'noise_source' must say how the noise was measured")
    return dict(view=view, corners={str(k): float(v) for k, v in corners.items()}, noise=float(noise),
                noise_source=_text(e["noise_source"]))


def _out_of_reach(where: str, e: dict) -> dict:
    best = e.get("best")
    if isinstance(best, bool) or not isinstance(best, (int, float)) or not math.isfinite(best):
        raise spec_table.SpecError(f"{where}: out of reach needs 'best', the best figure reached (a number)")
    an = e.get("analysis")
    if not isinstance(an, dict) or any(not _text(an.get(k)) for k in ANALYSIS_KEYS):
        raise spec_table.SpecError(f"{where}: out of reach needs 'analysis' with {', '.join(ANALYSIS_KEYS)} "
                                   "(the document's title and section, and the numbers)")
    if not any(ch.isdigit() for ch in str(an["numbers"])):
        raise spec_table.SpecError(f"{where}: the analysis' 'numbers' holds no number")
    att = e.get("attempts")
    if not isinstance(att, list) or len(att) < ATTEMPTS_NEEDED:
        raise spec_table.SpecError(f"{where}: out of reach needs {ATTEMPTS_NEEDED} recorded attempts "
                                   f"(got {len(att) if isinstance(att, list) else 0})")
    for i, a in enumerate(att, 1):
        if not isinstance(a, dict) or any(not _text(a.get(k)) for k in ATTEMPT_KEYS):
            raise spec_table.SpecError(f"{where}: attempt {i} needs {', '.join(ATTEMPT_KEYS)} "
                                       "(what was changed, the run that measured it, the figure it gave)")
    return dict(best=float(best), analysis={k: _text(an[k]) for k in ANALYSIS_KEYS},
                attempts=[{k: _text(a[k]) for k in ATTEMPT_KEYS} for a in att])


def load(path: Path | None = None, spec: dict | None = None, items: dict | None = None) -> dict:
    """{entry id: entry}; every entry has kind, cause and, by kind, the fields above. A
    malformed entry is a one-line SpecError naming the entry and the field. `items`: the
    statement of work's items (coxpump.spec.sow_items.load) a not_built entry must name."""
    path = Path(path) if path else KNOWN_YAML
    spec = spec or spec_table.load()
    data = spec_table.read_yaml(path, "the shortfall list")
    if not isinstance(data, dict) or "shortfalls" not in data:
        raise spec_table.SpecError(f"{path.name}: no 'shortfalls' mapping")
    entries = data.get("shortfalls") or {}
    if not isinstance(entries, dict):
        raise spec_table.SpecError(f"{path.name}: 'shortfalls' must be a mapping of entry ids")
    out, seen = {}, {}
    for eid, e in entries.items():
        where = f"{path.name}: shortfall '{eid}'"
        if not isinstance(e, dict):
            raise spec_table.SpecError(f"{where}: not a mapping")
        kind = e.get("kind")
        if kind not in KINDS:
            raise spec_table.SpecError(f"{where}: kind {kind!r} unknown ({', '.join(KINDS)})")
        cause = _text(e.get("cause"))
        if not cause:
            raise spec_table.SpecError(f"{where} has no cause")
        entry = dict(kind=kind, cause=cause)
        if kind in FIGURE_KINDS:
            entry["row"] = str(e.get("row") or eid)
            entry.update(_figure_entry(where, dict(e, row=entry["row"]), spec))
            key = (entry["row"], entry["view"])
            if key in seen:
                raise spec_table.SpecError(f"{where}: row {key[0]} ({key[1]} view) is already listed "
                                           f"as '{seen[key]}': one entry per row and view")
            seen[key] = eid
            if kind == "out_of_reach":
                entry.update(_out_of_reach(where, e))
        else:
            item = str(e.get("item") or "")
            if not item:
                raise spec_table.SpecError(f"{where}: not_built needs 'item' (an id of spec/sow_items.yaml)")
            if items is not None and item not in items:
                raise spec_table.SpecError(f"{where}: item '{item}' is not in spec/sow_items.yaml")
            if not _text(e.get("missing")):
                raise spec_table.SpecError(f"{where}: not_built needs 'missing' (what is not built)")
            rows = e.get("rows") or []
            if not isinstance(rows, list) or any(r not in spec["rows"] for r in rows):
                raise spec_table.SpecError(f"{where}: 'rows' must list rows of spec/coxpump.yaml")
            entry.update(item=item, missing=_text(e["missing"]), rows=[str(r) for r in rows])
        out[str(eid)] = entry
    return out


def figure_entries(known: dict, view: str) -> dict:
    """{row id: entry} of the failing-figure entries (fails, out_of_reach) of one view."""
    return {e["row"]: e for e in known.values() if e["kind"] in FIGURE_KINDS and e["view"] == view}


def excuses(entry: dict, spec_row: dict, key: str, measured: float, view: str, condition: bool = False):
    """True when the entry covers a failure of its row at `key` with value `measured`;
    else the reason it does not (a string). `condition`: the row failed on a required row
    (its figure may be inside the limit)."""
    if entry["view"] != view:
        return f"it is listed for the {entry['view']} view, not {view}"
    if key not in entry["corners"]:
        return f"not at {key}: the list names {', '.join(entry['corners'])}"
    worst, noise = entry["corners"][key], entry["noise"]
    if not isinstance(measured, (int, float)) or not math.isfinite(measured):
        if math.isnan(worst):
            return True
        return "the figure is not a number (a run without a figure is known only where the list says .nan)"
    if math.isnan(worst):
        return f"the list says no figure (.nan) at {key}, the run now reads {measured:g}: update the list"
    lo, hi = spec_row.get("limit_min"), spec_row.get("limit_max")
    if lo is not None and measured < float(lo):
        if measured < worst - noise:
            return f"{measured:g} is below the listed {worst:g} by more than the noise {noise:g}"
        return True
    if hi is not None and measured > float(hi):
        if measured > worst + noise:
            return f"{measured:g} is above the listed {worst:g} by more than the noise {noise:g}"
        return True
    if condition:
        if abs(measured - worst) > noise:
            return f"{measured:g} is not the listed {worst:g} within the noise {noise:g}"
        return True
    return "it passes"


def _limit(sr: dict) -> str:
    return spec_table.limit_text(sr)


def render(known: dict, spec: dict, items: dict | None = None, width: int = 100) -> str:
    """The list as `make test` prints it: entry, kind, corners and worst (or best) value,
    limit, the statement of work's figure, cause."""
    if not known:
        return "Shortfall list (spec/known_shortfalls.yaml): empty: everything of the statement of work is built and met"
    n = {k: sum(e["kind"] == k for e in known.values()) for k in KINDS}
    out = [f"Shortfall list (spec/known_shortfalls.yaml): {len(known)} entries ({n['fails']} fail, "
           f"{n['not_built']} not built, {n['out_of_reach']} out of reach); no release while any entry "
           "is not out of reach"]
    wrap = dict(width=width, initial_indent="    ", subsequent_indent="      ")
    for eid, e in known.items():
        if e["kind"] in FIGURE_KINDS:
            sr = spec["rows"][e["row"]]
            unit = sr.get("unit", "")
            kind = "FAILS" if e["kind"] == "fails" else "OUT OF REACH (unmet)"
            added = " (designer's row)" if sr.get("added") else ""
            out.append(f"- {e['row']}{added} [{kind}] {sr['block']}, {e['view']} view: limit {_limit(sr)}")
            beside = spec["rows"].get(sr.get("beside") or "", {})
            if beside:
                out += textwrap.wrap(f"beside {sr['beside']}, whose statement of work is: " + _text(beside["sow"])
                                     + f" (limit {_limit(beside)}, {_text(beside['conditions'].get('load'))})", **wrap)
                out += textwrap.wrap("this row: " + _text(sr["conditions"].get("load")) + "; " + _text(sr.get("why")),
                                     **wrap)
            else:
                out += textwrap.wrap("statement of work: " + _text(sr["sow"]), **wrap)
            for k, v in e["corners"].items():
                out.append(f"    at {k}: worst {v:g} {unit}" if math.isfinite(v) else f"    at {k}: no figure")
            if e["kind"] == "out_of_reach":
                out.append(f"    best figure reached: {e['best']:g} {unit}")
                a = e["analysis"]
                out += textwrap.wrap(f"analysis: {a['document']}, {a['section']}: {a['numbers']}", **wrap)
                for i, t in enumerate(e["attempts"], 1):
                    out += textwrap.wrap(f"attempt {i}: {t['change']} ({t['run']}): {t['figure']}", **wrap)
            out.append(f"    noise {e['noise']:g} {unit} ({e['noise_source']})")
        else:
            it = (items or {}).get(e["item"], {})
            out.append(f"- {eid} [NOT BUILT] item {e['item']}")
            if it.get("sow"):
                out += textwrap.wrap("statement of work: " + _text(it["sow"]), **wrap)
            out += textwrap.wrap("missing: " + e["missing"], **wrap)
        out += textwrap.wrap("cause: " + e["cause"], **wrap)
    return "\n".join(out)


def release_blockers(known: dict) -> list[str]:
    """The entries that stop a release: every one that is not out of reach."""
    return [f"{eid} ({e['kind']}{': ' + e['row'] if 'row' in e else ': ' + e.get('item', '')})"
            for eid, e in known.items() if e["kind"] != "out_of_reach"]


def propose(csv_path: Path, spec: dict, view: str = "schematic") -> str:
    """The failing figures of a results CSV, per row and corner (the worst where a corner
    has several), as the `corners:` of shortfall entries: a starting point the designer
    completes with the noise and the cause (nothing is written)."""
    from coxpump.spec.results import read_csv
    from coxpump.sim.corners import key
    worst: dict = {}
    for d in read_csv(csv_path):
        if d["view"] != view or d["pass"] != "no" or d["parameter"] not in spec["rows"]:
            continue
        sr = spec["rows"][d["parameter"]]
        k = key(d["corner"], float(d["temp_c"]), float(d["vdd_v"])) + (f" seed {d['seed']}" if d["seed"] else "")
        v = float(d["measured"])
        lo = sr.get("limit_min")
        low = lo is not None and (not math.isfinite(v) or v < float(lo))
        old = worst.setdefault(d["parameter"], {}).get(k)
        if old is None or (math.isfinite(v) and (v < old if low else v > old)):
            worst[d["parameter"]][k] = v
    out = []
    for rid, corners in worst.items():
        out.append(f"  {rid}:\n    kind: fails\n    view: {view}\n    corners:")
        out += [f'      "{k}": {v:.6g}' if math.isfinite(v) else f'      "{k}": .nan' for k, v in sorted(corners.items())]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m coxpump.spec.shortfalls", description="print the shortfall list")
    ap.add_argument("--known", default=str(KNOWN_YAML))
    ap.add_argument("--items", default="", help=argparse.SUPPRESS)
    ap.add_argument("--propose", default="", help="a results CSV: print its failing figures per row and corner")
    ap.add_argument("--release-check", action="store_true",
                    help="fail (exit 1) while the list holds an entry that is not out of reach")
    args = ap.parse_args(argv)
    from coxpump.spec import sow_items
    try:
        spec = spec_table.load()
        if args.propose:
            print(propose(Path(args.propose), spec))
            return 0
        items = sow_items.load(Path(args.items) if args.items else None)
        known = load(Path(args.known), spec, items)
        print(render(known, spec, items))
    except (OSError, spec_table.SpecError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if args.release_check:
        blockers = release_blockers(known)
        if blockers:
            print(f"RELEASE CHECK: FAIL: {len(blockers)} entries are not out of reach: " + "; ".join(blockers))
            return 1
        print("RELEASE CHECK: PASS" + (f" ({len(known)} entries out of reach, printed above as unmet)"
                                       if known else " (the list is empty)"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
