"""Antenna rules in DRC (coxpump.verify.drc runs the kit deck with --antenna): the planted
Metal3 strap on the inverter driver's 'in' gates (coxpump/faults/antenna.py) just past
the Ant.b ratio is reported, its twin just inside gives no antenna error, and the ratio
the deck reports is the one drawn. Cases: tests/cases/antenna_faults.yaml.
About 15 s per DRC run."""
from __future__ import annotations

import klayout.rdb as rdb
import pytest
import yaml

from coxpump import env
from coxpump.faults import antenna as A
from coxpump.verify.drc import drc

CASES = yaml.safe_load((env.REPO / "tests" / "cases" / "antenna_faults.yaml").read_text())
LIMIT = 200.0


def _deck_ratios(tag: str, rule: str) -> list[float]:
    """The cumulative ratio (sum_m1_m3) the deck attached to each marker of `rule`."""
    out = []
    for path in (env.BUILD / "drc" / tag).glob("*.lyrdb"):
        db = rdb.ReportDatabase("r")
        db.load(str(path))
        for item in db.each_item():
            if db.category_by_id(item.category_id()).name() != rule:
                continue
            for v in item.each_value():
                if v.tag_id and db.tag_name(v.tag_id) == "sum_m1_m3":
                    out.append(v.float())
    return out


@pytest.mark.parametrize("case", sorted(CASES))
def test_planted_strap(case):
    ratio, want = CASES[case]["ratio"], CASES[case]["rules"]
    tag = f"test_antenna_{case}"
    gds, drawn = A.write(ratio, tag)
    assert abs(drawn - ratio) < 0.05, drawn          # sized on the 5 nm grid
    n = drc(gds, A.CELL, tag=tag)
    found = A.antenna_rules(A.rules_found(tag))
    assert sorted(found) == sorted(want), found
    gates = A.gate_count(A._layout())
    assert all(c == gates for c in found.values()), found     # each gate of 'in' once per rule
    if want:
        deck = _deck_ratios(tag, "Ant.b_Metal3")
        assert len(deck) == gates and all(abs(r - drawn) < 0.01 and r >= LIMIT for r in deck), deck
    else:
        assert drawn < LIMIT and n == 0, A.rules_found(tag)   # the twin is clean on every rule


def test_fault_is_caught_and_its_twin_passes():
    """What `make faults` runs (results read back from the runs above)."""
    fault = next(f for f in A.FAULTS if f.name == A.NAME)
    assert fault.check()
    assert fault.twin()
    assert "Ant.b" in fault.caught_by


def test_a_ratio_below_the_bare_net_is_refused():
    with pytest.raises(ValueError, match="needs no strap"):
        A.plant_strap(A._layout(), 1.0)
