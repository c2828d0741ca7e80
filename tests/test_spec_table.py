"""The spec table holds every row of the statement of work's Specification with its own
wording, its own figure as the limit and its own load as the measuring condition; a
designer's row is marked added and never replaces one; `make sizing` prints the table.
Planted eased limits and loads (tests/cases/spec_eased_*.patch) must be refused."""
import copy
import math
import subprocess
import sys

import pytest

from coxpump import env, patchfile
from coxpump.sizing import spec_table

# The statement of work's Specification, typed again here from its text (statement of work,
# Specification), independently of coxpump.sizing.spec_table.SOW_FIGURES: row id ->
# (wording, limit_min, limit_max, load (20 pF, 1 uA) or None).
SOW_LOAD = (20e-12, 1e-6)
EXPECTED = {
    "supply_range": ("Supply: 1.08 to 1.32 V.", 1.08, 1.32, None),
    "load": ("Load: 20 pF, 1 µA.", 1.0, None, SOW_LOAD),
    "load_capacitance": ("Load: 20 pF, 1 µA.", 20.0, None, SOW_LOAD),
    "pump_capacitance": ("Total pumping capacitance: 10 pF.", 10.0, 10.0, None),
    "vce_state00": ("Voltage conversion efficiency: at least 80% of 3·VDD in both states.", 80.0, None, SOW_LOAD),
    "vce_state11": ("Voltage conversion efficiency: at least 80% of 3·VDD in both states.", 80.0, None, SOW_LOAD),
    "rise_time_90": ("Rise to 90%: at most 30 µs in the start-up state (hand τ ≈ 9.3 µs).", None, 30.0, SOW_LOAD),
    "ripple": ("Ripple: at most 50 mV.", None, 50.0, SOW_LOAD),
    "input_power_ratio": ("Steady input power: the 4-stage half-clock state draws at most 0.7× the 2-stage "
                          "full-clock state at equal output.", None, 0.7, SOW_LOAD),
    "osc_current_ring": ("Oscillator current: at most 300 nA.", None, 300.0, None),
    "osc_current_relax": ("Oscillator current: at most 300 nA.", None, 300.0, None),
    "osc_frequency_ring": ("Frequency: 1 MHz ±35% over corners and supply.", 0.65, 1.35, None),
    "osc_frequency_relax": ("Frequency: 1 MHz ±35% over corners and supply.", 0.65, 1.35, None),
    "osc_duty": ("Duty cycle: 45 to 55%.", 45.0, 55.0, None),
    "core_area": ("Pump core area: at most 0.06 mm².", None, 0.06, None),
}


@pytest.fixture
def spec():
    return spec_table.load()


def _sow_specification() -> str:
    """The Specification section of the statement of work (found by title in the reference
    index); a missing document fails, it is never skipped."""
    text = env.reference_doc("The client's statement of work").read_text()
    a = text.index("Specification.")
    return text[a:text.index("Acceptance:", a)]


def test_the_expected_table_is_the_statement_of_works_text():
    body = _sow_specification()
    for rid, (words, lo, hi, _) in EXPECTED.items():
        assert words in body, f"{rid}: '{words}' is not the statement of work's wording"
    assert set(EXPECTED) == set(spec_table.SOW_FIGURES) == set(spec_table.SOW_ROWS)


def test_every_limit_and_load_is_the_statement_of_works(spec):
    rows = spec["rows"]
    for rid, (words, lo, hi, load) in EXPECTED.items():
        r = rows[rid]
        assert " ".join(r["sow"].split()) == words, rid
        assert (r["limit_min"], r["limit_max"]) == (lo, hi), f"{rid}: limit is not the statement of work's"
        assert not r.get("added"), f"{rid}: a Specification row is never marked added"
        if load:
            c = r["conditions"]
            assert math.isclose(c["load_f"], load[0]) and math.isclose(c["load_a"], load[1]), \
                f"{rid}: measured at {c['load_f']} F, {c['load_a']} A, not the statement of work's load"
    # the benches' load values (spec/coxpump.yaml design) are the Specification's
    d = spec["design"]
    assert math.isclose(d["load_capacitance_f"], SOW_LOAD[0]) and math.isclose(d["load_current_write_a"], SOW_LOAD[1])
    # both states of the VCE row, both states of the ripple row, equal output for the power ratio
    assert rows["vce_state00"]["conditions"]["state"] == "00" and rows["vce_state11"]["conditions"]["state"] == "11"
    assert rows["ripple"]["variants"] == ["state=00", "state=11"]
    assert "power_equal_output" in rows["input_power_ratio"]["requires"]


def test_the_committed_table_is_valid(spec):
    assert spec_table.validate(spec) == []


