"""The spec checker (coxpump.spec.run) on planted benches: it passes a clean set and fails
on a failing row, an unknown row id, a missing row, a bench that raises, missing supply
coverage and a spec table whose limit is not the statement of work's."""
import csv
import sys
import textwrap

import pytest
import yaml

from coxpump import env
from coxpump.sizing import spec_table
from coxpump.spec import datasheet, run

GOOD_BENCH = '''
from pathlib import Path
import _spec_fakes
from coxpump.spec.results import Row
BLOCK = "multi"
def run(quick, view):
    rows = _spec_fakes.good_rows(Path({spec!r}), Path({decks!r}), quick)
    {extra}
    return rows
'''


def make_pkg(tmp_path, name, benches: dict, spec_path):
    pkg = tmp_path / name
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    for mod, extra in benches.items():
        (pkg / f"{mod}.py").write_text(GOOD_BENCH.format(spec=str(spec_path), decks=str(tmp_path / "decks" / name / mod),
                                                          extra=extra))
    if str(tmp_path) not in sys.path:
        sys.path.insert(0, str(tmp_path))
    return name


def run_checker(tmp_path, pkg, spec_path=None, view="schematic"):
    csv_path, rep = tmp_path / "r.csv", tmp_path / "r.md"
    rc = run.main(["--quick", "--view", view, "--benches", pkg, "--csv", str(csv_path), "--report", str(rep),
                   "--spec", str(spec_path or env.SPEC_YAML)])
    return rc, csv_path, rep


def test_clean_benches_pass_and_csv_has_the_fixed_header(tmp_path, capsys):
    pkg = make_pkg(tmp_path, "bench_ok", {"all": ""}, env.SPEC_YAML)
    rc, csv_path, rep = run_checker(tmp_path, pkg)
    out = capsys.readouterr().out
    assert rc == 0, out
    with open(csv_path) as fh:
        rows = list(csv.DictReader(fh))
    assert list(rows[0].keys()) == ["block", "parameter", "view", "corner", "temp_c", "vdd_v", "seed",
                                    "measured", "unit", "limit_min", "limit_max", "sow", "pass"]
    assert all(r["pass"] == "yes" for r in rows)
    rip = next(r for r in rows if r["parameter"] == "ripple")
    assert rip["limit_max"] == "50" and rip["sow"] == "Ripple: at most 50 mV."
    text = rep.read_text()
    assert "Result: PASS" in text and "ripple" in text and "ngspice" in text
    # the datasheet is built from the same csv
    ds = datasheet.build(csv_path, spec_table.load())
    assert "Ripple" in ds or "ripple" in ds.lower()


SLOW_RIPPLE_51 = ("for r in rows:\n        if r.parameter == 'ripple' and r.corner == 'ss/wcs/wcs state=00': r.measured = 51.0")


def test_planted_failing_row_fails(tmp_path, capsys):
    extra = SLOW_RIPPLE_51
    pkg = make_pkg(tmp_path, "bench_fail", {"all": extra}, env.SPEC_YAML)
    rc, csv_path, rep = run_checker(tmp_path, pkg)
    out = capsys.readouterr().out
    assert rc == 1
    assert "FAIL charge_pump/ripple" in out and "51" in out
    assert "FAIL" in rep.read_text()


def test_unknown_row_id_fails(tmp_path, capsys):
    extra = "rows.append(Row(block='charge_pump', parameter='vce_typo', measured=90.0))"
    pkg = make_pkg(tmp_path, "bench_unknown", {"all": extra}, env.SPEC_YAML)
    rc, _, _ = run_checker(tmp_path, pkg)
    assert rc == 1
    assert "UNKNOWN row id 'vce_typo'" in capsys.readouterr().out


def test_missing_row_fails(tmp_path, capsys):
    extra = "rows = [r for r in rows if r.parameter != 'osc_duty']"
    pkg = make_pkg(tmp_path, "bench_missing", {"all": extra}, env.SPEC_YAML)
    rc, _, rep = run_checker(tmp_path, pkg)
    assert rc == 1
    assert "MISSING osc_duty" in capsys.readouterr().out


def test_nan_measurement_fails(tmp_path, capsys):
    extra = "rows[3].measured = float('nan')"
    pkg = make_pkg(tmp_path, "bench_nan", {"all": extra}, env.SPEC_YAML)
    rc, _, _ = run_checker(tmp_path, pkg)
    assert rc == 1


def test_bench_that_raises_fails_in_one_line(tmp_path, capsys):
    pkg = make_pkg(tmp_path, "bench_raise", {"all": "", "broken": "raise RuntimeError('ngspice exploded\\nsecond line')"},
                   env.SPEC_YAML)
    rc, _, _ = run_checker(tmp_path, pkg)
    out = capsys.readouterr().out
    assert rc == 1
    line = next(ln for ln in out.splitlines() if ln.startswith("BENCH broken"))
    assert "ERROR RuntimeError: ngspice exploded second line" in line


def test_supply_coverage_is_checked(tmp_path, capsys):
    extra = "rows = [r for r in rows if r.vdd_v == 1.2]"
    pkg = make_pkg(tmp_path, "bench_nocov", {"all": extra}, env.SPEC_YAML)
    rc, _, _ = run_checker(tmp_path, pkg)
    out = capsys.readouterr().out
    assert rc == 1
    assert "FAIL supply_range" in out


