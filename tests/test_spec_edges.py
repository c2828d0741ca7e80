"""Every gate of the spec checker at its edge, with the committed spec/coxpump.yaml: for each
row, a figure at its limit passes and one least step past it fails (min and max), a NaN
fails, a missing corner or Monte Carlo seed of the required set fails the coverage, a deck
that runs at another condition than the table fails the audit, and the shortfall list
excuses a failure only at its listed corner and value (within its noise). The row ids,
limits, corners and conditions are read from the table, never typed here."""
from __future__ import annotations

import copy
import math

import pytest

from _spec_fakes import fake_deck, good_rows, just_past
from coxpump import env
from coxpump.sim import corners as cn
from coxpump.sizing import spec_table
from coxpump.spec import run, shortfalls

SPEC = spec_table.load()
ROWS = SPEC["rows"]
MEASURED = [rid for rid, sr in ROWS.items() if sr.get("kind") != "coverage"]


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return good_rows(env.SPEC_YAML, tmp_path_factory.mktemp("decks"))


def _check(rows, quick=True):
    return run.check(copy.deepcopy(rows), SPEC, "schematic", quick)[1]


def test_the_planted_set_is_clean(base):
    assert _check(base) == []


@pytest.mark.parametrize("rid", MEASURED)
def test_each_limit_passes_at_the_edge_and_fails_one_step_past(base, rid):
    sr = ROWS[rid]
    tested = 0
    for side, lim in (("min", sr.get("limit_min")), ("max", sr.get("limit_max"))):
        if lim is None:
            continue
        tested += 1
        rows = copy.deepcopy(base)
        target = next(r for r in rows if r.parameter == rid)
        target.measured = float(lim)
        assert _check(rows) == [], f"{rid} at its {side} limit {lim} must pass"
        target.measured = just_past(float(lim), down=side == "min")
        probs = _check(rows)
        # a row that another row requires (its condition) takes that row with it at the same corner
        needed_by = [q for q, s in ROWS.items() if rid in (s.get("requires") or [])]
        assert len(probs) == 1 + len(needed_by) and probs[0].startswith(f"FAIL {sr['block']}/{rid} "), \
            (rid, side, probs)
        for q in needed_by:
            assert any(p.startswith(f"FAIL {ROWS[q]['block']}/{q} ") and "its condition is not met: "
                       f"{rid}" in p for p in probs), (q, probs)
    assert tested >= 1, f"{rid} has no limit"


@pytest.mark.parametrize("side", ["min", "max"])
def test_a_row_passes_only_where_its_required_row_passes_at_the_same_corner(base, side):
    # input_power_ratio "at equal output": its own figure inside its limit, power_equal_output
    # one step past its limit at one corner while it passes at the others
    rows = copy.deepcopy(base)
    eq = [r for r in rows if r.parameter == "power_equal_output"]
    lim = float(ROWS["power_equal_output"][f"limit_{side}"])
    eq[1].measured = just_past(lim, down=side == "min")
    probs = _check(rows)
    key = run.row_key(eq[1])
    ratio = [p for p in probs if p.startswith("FAIL charge_pump/input_power_ratio ")]
    assert len(ratio) == 1 and key.split()[0] in ratio[0] and "its condition is not met" in ratio[0], probs
    eq[1].measured = lim                                     # the twin at the limit: both pass
    assert _check(rows) == []
    # no equal-output figure at a corner: the ratio fails there too
    rows = [r for r in copy.deepcopy(base) if not (r.parameter == "power_equal_output" and run.row_key(r) == key)]
    probs = _check(rows)
    assert any("power_equal_output has no figure there" in p for p in probs), probs


@pytest.mark.parametrize("rid", MEASURED)
def test_a_nan_figure_fails(base, rid):
    rows = copy.deepcopy(base)
    next(r for r in rows if r.parameter == rid).measured = math.nan
    probs = _check(rows)
    assert any(p.startswith(f"FAIL {ROWS[rid]['block']}/{rid} ") for p in probs), probs


