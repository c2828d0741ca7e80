"""The spec table holds every brief row with its brief figure; a limit that differs from
the brief needs a reason; `make sizing` prints the whole table."""
import copy
import subprocess
import sys

import pytest

from coxpump import env
from coxpump.sizing import spec_table

# The statement of work's specification, verbatim fragments that each row must keep.
BRIEF_TEXT = {
    "supply_range": "1.08 to 1.32 V",
    "load": "20 pF, 1 µA",
    "pump_capacitance": "10 pF",
    "vce_state00": "at least 80% of 3·VDD in both states",
    "vce_state11": "at least 80% of 3·VDD in both states",
    "rise_time_90": "at most 30 µs in the start-up state (hand τ ≈ 9.3 µs)",
    "ripple": "at most 50 mV",
    "input_power_ratio": "at most 0.7× the 2-stage full-clock state at equal output",
    "osc_current_ring": "at most 300 nA",
    "osc_current_relax": "at most 300 nA",
    "osc_frequency_ring": "1 MHz ±35% over corners and supply",
    "osc_frequency_relax": "1 MHz ±35% over corners and supply",
    "osc_duty": "45 to 55%",
    "core_area": "at most 0.06 mm²",
}


@pytest.fixture
def spec():
    return spec_table.load()


def test_every_brief_row_present_with_its_brief_figure(spec):
    for rid, text in BRIEF_TEXT.items():
        assert rid in spec["rows"], rid
        assert text in spec["rows"][rid]["brief"], rid
    sow = (env.REPO.parent / "shared" / "reference" / "statement_of_work.md")
    if sow.exists():
        body = sow.read_text()
        for rid, text in BRIEF_TEXT.items():
            assert text in body, f"{rid}: '{text}' is not the brief's wording"


def test_the_committed_table_is_valid(spec):
    assert spec_table.validate(spec) == []


def test_brief_numbers_match_brief(spec):
    r = spec["rows"]
    assert (r["supply_range"]["brief_min"], r["supply_range"]["brief_max"]) == (1.08, 1.32)
    assert r["rise_time_90"]["brief_max"] == 30.0
    assert r["ripple"]["brief_max"] == 50.0
    assert r["input_power_ratio"]["brief_max"] == 0.7
    assert (r["osc_frequency_ring"]["brief_min"], r["osc_frequency_ring"]["brief_max"]) == (0.65, 1.35)
    assert (r["osc_duty"]["brief_min"], r["osc_duty"]["brief_max"]) == (45.0, 55.0)
    assert r["core_area"]["brief_max"] == 0.06
    assert r["vce_state00"]["brief_min"] == r["vce_state11"]["brief_min"] == 80.0


def test_missing_brief_row_is_caught(spec):
    bad = copy.deepcopy(spec)
    del bad["rows"]["ripple"]
    assert "spec row ripple: missing" in spec_table.validate(bad)
    with pytest.raises(spec_table.SpecError, match="ripple"):
        spec_table.check(bad)


def test_limit_changed_without_reason_is_caught(spec):
    bad = copy.deepcopy(spec)
    bad["rows"]["ripple"]["limit_max"] = 80.0
    probs = spec_table.validate(bad)
    assert any("ripple" in p and "without a reason" in p for p in probs)
    # the same change with a reason is accepted
    bad["rows"]["ripple"]["reason"] = "engineering reason"
    assert spec_table.validate(bad) == []
    # and removing the reason of a row that did change is caught
    bad2 = copy.deepcopy(spec)
    bad2["rows"]["pump_capacitance"]["reason"] = ""
    assert any("pump_capacitance" in p for p in spec_table.validate(bad2))


def test_malformed_rows_are_caught(spec):
    bad = copy.deepcopy(spec)
    bad["rows"]["osc_duty"]["limit_min"] = "45"
    bad["rows"]["osc_duty"]["block"] = "nowhere"
    bad["rows"]["ripple"]["limit_max"] = None
    bad["rows"]["vce_state00"]["brief"] = ""
    probs = " | ".join(spec_table.validate(bad))
    assert "osc_duty: limit_min must be a number" in probs
    assert "unknown block" in probs
    assert "ripple: no limit in force" in probs
    assert "vce_state00: brief figure text is empty" in probs


def test_make_sizing_prints_every_row():
    p = subprocess.run([sys.executable, "-m", "coxpump.sizing"], cwd=env.REPO, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stderr
    for rid in spec_table.REQUIRED_ROWS:
        assert f"\n{rid} " in p.stdout, rid
    assert "SPEC TABLE" not in p.stdout
    assert "must be sg13_hv: Mb_gate_pullup, Mc_gate_pulldown" in p.stdout
    assert "does NOT hold" in p.stdout
