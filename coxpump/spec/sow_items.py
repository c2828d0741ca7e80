"""spec/sow_items.yaml: every item of the statement of work and what shows it.

An item maps to `shown_by` (tests, files, spec rows "row:<id>", planted faults
"fault:<name>"), to `shortfall` (entries of spec/known_shortfalls.yaml: not built, or a
figure that fails), to both, or to `not_applicable` alone (with its reason). `problems()`
says what is wrong with the table: an item with none of them, a reference that does not
exist, a list entry that no item names. tests/test_sow_items.py runs it on the committed
table and on planted cases.
"""
from __future__ import annotations

import re
from pathlib import Path

from coxpump import env
from coxpump.sizing import spec_table

ITEMS_YAML = env.REPO / "spec" / "sow_items.yaml"


def load(path: Path | None = None) -> dict:
    """{item id: {sow, shown_by: [...], shortfall: [...], not_applicable: str}}; a malformed
    table is a one-line SpecError."""
    path = Path(path) if path else ITEMS_YAML
    data = spec_table.read_yaml(path, "the table of the statement of work's items")
    items = (data or {}).get("items") if isinstance(data, dict) else None
    if not isinstance(items, dict) or not items:
        raise spec_table.SpecError(f"{path.name}: no 'items' mapping")
    out = {}
    for iid, it in items.items():
        if not isinstance(it, dict):
            raise spec_table.SpecError(f"{path.name}: item '{iid}' is not a mapping")
        as_list = lambda v: [str(x) for x in v] if isinstance(v, list) else ([str(v)] if v else [])
        out[str(iid)] = dict(sow=" ".join(str(it.get("sow") or "").split()), shown_by=as_list(it.get("shown_by")),
                             shortfall=as_list(it.get("shortfall")),
                             not_applicable=" ".join(str(it.get("not_applicable") or "").split()))
    return out


def _faults() -> set:
    from coxpump.verify.faults import all_faults
    return {f.name for f in all_faults()}


def _test_exists(ref: str) -> bool:
    path, _, name = ref.partition("::")
    f = env.REPO / path
    if not f.is_file():
        return False
    return not name or re.search(rf"^def {re.escape(name)}\(", f.read_text(), re.M) is not None


def problems(items: dict, known: dict, spec: dict, sow_text: str | None = None,
             faults: set | None = None) -> list[str]:
    """What is wrong with the table (empty: every item is shown, listed or not applicable)."""
    out = []
    faults = _faults() if faults is None else faults
    named = set()
    for iid, it in items.items():
        where = f"item {iid}"
        if not it["sow"]:
            out.append(f"{where}: no 'sow' (the statement of work's words for it)")
        elif sow_text is not None and it["sow"].replace(" ... ", "\n").split("\n")[0] not in sow_text:
            out.append(f"{where}: '{it['sow'][:60]}' is not the statement of work's wording")
        if it["not_applicable"]:
            if it["shown_by"] or it["shortfall"]:
                out.append(f"{where}: not_applicable stands alone (it also names shown_by or shortfall)")
            continue
        if not it["shown_by"] and not it["shortfall"]:
            out.append(f"{where}: neither shown by a test or bench nor on the shortfall list")
        for ref in it["shown_by"]:
            if ref.startswith("row:"):
                if ref[4:] not in spec["rows"]:
                    out.append(f"{where}: shown_by {ref}: no such row in spec/coxpump.yaml")
            elif ref.startswith("fault:"):
                if ref[6:] not in faults:
                    out.append(f"{where}: shown_by {ref}: no such planted fault (make faults)")
            elif "::" in ref or ref.startswith("tests/"):
                if not _test_exists(ref) and not (env.REPO / ref).is_dir():
                    out.append(f"{where}: shown_by {ref}: no such test")
            elif not (env.REPO / ref).exists():
                out.append(f"{where}: shown_by {ref}: no such file")
        for s in it["shortfall"]:
            named.add(s)
            if s not in known:
                out.append(f"{where}: shortfall '{s}' is not an entry of spec/known_shortfalls.yaml")
        # a Specification row that has a failing-figure entry must name it
        for ref in it["shown_by"]:
            if ref.startswith("row:"):
                for eid, e in known.items():
                    if e.get("row") == ref[4:] and eid not in it["shortfall"] and not any(
                            eid in other["shortfall"] for other in items.values()):
                        out.append(f"{where}: row {ref[4:]} fails (list entry '{eid}') but no item names the entry")
    for eid in known:
        if eid not in named:
            out.append(f"shortfall '{eid}': no item of spec/sow_items.yaml names it")
    return out