@pytest.mark.parametrize("rid", [r for r in MEASURED if ROWS[r].get("kind") == "measured"])
def test_each_required_corner_missing_fails_the_coverage(base, rid):
    keys, seeds = run.required(SPEC, rid, True)
    assert keys, rid
    for k in keys:
        rows = [r for r in base if not (r.parameter == rid and run.row_key(r) == k)]
        probs = _check(rows)
        # a row another row requires takes it with it there ("its condition is not met")
        probs = [p for p in probs if f"its condition is not met: {rid} has no figure there" not in p]
        assert probs == [f"COVERAGE {rid}: no figure at {k} (a corner of its short form)"], probs
    for s in seeds:
        rows = [r for r in base if not (r.parameter == rid and r.seed == s)]
        assert any(p.startswith(f"COVERAGE {rid}: no Monte Carlo figure for seed(s) {s}") for p in _check(rows))


def test_full_form_needs_the_full_seed_count_and_the_short_corners(tmp_path):
    full = good_rows(env.SPEC_YAML, tmp_path, quick=False)
    assert _check(full, quick=False) == []
    rid = next(r for r in MEASURED if ROWS[r].get("monte_carlo"))
    n = ROWS[rid]["monte_carlo"]["seeds_full"]
    assert sum(1 for r in full if r.parameter == rid and r.seed) == n
    short = good_rows(env.SPEC_YAML, tmp_path / "s", quick=True)
    assert any(p.startswith(f"COVERAGE {rid}: no Monte Carlo") for p in _check(short, quick=False))


def test_supply_coverage_edges(base):
    """The benches must run at each end of the supply range: within COVERAGE_TOL_V inside it
    passes, one step further inside fails, and one step outside fails the row's own limit."""
    sr = ROWS["supply_range"]
    for side, lim in (("min", sr["limit_min"]), ("max", sr["limit_max"])):
        inside = run.COVERAGE_TOL_V * (1 if side == "min" else -1)
        for moved, ok in ((lim + inside, True), (just_past(lim + inside, down=side == "max"), False),
                          (just_past(lim, down=side == "min"), False)):
            rows = copy.deepcopy(base)
            for r in rows:
                if math.isclose(r.vdd_v, lim):
                    r.vdd_v = moved
            probs = [p for p in _check(rows) if "supply_range" in p]
            assert (probs == []) == ok, (side, moved, probs)


# ---- the deck audit: a bench that runs at another condition than the table -------------------
AUDITED = {   # what is planted in one deck -> the words the audit names
    "temp": ("-39", "runs at .temp"), "vdd": ("1.3", "supplies vdd"), "mos": ("ff", "runs mos section"),
    "cap": ("bcs", "runs cap section"), "res": ("bcs", "runs res section"),
    "bench": ("cells/charge_pump/bench_power.spice", "comes from"),
    "period": ("2e-06", "clocks at period"), "cl": ("1e-11", "loads vout with"), "il": ("5e-07", "draws load currents"),
    "ih": ("1e-07", "draws load currents"),
}
# the row each plant goes on (vce_state00 unless said): the hold level after the state change
# is a condition of the device-voltage row; a held state-11 row draws its level from t = 0
AUDITED_ROW = {"ih": "device_voltage_margin", "il11": "vce_state11", "il0": "input_power_ratio_noload"}
AUDITED.update({"il11": ("2e-07", "draws load currents"), "il0": ("1e-06", "draws load currents")})


@pytest.mark.parametrize("what", sorted(AUDITED))
def test_a_deck_off_the_table_fails_the_audit(base, tmp_path, what):
    value, words = AUDITED[what]
    rid = AUDITED_ROW.get(what, "vce_state00")
    rows = copy.deepcopy(base)
    r = next(r for r in rows if r.parameter == rid and r.corner == "ss/wcs/wcs")
    name = r.corner
    key = {"il11": "il", "il0": "il"}.get(what, what)
    over = {key: value} if key != "il" or what == "il" else {"il": value, "ih": value}
    r.decks = (fake_deck(tmp_path / "bad.spice", SPEC, ROWS[rid]["bench"], name, r.temp_c, r.vdd_v,
                         cond=ROWS[rid]["conditions"], **over),)
    probs = _check(rows)
    assert len(probs) == 1 and probs[0].startswith(f"AUDIT {rid} ss/wcs/wcs") and words in probs[0], probs


def test_a_measured_figure_without_a_deck_fails_the_audit(base):
    rows = copy.deepcopy(base)
    next(r for r in rows if r.parameter == "ripple").decks = ()
    assert _check(rows) == ["AUDIT ripple tt/typ/typ state=00 27C 1.2V: no deck recorded for a measured figure"]


