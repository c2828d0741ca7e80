"""The statement of work item by item (spec/sow_items.yaml) against what shows it and the one
list of what is not met or not built (spec/known_shortfalls.yaml); out-of-reach entries need
their analysis and three recorded attempts; `make release-check` fails while the list holds
an entry that is not out of reach; a fault is caught only by a figure the intact design
passes. Each gate has a planted case that must fail (tests/cases/shortfalls_*.yaml)."""
import copy
import importlib
import pkgutil
import subprocess
import sys

import pytest

from coxpump import env
from coxpump.sizing import spec_table
from coxpump.spec import shortfalls, sow_items

CASES = env.REPO / "tests" / "cases"

# Every item the statement of work asks for, by the table's ids: the table must hold each.
REQUIRED_ITEMS = (
    "req1_grid", "req1_pcells", "req1_cross_coupled_pair", "req1_current_mirror", "req1_mim_array",
    "req1_inverter_driver", "req1_guard_ring", "req2_pump", "req2_bypass_switches", "req2_clock_reducer",
    "req2_counter", "req3_ring_oscillator", "req3_relaxation_oscillator", "req3_selectable", "req4_sizing",
    "req4_fill_table", "req5_lef", "req5_verilog_a", "req5_datasheet",
    "spec_supply", "spec_load", "spec_pump_capacitance", "spec_vce", "spec_rise_time", "spec_ripple",
    "spec_input_power", "spec_osc_current", "spec_osc_frequency", "spec_duty", "spec_core_area",
    "milestone1_device_voltages",
    "bench_startup", "bench_vce_load", "bench_input_power", "bench_ripple", "bench_osc_frequency_supply",
    "bench_line_steps", "corners", "monte_carlo_osc", "monte_carlo_reducer", "post_extraction",
    "fault_pmos_min_width", "fault_starving_mirror", "fault_bypass_drain_open", "fault_mim_via_spacing",
    "fault_reducer_ring_deleted", "layout_one_cell_per_file", "layout_generated_cases",
    "test_inputs_and_fixtures",
    "ci_short_form", "ci_short_monte_carlo", "ci_rows_stay", "ci_central_block_whole", "ci_drc_zero",
    "ci_lvs_pins_sizes", "ci_after_extraction", "ci_memory_pattern", "ci_planted_faults", "ci_time",
    "phase2_doubled_halved", "phase2_regulated_loop", "phase2_oscillator_variants",
    "reference_copies", "nearest_package",
)


@pytest.fixture(scope="module")
def spec():
    return spec_table.load()


@pytest.fixture(scope="module")
def items():
    return sow_items.load()


@pytest.fixture(scope="module")
def known(spec, items):
    return shortfalls.load(None, spec, items)


@pytest.fixture(scope="module")
def sow_text():
    return " ".join(env.reference_doc("The client's statement of work").read_text().split())


def test_every_item_is_shown_listed_or_not_applicable(items, known, spec, sow_text):
    assert sow_items.problems(items, known, spec, sow_text) == []


def test_the_table_holds_every_item_of_the_statement_of_work(items, spec):
    assert set(REQUIRED_ITEMS) <= set(items), sorted(set(REQUIRED_ITEMS) - set(items))
    shown = {ref[4:] for it in items.values() for ref in it["shown_by"] if ref.startswith("row:")}
    assert set(spec_table.SOW_ROWS) <= shown, sorted(set(spec_table.SOW_ROWS) - shown)


def test_an_item_with_neither_fails(items, known, spec):
    bad = copy.deepcopy(items)
    bad["bench_ripple"] = dict(bad["bench_ripple"], shown_by=[], shortfall=[])
    assert "item bench_ripple: neither shown by a test or bench nor on the shortfall list" in \
        sow_items.problems(bad, known, spec, faults=set())


@pytest.mark.parametrize("ref, words", [
    ("tests/test_spec_table.py::test_no_such_test", "no such test"),
    ("row:no_such_row", "no such row"),
    ("fault:no_such_fault", "no such planted fault"),
    ("cells/no_such_file.spice", "no such file"),
])
def test_a_reference_that_does_not_exist_fails(items, known, spec, ref, words):
    bad = copy.deepcopy(items)
    bad["bench_ripple"] = dict(bad["bench_ripple"], shown_by=[ref])
    from coxpump.verify.faults import all_faults
    probs = sow_items.problems(bad, known, spec, faults={f.name for f in all_faults()})
    assert any(f"item bench_ripple: shown_by {ref}: {words}" in p for p in probs), probs


def test_a_list_entry_no_item_names_fails_and_so_does_an_unknown_entry(items, known, spec):
    bad = copy.deepcopy(items)
    bad["bench_line_steps"] = dict(bad["bench_line_steps"], shortfall=[], shown_by=["Makefile"])
    assert "shortfall 'line_step_bench': no item of spec/sow_items.yaml names it" in \
        sow_items.problems(bad, known, spec, faults=set())
    bad["bench_line_steps"]["shortfall"] = ["nowhere"]
    assert any("shortfall 'nowhere' is not an entry" in p for p in sow_items.problems(bad, known, spec, faults=set()))


def test_not_applicable_stands_alone_with_its_reason(items, known, spec):
    bad = copy.deepcopy(items)
    bad["ci_memory_pattern"] = dict(bad["ci_memory_pattern"], shown_by=["Makefile"])
    assert any("not_applicable stands alone" in p for p in sow_items.problems(bad, known, spec, faults=set()))


