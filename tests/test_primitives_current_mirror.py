"""current_mirror: DRC (one batch run for the sweep) + LVS over smallest / default /
large, the dummy-removed fault, bad input."""
import subprocess
import sys

import pytest

from coxpump import env
from coxpump.faults import primitives as faults
from coxpump.primitives import current_mirror as cm

from _primitives_common import cases, drc_lvs, sweep_drc

CELL = "current_mirror"
SWEEP = cases(CELL)


@pytest.fixture(scope="module")
def drc_counts():
    """Every case of the sweep checked by one DRC run; each case's test reads its own count."""
    return sweep_drc(CELL, SWEEP)


@pytest.mark.parametrize("tag", list(SWEEP))
def test_drc_and_lvs(tag, drc_counts):
    drc_lvs(CELL, tag, SWEEP[tag], drc_counts)


def test_dummy_removed_is_an_lvs_property_error():
    assert faults.dummy_removed_caught()
    diffs = faults.property_mismatches("fault_current_mirror_dummy_removed", CELL)
    assert any(s.startswith("MDUM") and d.get("W") == (1.0, 2.0) for _, s, d in diffs), diffs


def test_patterns():
    assert cm.pattern(2, 2, "common_centroid") == "BABBAB"
    assert cm.pattern(1, 3, "interdigitated") == "BBAB"
    for ur, n in ((2, 1), (2, 3), (4, 2), (1, 2)):
        s = cm.pattern(ur, n, "common_centroid")
        a = [i for i, c in enumerate(s) if c == "A"]
        b = [i for i, c in enumerate(s) if c == "B"]
        assert len(a) == ur and len(b) == ur * n
        assert sum(a) / len(a) == pytest.approx(sum(b) / len(b)), s   # one centroid


def test_schematic_sizes():
    sp = cm.schematic_params(units_ref=1, ratio=3, w_um=0.5, l_um=0.2, kind="p", style="interdigitated")
    assert sp["MREF"] == {"w": "1u", "l": "0.2u", "ng": "2", "model": "sg13_lv_pmos"}
    assert sp["MOUT"]["w"] == "3u" and sp["MOUT"]["ng"] == "6"
    assert sp["MDUM1"]["w"] == sp["MDUM2"]["w"] == "0.5u"


@pytest.mark.parametrize("bad, words", [
    ({"w_um": 0.1}, "'w_um' = 0.1 is outside"),
    ({"l_um": 0.1301}, "'l_um' = 0.1301 um is off the 5 nm grid"),
    ({"ratio": 0}, "'ratio' must be an integer >= 1"),
    ({"style": "random"}, "'style' must be one of"),
    ({"kind": "x"}, "'kind' must be 'n' or 'p'"),
    ({"units_ref": 1, "ratio": 1, "style": "common_centroid"}, "'units_ref' must be even"),
    ({"foo": 1}, "unknown parameter 'foo'"),
])
def test_bad_input(bad, words):
    with pytest.raises(ValueError) as e:
        cm.check_params(bad)
    assert words in str(e.value) and "\n" not in str(e.value)


def test_bad_input_cli_one_line():
    r = subprocess.run([sys.executable, "-m", "coxpump.layout", CELL, "--param", "w_um=0.1"],
                       capture_output=True, text=True, cwd=env.REPO)
    assert r.returncode == 2
    assert r.stderr.strip().count("\n") == 0 and "w_um" in r.stderr, r.stderr
