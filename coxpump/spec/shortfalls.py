"""spec/known_shortfalls.yaml: the one list of figures not yet met.

Each entry, keyed by its spec row id:

    device_voltage_margin:
      view: schematic                      # the view the figures were measured in
      corners:                             # every corner where the row fails: worst value there
        "ss/bcs/bcs -40C 1.32V": -0.0927   # (.nan: no figure there, a run ngspice cannot complete)
      noise: 0.005                         # run-to-run spread of the figure (its unit), measured
      noise_source: "..."                  # how the noise was measured
      cause: >- ...                        # the diagnosis and the fix in view

`make spec --known` (coxpump.spec.run) lets a row fail only at a listed corner of the listed
view and no worse than the listed value by more than `noise`; `python -m
coxpump.spec.shortfalls` prints the whole list with each row's limit and brief figure (what
`make test` prints at its end on every run).
"""
from __future__ import annotations

import argparse
import math
import sys
import textwrap
from pathlib import Path

import yaml

from coxpump import env
from coxpump.sizing import spec_table

KNOWN_YAML = env.REPO / "spec" / "known_shortfalls.yaml"
VIEWS = ("schematic", "pex")


def load(path: Path | None = None, spec: dict | None = None) -> dict:
    """{row id: {view, corners {key: worst}, noise, noise_source, cause}}; a malformed
    entry is a one-line SpecError naming the row and the field."""
    path = Path(path) if path else KNOWN_YAML
    spec = spec or spec_table.load()
    try:
        data = yaml.safe_load(path.read_text()) or {}
    except yaml.YAMLError as e:
        raise spec_table.SpecError(f"{path.name}: not valid YAML ({str(e).splitlines()[0]})")
    entries = data.get("shortfalls") or {}
    if not isinstance(entries, dict):
        raise spec_table.SpecError(f"{path.name}: 'shortfalls' must be a mapping of row ids")
    out = {}
    for rid, e in entries.items():
        where = f"{path.name}: shortfall '{rid}'"
        if rid not in spec["rows"]:
            raise spec_table.SpecError(f"{where}: no such row in spec/coxpump.yaml")
        if not isinstance(e, dict):
            raise spec_table.SpecError(f"{where}: not a mapping")
        cause = " ".join(str(e.get("cause") or "").split())
        if not cause:
            raise spec_table.SpecError(f"{where} has no cause")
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
        if not str(e.get("noise_source") or "").strip():
            raise spec_table.SpecError(f"{where}: 'noise_source' must say how the noise was measured")
        out[rid] = dict(view=view, corners={str(k): float(v) for k, v in corners.items()},
                        noise=float(noise), noise_source=" ".join(str(e["noise_source"]).split()), cause=cause)
    return out


def excuses(entry: dict, spec_row: dict, key: str, measured: float, view: str):
    """True when the entry covers a failure of its row at `key` with value `measured`;
    else the reason it does not (a string)."""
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
    return "it passes"


def render(known: dict, spec: dict, width: int = 100) -> str:
    """The list as `make test` prints it: row, view, corner, worst value, limit, brief, noise, cause."""
    if not known:
        return "Known shortfalls (spec/known_shortfalls.yaml): none"
    out = [f"Known shortfalls (spec/known_shortfalls.yaml): {len(known)} row(s); no release while any is listed"]
    for rid, e in known.items():
        sr = spec["rows"][rid]
        unit = sr.get("unit", "")
        out.append(f"- {rid} ({sr['block']}, {e['view']} view): limit {spec_table.limit_text(sr)}; "
                   f"brief: {' '.join(str(sr['brief']).split())}")
        for k, v in e["corners"].items():
            out.append(f"    at {k}: worst {v:g} {unit}")
        out.append(f"    noise {e['noise']:g} {unit} ({e['noise_source']})")
        out += textwrap.wrap("cause: " + e["cause"], width=width, initial_indent="    ", subsequent_indent="      ")
    return "\n".join(out)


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
        out.append(f"  {rid}:\n    view: {view}\n    corners:")
        out += [f'      "{k}": {v:.6g}' if math.isfinite(v) else f'      "{k}": .nan' for k, v in sorted(corners.items())]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m coxpump.spec.shortfalls", description="print the shortfall list")
    ap.add_argument("--known", default=str(KNOWN_YAML))
    ap.add_argument("--propose", default="", help="a results CSV: print its failing figures per row and corner")
    args = ap.parse_args(argv)
    try:
        spec = spec_table.load()
        if args.propose:
            print(propose(Path(args.propose), spec))
            return 0
        print(render(load(Path(args.known), spec), spec))
    except (OSError, spec_table.SpecError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
