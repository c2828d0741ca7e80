"""The guard-ring check: passes on a closed ring, fails on each way a ring can be wrong.

Cases are drawn here with klayout.db (synthetic, fast); the ring drawn by the real
guard_ring generator is checked in tests/test_primitives_guard_ring.py.
"""
import klayout.db as kdb
import pytest

from coxpump.verify import ring_check as rc

DBU = 0.001


def _box(cell, ly, lname, x1, y1, x2, y2):
    li = ly.layer(*rc.layer(lname))
    cell.shapes(li).insert(kdb.DBox(x1, y1, x2, y2))


def _ring(cell, ly, lname, x1, y1, x2, y2, w, gap_at=None):
    """A square ring of width w outside the box (x1,y1,x2,y2); gap_at cuts the bottom side."""
    reg = kdb.Region(kdb.DBox(x1 - w, y1 - w, x2 + w, y2 + w).to_itype(DBU))
    reg -= kdb.Region(kdb.DBox(x1, y1, x2, y2).to_itype(DBU))
    if gap_at is not None:
        reg -= kdb.Region(kdb.DBox(gap_at, y1 - w - 1, gap_at + 0.5, y1).to_itype(DBU))
    cell.shapes(ly.layer(*rc.layer(lname))).insert(reg)


def _conts(cell, ly, x1, y1, x2, y2, w, skip=()):
    """Contacts down the middle of each side of the ring, pitch 0.36."""
    li = ly.layer(*rc.layer("Cont"))
    mids = [(y1 - w / 2, "h"), (y2 + w / 2, "h"), (x1 - w / 2, "v"), (x2 + w / 2, "v")]
    for c, d in mids:
        lo, hi = ((x1 - w, x2 + w) if d == "h" else (y1 - w, y2 + w))
        t = lo + 0.1
        while t + 0.16 < hi - 0.1:
            x, y = (t, c - 0.08) if d == "h" else (c - 0.08, t)
            if not any(a <= x <= b for a, b in skip):
                cell.shapes(li).insert(kdb.DBox(x, y, x + 0.16, y + 0.16))
            t += 0.36


def make(tmp_path, *, ring=True, gap=False, gap_metal=False, gap_cont=False, clearance=1.0,
         implant="pSD", devices=True, name="case"):
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell("top")
    inner = ly.create_cell("guarded")
    if devices:
        _box(inner, ly, "Activ", 0, 0, 2.0, 1.0)
        _box(inner, ly, "GatPoly", 0.9, -0.2, 1.03, 1.2)
    top.insert(kdb.DCellInstArray(inner.cell_index(), kdb.DTrans(0, 0)))
    if ring:
        x1, y1, x2, y2 = -clearance, -0.2 - clearance, 2.0 + clearance, 1.2 + clearance
        w = 0.36
        g = 0.5 if gap else None
        _ring(top, ly, "Activ", x1, y1, x2, y2, w, gap_at=g)
        _ring(top, ly, "Metal1", x1, y1, x2, y2, w, gap_at=0.5 if (gap or gap_metal) else None)
        if implant == "pSD":
            _ring(top, ly, "pSD", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03, w + 0.06)
        elif implant == "mixed":
            _box(top, ly, "pSD", x1 - 1, y1 - 1, 0.5, y2 + 1)
        else:
            _box(top, ly, "NWell", x1 - w - 0.3, y1 - w - 0.3, x2 + w + 0.3, y2 + w + 0.3)
        _conts(top, ly, x1, y1, x2, y2, w, skip=[(-0.5, 2.5)] if gap_cont else ())
    path = tmp_path / f"{name}.gds"
    ly.write(str(path))
    return path


def test_good_ring_passes(tmp_path):
    r = rc.check(make(tmp_path), "guarded")
    assert r.ok, r.line()
    assert r.kind == "p"
    assert r.clearance_um == pytest.approx(1.0)


def test_n_ring_passes_and_kind_is_checked(tmp_path):
    g = make(tmp_path, implant="n")
    assert rc.check(g, "guarded", kind="n").ok
    r = rc.check(g, "guarded", kind="p")
    assert not r.ok and "p+ required" in r.line()


@pytest.mark.parametrize("kw, words", [
    (dict(ring=False), "missing"),
    (dict(gap=True), "broken"),
    (dict(gap_metal=True), "Metal1 strap"),
    (dict(gap_cont=True), "Cont gap"),
    (dict(clearance=0.3), "too close"),
    (dict(implant="mixed"), "implant mixed"),
])
def test_bad_ring_fails(tmp_path, kw, words):
    r = rc.check(make(tmp_path, **kw), "guarded")
    assert not r.ok
    assert words in r.line()


def test_cli_exit_status(tmp_path, capsys):
    assert rc.main([str(make(tmp_path, name="a")), "guarded"]) == 0
    assert "RING guarded: ok" in capsys.readouterr().out
    assert rc.main([str(make(tmp_path, ring=False, name="b")), "guarded"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_bad_input_one_line(tmp_path, capsys):
    with pytest.raises(rc.RingCheckError, match="around nothing"):
        rc.check(make(tmp_path, devices=False), "guarded")
    with pytest.raises(rc.RingCheckError, match="'nosuch' is not in"):
        rc.check(make(tmp_path), "nosuch")
    with pytest.raises(rc.RingCheckError, match="GDS file not found"):
        rc.check(tmp_path / "none.gds", "guarded")
    assert rc.main([str(tmp_path / "none.gds"), "guarded"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("error: ")


@pytest.mark.parametrize("clearance, ok", [(rc.DEFAULT_MIN_CLEARANCE_UM - 0.005, False),
                                           (rc.DEFAULT_MIN_CLEARANCE_UM, True)])
def test_clearance_gate_at_its_edge(tmp_path, clearance, ok):
    """One 5 nm grid step inside the minimum clearance fails; at the minimum it passes."""
    r = rc.check(make(tmp_path, clearance=clearance), "guarded")
    assert r.ok == ok, r.line()
    if not ok:
        assert "too close" in r.line()