def test_every_bench_the_table_names_exists_and_a_missing_one_fails_validation():
    assert spec_table.validate(SPEC) == []
    bad = copy.deepcopy(SPEC)
    bad["rows"]["ripple"]["bench"] = "cells/charge_pump/bench_ripple.spice"
    assert any("ripple: bench" in p for p in spec_table.validate(bad))


# ---- the shortfall list: scoped by view, corner and value -----------------------------------
def _known(rid, key, worst, noise, view="schematic"):
    return {rid: dict(kind="fails", row=rid, view=view, corners={key: worst}, noise=noise, noise_source="t", cause="t")}


def _with(base, rid, key, value):
    rows = copy.deepcopy(base)
    hit = [r for r in rows if r.parameter == rid and run.row_key(r) == key]
    assert hit, (rid, key)
    for r in hit:
        r.measured = value
    return rows


@pytest.mark.parametrize("rid", ["device_voltage_margin", "ripple", "osc_frequency_ring"])
def test_a_shortfall_is_excused_only_at_its_corner_and_within_its_noise(base, rid):
    sr = ROWS[rid]
    lo, hi = sr.get("limit_min"), sr.get("limit_max")
    down = lo is not None
    lim = float(lo if down else hi)
    step = abs(lim) * 0.1 + 0.01
    worst = lim - step if down else lim + step
    noise = step / 4
    keys = run.required(SPEC, rid, True)[0]
    at, other = keys[-1], keys[0]
    known = _known(rid, at, worst, noise)
    edge = worst - noise if down else worst + noise

    def verdict(rows):
        checked, fails = run.check(rows, SPEC, "schematic", True)
        return run.apply_known(fails, checked, known, "schematic", SPEC)

    left, acc = verdict(_with(base, rid, at, edge))              # at the listed value less the noise: known
    assert left == [] and len(acc) == 1
    left, acc = verdict(_with(base, rid, at, just_past(edge, down)))   # one step worse: fails
    assert acc == [] and "by more than the noise" in left[0]
    left, acc = verdict(_with(base, rid, other, worst))           # the same value at another corner: fails
    assert acc == [] and any(f"not at {other}" in f for f in left)
    left, acc = verdict(_with(base, rid, at, math.nan))           # no figure: known only where listed .nan
    assert acc == [] and any("not a number" in f for f in left)
    known = _known(rid, at, math.nan, noise)                      # listed as no figure there
    left, acc = verdict(_with(base, rid, at, math.nan))
    assert left == [] and len(acc) == 1
    left, acc = verdict(_with(base, rid, other, math.nan))        # no figure at another corner: fails
    assert acc == [] and any(f"not at {other}" in f for f in left)
    left, acc = verdict(_with(base, rid, at, worst))              # a figure where the list says none
    assert acc == [] and any("update the list" in f for f in left)
    known = _known(rid, at, worst, noise)
    left, acc = verdict(copy.deepcopy(base))                      # passes everywhere: stale
    assert left == [f"STALE known shortfall '{rid}' at {at}: it passes there now "
                    f"({', '.join(f'{r.measured:g}' for r in base if r.parameter == rid and run.row_key(r) == at)} "
                    f"{sr['unit']}); remove it from the list"]
    # listed for the other view: not excused in this one
    checked, fails = run.check(_with(base, rid, at, worst), SPEC, "schematic", True)
    left, acc = run.apply_known(fails, checked, _known(rid, at, worst, noise, view="pex"), "schematic", SPEC)
    assert acc == [] and left == fails and len(left) == 1


def test_the_committed_list_is_valid_and_prints_every_field():
    known = shortfalls.figure_entries(shortfalls.load(None, SPEC), "schematic")
    text = " ".join(shortfalls.render(shortfalls.load(None, SPEC), SPEC).split())
    for rid, e in known.items():
        sr = ROWS[rid]
        sow = ROWS[sr["beside"]]["sow"] if sr.get("beside") else sr["sow"]   # a designer's row: the one it sits beside
        assert rid in text and spec_table.limit_text(sr) in text and " ".join(sow.split()) in text
        for k, v in e["corners"].items():
            assert (f"at {k}: worst {v:g}" if v == v else f"at {k}: no figure") in text
        assert f"noise {e['noise']:g}" in text and e["cause"][:60] in " ".join(text.split())
        # every listed corner of the schematic view is one the short form runs: CI sees it
        if e["view"] == "schematic":
            keys = run.required(SPEC, rid, True)[0]
            assert all(k in keys for k in e["corners"]), (rid, list(e["corners"]), keys)


