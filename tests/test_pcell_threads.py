"""Kit PCells made by several threads of one process at once come out as when made one by
one (coxpump.tech.pcell): the kit library keeps PCell variants in a layout that every
thread shares, and an eight-core `make test` once cached a wrong tap cell (an ntap1 56 x
30 um where 6 x 1 um is right) when extractions generated their layouts in threads."""
from __future__ import annotations

import threading

from coxpump import env
from coxpump.tech import pcell

DEVICES = [("ntap1", {"w": "5.58u", "l": "0.52u"}, True), ("ptap1", {"w": "4.38u", "l": "0.36u"}, True),
           ("nmos", {"w": "4u", "l": "0.13u", "ng": "8"}, False), ("pmos", {"w": "8u", "l": "0.13u", "ng": "8"}, False),
           ("cmim", {"w": "7u", "l": "7u"}, False), ("rppd", {"w": "0.5u", "l": "20u", "b": "0"}, False)]


def _shape(path, name):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(path))
    c = ly.cell(name)
    return str(c.bbox()), sum(c.shapes(li).size() for li in ly.layer_indexes())


def _make_all(threads: int) -> dict:
    out, errors = {}, []
    barrier = threading.Barrier(threads)

    def work(k):
        barrier.wait()
        try:
            for i in range(len(DEVICES)):
                dev, params, tie = DEVICES[(i + k) % len(DEVICES)]
                path, name = pcell.device_gds(dev, params, tie)
                out[name] = _shape(path, name)
        except Exception as e:          # said below, never swallowed
            errors.append(f"{type(e).__name__}: {e}")
    ts = [threading.Thread(target=work, args=(k,)) for k in range(threads)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert not errors, errors
    return out


def test_pcells_made_by_threads_at_once_equal_those_made_one_by_one(tmp_path, monkeypatch):
    monkeypatch.setattr(env, "BUILD", tmp_path / "one_by_one")
    alone = _make_all(1)
    monkeypatch.setattr(env, "BUILD", tmp_path / "at_once")
    together = _make_all(len(DEVICES))
    assert len(alone) == len(DEVICES) and together == alone
