"""spec/coxpump.yaml against what the benches really run. Each bench module of `make spec`
is run in both forms with a stand-in for the ngspice process (its decks are written exactly
as in a real run, nothing is simulated); the real checker then audits every deck behind every
figure (bench file, corner sections, temperature, supply, clock period, load capacitance and
current: coxpump.spec.audit) and the coverage of every required corner and seed. A bench made
to run at another temperature, supply, load or clock than the table must fail. The short
form's corners are held against the worst corners of the committed full run."""
from __future__ import annotations

import copy

import pytest

from _spec_fakes import fake_ngspice, private_sim_dir
from coxpump import env
from coxpump.sim import ngspice
from coxpump.sim import pump_bench as pb
from coxpump.sizing import spec_table
from coxpump.spec import run

SPEC = spec_table.load()
ROWS = SPEC["rows"]
FULL_REPORT = env.REPO / "docs" / "spec_report_full.md"


def _bench_rows(monkeypatch, where, quick: bool, modules=None) -> list:
    from coxpump.sim.benches import charge_pump, clock_reducer, core_area, oscillators
    private_sim_dir(monkeypatch, where)
    monkeypatch.setattr(ngspice, "_ngspice", fake_ngspice())
    monkeypatch.setattr(ngspice, "claim", lambda folder, deck: None)
    monkeypatch.setattr(pb, "_STATE_CACHE", {})
    rows = []
    for mod in modules or (charge_pump, clock_reducer, core_area, oscillators):
        for r in mod.run(quick, "schematic"):
            r.view = "schematic"
            rows.append(r)
    return rows


def _deck_problems(rows, quick):
    _, fails = run.check(rows, SPEC, "schematic", quick)
    return [f for f in fails if f.startswith(("AUDIT", "COVERAGE", "MISSING", "UNKNOWN", "SPEC TABLE"))]


@pytest.mark.parametrize("quick", [True, False], ids=["short", "full"])
def test_every_deck_of_every_bench_runs_at_the_table_s_conditions(monkeypatch, tmp_path, quick):
    rows = _bench_rows(monkeypatch, tmp_path, quick)
    assert _deck_problems(rows, quick) == []
    measured = [r for r in rows if ROWS[r.parameter].get("kind") == "measured"]
    assert measured and all(r.decks for r in measured)


def _rerun_with(monkeypatch, where, patch: dict, quick=True):
    """The short form with one thing of one bench changed; the AUDIT problems it gives."""
    from coxpump.sim.benches import charge_pump, oscillators
    for (obj, name), value in patch.items():
        monkeypatch.setattr(obj, name, value)
    return [p for p in _deck_problems(_bench_rows(monkeypatch, where, quick, (charge_pump, oscillators)), quick)
            if p.startswith("AUDIT")]


def test_a_bench_at_another_temperature_fails(monkeypatch, tmp_path):
    from coxpump.sim import corners as cn
    orig = cn.Corner.lib_lines

    def shifted(self):
        return orig(self).replace(f".temp {self.temp_c:g}", f".temp {self.temp_c + 1:g}")
    probs = _rerun_with(monkeypatch, tmp_path, {(cn.Corner, "lib_lines"): shifted})
    assert probs and all("runs at .temp" in p for p in probs)
    blocks = {p.split()[1] for p in probs}
    assert {"vce_state00", "osc_frequency_ring", "osc_duty"} <= blocks


def _not_yet_in_a_full_run() -> set:
    """Rows the shortfall list names as not yet measured by a full run (a not_built entry's
    `rows`): left out of the check below, and printed as such by `make test`."""
    from coxpump.spec import shortfalls
    known = shortfalls.load(None, SPEC)
    return {r for e in known.values() if e["kind"] == "not_built" for r in e.get("rows", [])}


def test_short_form_holds_the_worst_corners_of_the_full_run():
    gaps = short_form_gaps(SPEC, run.read_worst_corners(FULL_REPORT), skip=_not_yet_in_a_full_run())
    assert gaps == [], "\n".join(gaps)


def short_form_gaps(spec: dict, worst: dict, skip: set = frozenset()) -> list[str]:
    """Each row's worst corner of the last full run (schematic view), on each side that has a
    limit, must be one of the row's short-form corners (rows in `skip`: not yet in a full run)."""
    out = []
    for rid, sr in spec["rows"].items():
        if sr.get("kind") != "measured" or rid in skip:
            continue
        keys = run.required(spec, rid, True)[0]
        for side in ("min", "max"):
            if sr.get(f"limit_{side}") is None:
                continue
            at = worst.get((rid, side, "schematic"))
            if at is None:
                out.append(f"{rid}: no {side} figure in the full run's report")
                continue
            base = [k for k in keys if k == at or k.split()[0] == at.split()[0] and k.split()[-2:] == at.split()[-2:]]
            if not base:
                out.append(f"{rid}: the full run's {side} ({at}) is not in the short form ({', '.join(keys)})")
    return out


def test_a_short_form_without_the_worst_corner_fails():
    worst = run.read_worst_corners(FULL_REPORT)
    spec = copy.deepcopy(SPEC)
    rid, side = next((k[0], k[1]) for k in worst if k[2] == "schematic" and spec["rows"][k[0]].get(f"limit_{k[1]}") is not None)
    at = worst[(rid, side, "schematic")]
    keys = [k for k in spec["rows"][rid].get("quick_corners") or spec["corners"]["quick"]]
    name = " ".join(at.split()[:1] + at.split()[-2:])
    spec["rows"][rid]["quick_corners"] = [k for k in keys if k != name] or ["tt/typ/typ 27C 1.08V"]
    if name == spec["corners"]["typical"]:
        spec["rows"][rid]["quick_corners"] = ["ss/wcs/wcs 85C 1.08V"]
    assert any(rid in g for g in short_form_gaps(spec, worst))


def test_the_counter_flow_maps_to_liberty_at_the_table_s_supplies():
    """The counter's synthesis (coxpump.sim.counter) reads the kit's sg13g2_stdcell Liberty of
    typ, slow and fast: their supplies must be the table's typ, min and max (the file names
    carry them, e.g. 1p08V; their temperatures are the kit's characterisation points). The
    counter has no SDC: its timing is checked by the gate-level bench at the pump's clock."""
    import re
    from coxpump.sim import counter
    want = {"typ": SPEC["supply_v"]["typ"], "slow": SPEC["supply_v"]["min"], "fast": SPEC["supply_v"]["max"]}
    assert set(counter.LIBERTY) == set(want)
    for corner, lib in counter.LIBERTY.items():
        m = re.search(r"_(\d)p(\d+)V_", lib)
        assert m and float(f"{m.group(1)}.{m.group(2)}") == want[corner], (corner, lib)
        assert env.kit_file(f"{counter.STD}/lib/{lib}").exists()
    assert not list((env.REPO / "rtl").glob("*.sdc"))
