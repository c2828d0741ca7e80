"""The flow-result cache (coxpump.verify.cache): DRC, LVS and extraction run once per input
and are read back after; any change of an input (the GDS, the netlist, an option, the
kit's deck, the runner) runs the deck again."""
from __future__ import annotations

import pytest

from coxpump import env, layout
from coxpump.verify import cache
from coxpump.verify.drc import drc
from coxpump.verify.lvs import lvs
from coxpump.verify.netlist import netlist

CELL = "inverter_driver"


@pytest.fixture(scope="module")
def gds():
    return layout.write(CELL, {"strength": 2}, env.build_dir("test", "cache") / f"{CELL}.gds")


@pytest.fixture(autouse=True)
def empty_cache(monkeypatch, tmp_path_factory):
    """Each test starts from an empty store of its own (not the one the other tests fill)."""
    folder = tmp_path_factory.mktemp("cache")
    monkeypatch.setattr(cache, "root", lambda: folder)


def test_second_drc_is_read_back(gds):
    assert drc(gds, CELL, tag="test_cache_drc_a") == 0
    assert not cache.was_cached(env.BUILD / "drc" / "test_cache_drc_a")
    assert drc(gds, CELL, tag="test_cache_drc_b") == 0
    b = env.BUILD / "drc" / "test_cache_drc_b"
    assert cache.was_cached(b) and (b / "summary.txt").exists() and list(b.glob("*.lyrdb"))


def test_a_changed_layout_runs_again(gds, tmp_path):
    """A planted fault is a new GDS: its own run, its own (failing) result."""
    from coxpump.faults import foundation as F
    from coxpump.tech import gds as gdsw
    planted = gdsw.write(F.plant_space_cut(layout.build(CELL, {"strength": 2})), tmp_path / "planted.gds")
    assert drc(gds, CELL, tag="test_cache_drc_clean") == 0
    n = drc(planted, CELL, tag="test_cache_drc_planted")
    assert n > 0 and not cache.was_cached(env.BUILD / "drc" / "test_cache_drc_planted")
    assert drc(planted, CELL, tag="test_cache_drc_planted_again") == n
    assert cache.was_cached(env.BUILD / "drc" / "test_cache_drc_planted_again")


def test_every_input_is_in_the_key(gds, tmp_path, monkeypatch):
    from coxpump.verify import drc as drcmod
    cdl = netlist(CELL, cdl=True, params={"strength": 2})
    runner = env.REPO / "coxpump" / "verify" / "drc.py"
    base = cache.key("lvs", {"gds": gds, "cdl": cdl}, {"cell": CELL}, drcmod.DECK_DIR, runner)
    assert base == cache.key("lvs", {"gds": gds, "cdl": cdl}, {"cell": CELL}, drcmod.DECK_DIR, runner)
    other_cdl = tmp_path / "x.cdl"
    other_cdl.write_text(cdl.read_text() + "\n* changed\n")
    other_runner = tmp_path / "runner.py"
    other_runner.write_text(runner.read_text() + "\n")
    variants = [
        cache.key("lvs", {"gds": gds, "cdl": other_cdl}, {"cell": CELL}, drcmod.DECK_DIR, runner),
        cache.key("lvs", {"gds": gds, "cdl": cdl}, {"cell": CELL, "deep": True}, drcmod.DECK_DIR, runner),
        cache.key("lvs", {"gds": gds, "cdl": cdl}, {"cell": CELL}, drcmod.DECK_DIR, other_runner),
        cache.key("drc", {"gds": gds, "cdl": cdl}, {"cell": CELL}, drcmod.DECK_DIR, runner),
    ]
    # the kit's deck changed
    monkeypatch.setattr(cache, "_DIGESTS", {str(env.pdk_root() / drcmod.DECK_DIR): "another deck"})
    variants.append(cache.key("lvs", {"gds": gds, "cdl": cdl}, {"cell": CELL}, drcmod.DECK_DIR, runner))
    assert base not in variants and len(set(variants)) == len(variants)


def test_lvs_verdict_read_back_both_ways(gds):
    """A stored mismatch is read back as a mismatch, a match as a match."""
    good = netlist(CELL, cdl=True, params={"strength": 2})
    bad = netlist(CELL, cdl=True, params={"strength": 1})
    for k in range(2):
        assert lvs(gds, good, CELL, tag="test_cache_lvs_good")
        assert not lvs(gds, bad, CELL, tag="test_cache_lvs_bad")
        assert cache.was_cached(env.BUILD / "lvs" / "test_cache_lvs_good") == (k == 1)
    assert cache.was_cached(env.BUILD / "lvs" / "test_cache_lvs_good")
    assert cache.was_cached(env.BUILD / "lvs" / "test_cache_lvs_bad")