@pytest.mark.parametrize("case, words", [
    ("spec_eased_limit", "spec row load: limit_min 0.99 is not the statement of work's 1.0"),
    ("spec_eased_load", "spec row vce_state11: conditions.load_a 2e-07 is not the statement of work's load 1e-06"),
])
def test_a_planted_eased_limit_or_load_is_refused(case, words, tmp_path):
    copy_ = patchfile.apply_to_copy(env.REPO / "tests" / "cases" / f"{case}.patch", env.REPO, tmp_path / "c.yaml")
    probs = spec_table.validate(spec_table.load(copy_))
    assert any(words in p for p in probs), probs
    assert len(probs) == 1, probs          # that one change, nothing else


def test_the_twin_at_the_statement_of_works_figures_passes(spec):
    # the planted cases' twins: the same rows at the statement of work's own figures
    good = copy.deepcopy(spec)
    good["rows"]["load"]["limit_min"] = 1.0
    good["rows"]["vce_state11"]["conditions"]["load_a"] = 1e-6
    assert spec_table.validate(good) == []


@pytest.mark.parametrize("rid, key, value", [
    ("ripple", "limit_max", 50.1), ("ripple", "limit_max", 49.9), ("osc_duty", "limit_min", 44.9),
    ("osc_duty", "limit_max", 55.1), ("osc_frequency_ring", "limit_min", 0.6), ("core_area", "limit_max", 0.061),
    ("vce_state00", "limit_min", 79.9), ("pump_capacitance", "limit_max", 30.0), ("load_capacitance", "limit_min", 19.8),
])
def test_any_limit_off_the_statement_of_work_either_way_is_refused(spec, rid, key, value):
    bad = copy.deepcopy(spec)
    bad["rows"][rid][key] = value
    assert any(f"spec row {rid}: {key}" in p for p in spec_table.validate(bad))


def test_a_designer_row_never_replaces_a_specification_row(spec):
    bad = copy.deepcopy(spec)
    bad["rows"]["vce_state11"] = copy.deepcopy(bad["rows"]["vce_state11_hold"])
    probs = " | ".join(spec_table.validate(bad))
    assert "vce_state11: a Specification row cannot be marked added" in probs
    assert "vce_state11: conditions.load_a" in probs
    bad = copy.deepcopy(spec)
    del bad["rows"]["vce_state11_hold"]["added"]
    assert any("vce_state11_hold: not a row of the statement of work" in p for p in spec_table.validate(bad))
    bad = copy.deepcopy(spec)
    bad["rows"]["vce_state11_hold"]["beside"] = "nowhere"
    assert any("beside 'nowhere'" in p for p in spec_table.validate(bad))


def test_a_retired_reason_field_is_refused(spec):
    bad = copy.deepcopy(spec)
    bad["rows"]["ripple"]["reason"] = "an argument for another limit"
    assert any("ripple: field 'reason' is retired" in p for p in spec_table.validate(bad))


def test_missing_specification_row_is_caught(spec):
    bad = copy.deepcopy(spec)
    del bad["rows"]["ripple"]
    assert "spec row ripple: missing" in spec_table.validate(bad)
    with pytest.raises(spec_table.SpecError, match="ripple"):
        spec_table.check(bad)


def test_malformed_rows_are_caught(spec):
    bad = copy.deepcopy(spec)
    bad["rows"]["osc_duty"]["limit_min"] = "45"
    bad["rows"]["osc_duty"]["block"] = "nowhere"
    bad["rows"]["reducer_half_level"]["limit_max"] = None
    bad["rows"]["reducer_half_level"]["limit_min"] = None
    bad["rows"]["vce_state00"]["sow"] = ""
    bad["rows"]["ripple"]["conditions"]["load_a"] = "1 uA"
    probs = " | ".join(spec_table.validate(bad))
    assert "osc_duty: limit_min '45' is not the statement of work's" in probs
    assert "unknown block" in probs
    assert "reducer_half_level: no limit" in probs
    assert "vce_state00: sow text is empty" in probs
    assert "ripple: conditions load_f / load_a must be numbers" in probs


def test_make_sizing_prints_every_row():
    p = subprocess.run([sys.executable, "-m", "coxpump.sizing"], cwd=env.REPO, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stderr
    for rid in spec_table.REQUIRED_ROWS:
        assert f"\n{rid} " in p.stdout, rid
    assert "SPEC TABLE" not in p.stdout
    assert "limit in force" not in p.stdout and "brief" not in p.stdout
    assert "designer's row, beside vce_state11" in p.stdout
    assert "must be sg13_hv: Mb_gate_pullup, Mc_gate_pulldown" in p.stdout
    assert "does NOT hold" in p.stdout