def test_a_limit_off_the_statement_of_work_fails_the_run(tmp_path, capsys):
    data = yaml.safe_load(env.SPEC_YAML.read_text())
    data["rows"]["ripple"]["limit_max"] = 80.0          # loosened silently
    spec_path = tmp_path / "spec.yaml"
    spec_path.write_text(yaml.safe_dump(data, allow_unicode=True))
    pkg = make_pkg(tmp_path, "bench_limit", {"all": ""}, spec_path)
    rc, _, _ = run_checker(tmp_path, pkg, spec_path)
    assert rc == 1
    assert "ripple: limit_max 80.0 is not the statement of work's 50.0" in capsys.readouterr().out


def test_a_specification_row_deleted_fails_the_run(tmp_path, capsys):
    data = yaml.safe_load(env.SPEC_YAML.read_text())
    del data["rows"]["core_area"]
    spec_path = tmp_path / "spec.yaml"
    spec_path.write_text(yaml.safe_dump(data, allow_unicode=True))
    pkg = make_pkg(tmp_path, "bench_del", {"all": ""}, spec_path)
    rc, _, _ = run_checker(tmp_path, pkg, spec_path)
    assert rc == 1
    assert "core_area: missing" in capsys.readouterr().out


def test_other_view_rows_are_kept(tmp_path, capsys):
    pkg = make_pkg(tmp_path, "bench_views", {"all": ""}, env.SPEC_YAML)
    run_checker(tmp_path, pkg, view="schematic")
    rc, csv_path, rep = run_checker(tmp_path, pkg, view="pex")
    assert rc == 0
    views = {r["view"] for r in csv.DictReader(open(csv_path))}
    assert views == {"schematic", "pex"}


def test_bad_view_is_one_line_error(tmp_path, capsys):
    assert run.main(["--view", "layout", "--csv", str(tmp_path / "x.csv"), "--report", str(tmp_path / "x.md")]) == 2
    assert "--view must be one of" in capsys.readouterr().err


def _known(tmp_path, entries: dict):
    p = tmp_path / "known.yaml"
    p.write_text(yaml.safe_dump({"shortfalls": entries}))
    return p


def _run_known(tmp_path, pkg, known):
    return run.main(["--quick", "--benches", pkg, "--csv", str(tmp_path / "r.csv"),
                     "--report", str(tmp_path / "r.md"), "--known", str(known)])


def _entry(corners: dict, noise=0.5, view="schematic", cause="diagnosed: test"):
    return {"kind": "fails", "view": view, "corners": corners, "noise": noise, "noise_source": "test", "cause": cause}


def test_known_shortfall_accepts_only_the_listed_row(tmp_path, capsys):
    extra = SLOW_RIPPLE_51
    pkg = make_pkg(tmp_path, "bench_known", {"all": extra}, env.SPEC_YAML)
    assert _run_known(tmp_path, pkg, _known(tmp_path, {"ripple": _entry({"ss/wcs/wcs state=00 85C 1.08V": 51.0})})) == 0
    out = capsys.readouterr().out
    assert "KNOWN FAIL charge_pump/ripple" in out
    # the report and CSV still say fail
    with open(tmp_path / "r.csv") as fh:
        assert any(r["parameter"] == "ripple" and r["pass"] == "no" for r in csv.DictReader(fh))
    # another row listed instead: the ripple failure is not excused, and the listed row is stale
    assert _run_known(tmp_path, pkg, _known(tmp_path, {"osc_duty": _entry({"tt/typ/typ sel=0 27C 1.2V": 56.0})})) == 1
    out = capsys.readouterr().out
    assert "STALE known shortfall 'osc_duty' at tt/typ/typ sel=0 27C 1.2V" in out and "\nFAIL charge_pump/ripple" in out


def test_known_shortfall_needs_a_cause_corners_and_noise(tmp_path, capsys):
    pkg = make_pkg(tmp_path, "bench_known2", {"all": ""}, env.SPEC_YAML)
    ok = _entry({"ss/wcs/wcs state=00 85C 1.08V": 51.0})
    for key, bad in (("cause", ""), ("corners", {}), ("noise", -1), ("noise", None), ("noise_source", ""),
                     ("view", "layout"), ("corners", {"ss/wcs/wcs 85C 1.08V": "big"})):
        assert _run_known(tmp_path, pkg, _known(tmp_path, {"ripple": ok | {key: bad}})) == 2, key
        assert "shortfall 'ripple'" in capsys.readouterr().err
    assert _run_known(tmp_path, pkg, _known(tmp_path, {"nokit_row": ok})) == 2


def test_bench_error_is_never_excused(tmp_path):
    extra = "raise RuntimeError('bench aborted')"
    pkg = make_pkg(tmp_path, "bench_known3", {"all": extra}, env.SPEC_YAML)
    rows_known = {rid: _entry({"tt/typ/typ 27C 1.2V": 0.0}) for rid in spec_table.load(env.SPEC_YAML)["rows"]}
    assert _run_known(tmp_path, pkg, _known(tmp_path, rows_known)) == 1