def test_the_report_prints_each_limit_and_sow_from_the_table(base, tmp_path):
    rows, fails = run.check(copy.deepcopy(base), SPEC, "schematic", True)
    text = run.report(rows, SPEC, [], fails, True)
    for rid, sr in ROWS.items():
        line = next(ln for ln in text.splitlines() if f"| {rid} |" in ln)
        assert f"| {spec_table.limit_text(sr)} | {' '.join(str(sr['sow']).split())} |" in line, rid


def test_corners_come_from_the_table():
    t = SPEC["corners"]
    assert cn.TYPICAL == cn.from_text(t["typical"]) == cn.Corner()
    assert [cn.text(c) for c in cn.QUICK] == t["quick"]
    assert cn.MOS == tuple(t["mos"]) and cn.CAP == tuple(t["cap"]) and cn.RES == tuple(t["res"])
    assert cn.SUPPLY == (SPEC["supply_v"]["min"], SPEC["supply_v"]["typ"], SPEC["supply_v"]["max"])
    assert len(cn.full()) == len(t["full_grid"]["mos"]) * 3 * 3 * 3
    with pytest.raises(ValueError, match="cannot read 'nokit 27C'"):
        cn.from_text("nokit 27C")
    with pytest.raises(ValueError, match="unknown MOS corner 'nokit'"):
        cn.from_text("nokit/typ/typ 27C 1.2V")


def test_a_settling_step_may_load_vout_otherwise_only_when_it_says_so(base, tmp_path):
    from coxpump.sim import pump_bench as pb
    from coxpump.spec import audit
    assert pb.SETTLE_MARK == audit.SETTLE_MARK
    rows = copy.deepcopy(base)
    r = next(r for r in rows if r.parameter == "input_power_ratio_noload")
    d = fake_deck(tmp_path / "settle.spice", SPEC, ROWS["input_power_ratio_noload"]["bench"], r.corner, r.temp_c,
                  r.vdd_v, cl="1e-12", cond=ROWS["input_power_ratio_noload"]["conditions"])
    r.decks = r.decks + (d,)
    assert any("loads vout with" in p for p in _check(rows))
    first, rest = d.read_text().split("\n", 1)
    d.write_text(f"{first}\n{audit.SETTLE_MARK} initial node voltages\n{rest}")
    assert _check(rows) == []


def test_propose_lists_each_failing_figure_at_its_corner(base, tmp_path):
    from coxpump.spec.results import write_csv
    rows = copy.deepcopy(base)
    keys = run.required(SPEC, "ripple", True)[0]
    for r in rows:
        if r.parameter == "ripple" and run.row_key(r) == keys[1]:
            r.measured = 51.5
    checked, _ = run.check(rows, SPEC, "schematic", True)
    write_csv(checked, tmp_path / "r.csv")
    text = shortfalls.propose(tmp_path / "r.csv", SPEC)
    assert text.splitlines() == ["  ripple:", "    kind: fails", "    view: schematic", "    corners:",
                                 f'      "{keys[1]}": 51.5']


@pytest.mark.parametrize("value, ok", [("-0.05", True), (".nan", True), (".inf", False), ("'low'", False),
                                       ("true", False)])
def test_a_listed_worst_value_is_a_number_or_nan(tmp_path, value, ok):
    p = tmp_path / "known.yaml"
    p.write_text("shortfalls:\n  ripple:\n    kind: fails\n    view: schematic\n    corners:\n"
                 f"      \"tt/typ/typ 27C 1.2V\": {value}\n    noise: 0.001\n    noise_source: measured\n"
                 "    cause: diagnosed\n")
    if ok:
        assert "tt/typ/typ 27C 1.2V" in shortfalls.load(p, SPEC)["ripple"]["corners"]
    else:
        with pytest.raises(spec_table.SpecError, match="must be a number or .nan"):
            shortfalls.load(p, SPEC)
