"""The ngspice run cache (coxpump.sim.ngspice.run, build/cache/ngspice-*): the same deck
with the same included files is read back, with `cached.txt` saying so; a changed deck or
a changed included file runs again; the cache's bypass makes the run anew."""
from __future__ import annotations

from coxpump import env
from coxpump.sim import ngspice
from coxpump.verify import cache

DECK = ("* cache test\n.include {net}\nV1 a 0 1\nXR a 0 rdiv\n.control\nop\n"
        "echo RESULT i $&i(V1)\n.endc\n.end\n")


def _net(tmp_path, r: str):
    p = tmp_path / "rdiv.spice"
    p.write_text(f".subckt rdiv a b\nR1 a b {r}\n.ends\n")
    return p


def test_same_deck_is_read_back_and_a_changed_include_runs_again(tmp_path):
    tag = tmp_path.name            # a key of its own: earlier test sessions do not answer
    net = _net(tmp_path, "1k")
    deck = DECK.format(net=net) + f"* {tag}\n"
    a = ngspice.run(deck, f"test/cache/{tag}/a")
    assert not cache.was_cached(a.folder)
    assert abs(a["i"] + 1e-3) < 1e-9
    b = ngspice.run(deck, f"test/cache/{tag}/b")
    assert cache.was_cached(b.folder) and b.values == a.values
    assert b.deck.read_text() == deck
    # the included netlist changed on disk, the deck text did not: a new run, a new figure
    _net(tmp_path, "2k")
    c = ngspice.run(deck, f"test/cache/{tag}/c")
    assert not cache.was_cached(c.folder)
    assert abs(c["i"] + 0.5e-3) < 1e-9
    # the deck changed: a new run
    d = ngspice.run(deck.replace("V1 a 0 1", "V1 a 0 2"), f"test/cache/{tag}/d")
    assert not cache.was_cached(d.folder) and abs(d["i"] + 1e-3) < 1e-9
    with cache.bypass():
        e = ngspice.run(deck, f"test/cache/{tag}/e")
    assert not cache.was_cached(e.folder) and e.values == c.values


def test_key_covers_the_kit_folders_and_the_binary(tmp_path):
    deck = "* k\nV1 a 0 1\nR1 a 0 1k\n.end\n"
    k1 = ngspice.cache_key(deck, tmp_path, "init")
    assert k1 == ngspice.cache_key(deck, tmp_path, "init")
    assert k1 != ngspice.cache_key(deck, tmp_path, "init2")
    assert k1 != ngspice.cache_key(deck + "*\n", tmp_path, "init")
    assert all((env.pdk_root() / d).is_dir() for d in ngspice.KIT_SIM_DIRS[:2])


def test_a_fake_ngspice_neither_fills_nor_reads_the_cache(tmp_path, monkeypatch):
    # tmp_path's full path differs from one pytest session to the next: a second `make test`
    # in the same checkout must not find the first one's real run in the cache
    deck = f"* fake {tmp_path}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho RESULT x 1\n.endc\n.end\n"

    def fake(folder, log):
        log.write_text("RESULT x 7\n")
        return 0
    monkeypatch.setattr(ngspice, "_ngspice", fake)
    assert ngspice.run(deck, f"test/cache/{tmp_path.name}/fake")["x"] == 7
    monkeypatch.undo()
    real = ngspice.run(deck, f"test/cache/{tmp_path.name}/real")
    assert real["x"] == 1 and not cache.was_cached(real.folder)