def test_every_not_built_entry_names_an_item_of_the_table(spec, items):
    import yaml
    p = env.build_dir("tests", "sow_items") / "bad_item.yaml"
    p.write_text(yaml.safe_dump({"shortfalls": {"x": {"kind": "not_built", "item": "nowhere", "missing": "m",
                                                      "cause": "c"}}}))
    with pytest.raises(spec_table.SpecError, match="item 'nowhere' is not in spec/sow_items.yaml"):
        shortfalls.load(p, spec, items)


@pytest.mark.parametrize("case, words", [
    ("shortfalls_out_of_reach_two_attempts.yaml", "out of reach needs 3 recorded attempts (got 2)"),
    ("shortfalls_out_of_reach_no_analysis.yaml", "out of reach needs 'analysis'"),
])
def test_out_of_reach_without_analysis_or_three_attempts_is_refused(spec, items, case, words):
    with pytest.raises(spec_table.SpecError, match=words.replace("(", r"\(").replace(")", r"\)")):
        shortfalls.load(CASES / case, spec, items)


def test_out_of_reach_with_analysis_and_three_attempts_loads_and_prints_unmet(spec, items):
    k = shortfalls.load(CASES / "shortfalls_out_of_reach_only.yaml", spec, items)
    text = shortfalls.render(k, spec, items)
    assert "core_area [OUT OF REACH (unmet)]" in text and "best figure reached: 0.061 mm2" in text
    assert "attempt 3: test case change 3 (test case run 3): 0.061 mm2" in text


def _release_check(known_file):
    return subprocess.run([sys.executable, "-m", "coxpump.spec.shortfalls", "--release-check", "--known",
                           str(known_file)], cwd=env.REPO, capture_output=True, text=True)


@pytest.mark.parametrize("case, rc", [
    ("shortfalls_one_open.yaml", 1),               # one open entry: no release
    ("shortfalls_out_of_reach_only.yaml", 0),      # its twin: only out of reach
    ("shortfalls_empty.yaml", 0),
])
def test_release_check(case, rc):
    p = _release_check(CASES / case)
    assert p.returncode == rc, p.stdout + p.stderr
    if rc:
        assert "RELEASE CHECK: FAIL: 1 entries are not out of reach: ripple (fails: ripple)" in p.stdout


def test_release_check_fails_on_a_missing_or_garbled_list(tmp_path):
    assert _release_check(tmp_path / "none.yaml").returncode == 2
    (tmp_path / "bad.yaml").write_text("shortfalls: [unclosed\n")
    assert _release_check(tmp_path / "bad.yaml").returncode == 2
    (tmp_path / "nokind.yaml").write_text("shortfalls:\n  ripple: {cause: c}\n")
    p = _release_check(tmp_path / "nokind.yaml")
    assert p.returncode == 2 and "kind None unknown" in p.stderr


def test_the_committed_list_holds_open_entries_so_no_release():
    # said plainly: the design does not meet the statement of work yet
    assert _release_check(shortfalls.KNOWN_YAML).returncode == 1


def test_the_list_prints_every_kind_with_its_fields(spec, items, known):
    text = shortfalls.render(known, spec, items)
    for eid, e in known.items():
        if e["kind"] == "not_built":
            assert f"- {eid} [NOT BUILT] item {e['item']}" in text
        else:
            sr = spec["rows"][e["row"]]
            assert f"- {e['row']}" in text and spec_table.limit_text(sr) in text
            for k in e["corners"]:
                assert f"at {k}:" in text
    assert "statement of work: Total pumping capacitance: 10 pF." in text


def test_a_fault_is_caught_by_a_figure_the_intact_design_passes(spec, known):
    from coxpump.verify.faults import all_faults
    spec_caught = [f for f in all_faults() if f.caught_by.startswith("spec ")]
    assert spec_caught
    failing = shortfalls.figure_entries(known, "schematic")
    for f in spec_caught:
        assert f.row in spec["rows"], f.name
        assert f.twin is not None, f"{f.name}: no intact twin under the same check"
        assert f.corner and f.corner in f.caught_by, f.name
        listed = failing.get(f.row, {}).get("corners", {})
        assert f.corner not in listed, f"{f.name}: the intact design fails {f.row} at {f.corner} already"


def test_one_generator_file_per_cell():
    mods = []
    for pkg in ("coxpump.primitives", "coxpump.blocks"):
        p = importlib.import_module(pkg)
        mods += [m.name for m in pkgutil.iter_modules(p.__path__) if not m.name.startswith("_")]
    cells = sorted(d.name for d in (env.REPO / "cells").iterdir() if d.is_dir())
    assert sorted(mods) == cells
    assert len(set(mods)) == len(mods)


def test_a_missing_or_garbled_items_table_fails(tmp_path):
    def check(path):
        return subprocess.run([sys.executable, "-m", "coxpump.spec.shortfalls", "--items", str(path)],
                              cwd=env.REPO, capture_output=True, text=True)
    p = check(tmp_path / "none.yaml")
    assert p.returncode == 2 and "the table of the statement of work's items is missing" in p.stderr
    (tmp_path / "bad.yaml").write_text("items: [unclosed\n")
    assert check(tmp_path / "bad.yaml").returncode == 2
    (tmp_path / "empty.yaml").write_text("items: {}\n")
    p = check(tmp_path / "empty.yaml")
    assert p.returncode == 2 and "no 'items' mapping" in p.stderr
