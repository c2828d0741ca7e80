"""The batch DRC (coxpump.verify.drc_batch): several layouts checked by one run of the kit
deck, each marker attributed to the variant that holds it.

A planted error (in a copy of a layout, made here) fails its variant alone, as the first
and as the last variant of a batch, in the variant's top cell (per-rule counts equal to
its own run) and in a subcell (where the deck reports the marker in the subcell's
coordinates: found on the bar as placed). A missing layout, an unreadable results
database, a marker outside every variant, a batch past the deck's tiling threshold and a
variant that whole-chip rules would read (a seal ring) all fail."""
from __future__ import annotations

import klayout.db as kdb
import klayout.rdb as krdb
import pytest

from coxpump import env, layout
from coxpump.tech import layers
from coxpump.verify import drc_batch as B
from coxpump.verify.drc import drc

CELL = "inverter_driver"
SUB = "nmos_l0p13u_ng2_w1u"         # the driver's NMOS PCell at its default size


def _clean(tag: str):
    return layout.write(CELL, {}, env.build_dir("test", "drc_batch") / f"{tag}.gds")


def _planted(tag: str, cell: str):
    """A copy of the default driver with a Metal1 bar 0.10 um wide (M1.a asks 0.16) drawn
    in `cell`, left of everything else in that cell; returns (path, the bar in the cell's
    coordinates)."""
    ly = kdb.Layout()
    ly.read(str(_clean("source")))
    c = ly.cell(cell)
    box = c.bbox()
    bar = kdb.Box(box.left - 1500, box.bottom, box.left - 1400, box.bottom + 1000)
    c.shapes(ly.layer(*layers.gds_layer("Metal1.drawing"))).insert(bar)
    path = env.build_dir("test", "drc_batch") / f"{tag}.gds"
    ly.write(str(path))
    return path, bar


def _marker_boxes(tag: str, variant: str) -> list:
    """The boxes (um, top coordinates) of the markers.txt lines of one variant."""
    out = []
    for line in (env.BUILD / "drc" / tag / "markers.txt").read_text().splitlines():
        rule, who, _cell, at = line.split("\t")
        if who == variant:
            out.append((rule, kdb.DBox.from_s(at)))
    return out


def _placed_bar(tag: str, variant: str, cell: str, bar) -> kdb.DBox:
    """The planted bar in the batch's top coordinates, read from the batch GDS itself."""
    ly = kdb.Layout()
    ly.read(str(env.BUILD / "drc" / tag / f"{tag}.gds"))
    target = ly.cell(f"{variant}{B.SEP}{cell}")
    top = ly.cell(f"batch_{CELL}")
    it = top.begin_instances_rec()
    it.targeted = True
    it.targets = [target.cell_index()]
    boxes = []
    while not it.at_end():
        t = it.trans() * it.inst_trans()
        boxes.append(bar.transformed(t).to_dtype(ly.dbu))
        it.next()
    if target.cell_index() == top.cell_index() or not boxes:
        raise AssertionError(f"{target.name} is not placed in the batch")
    return boxes


def test_planted_error_in_the_first_variant_fails_it_alone():
    """The first variant is the planted fault `inverter_m1_space_cut` (a Metal1 island
    0.10 um from the 'in' bar, M1.b): its own run is the one tests/test_verify.py and
    `make faults` make of the same bytes, so holding the batch against it costs no run."""
    from coxpump.faults import foundation as F
    from coxpump.tech import gds
    planted = gds.write(F.plant_space_cut(F._layout()), env.build_dir("test", "drc_batch") / "first_planted.gds")
    tag = "test_drc_batch_first"
    got = B.drc_batch({"first": planted, "second": _clean("second"), "third": _clean("third")},
                      CELL, tag)
    assert got["second"] == 0 and got["third"] == 0, got
    assert got["first"] > 0, got
    assert (env.BUILD / "drc" / tag / "outside.txt").read_text() == ""
    # the same rules, the same counts as the planted layout checked by itself
    drc(planted, CELL, tag="test_drc_batch_first_alone")
    alone = (env.BUILD / "drc" / "test_drc_batch_first_alone" / "summary.txt").read_text()
    assert "M1.b" in alone and B.variant_summary(tag, "first").read_text() == alone


def test_planted_error_in_a_subcell_of_the_last_variant_fails_it_alone():
    """A Metal1 bar under the minimum width drawn in the NMOS subcell: the deck reports it
    in that cell's own coordinates, and it must land, in top coordinates, on the bar as
    placed in the batch."""
    planted, bar = _planted("last_planted", SUB)
    tag = "test_drc_batch_last"
    got = B.drc_batch({"first": _clean("first"), "second": _clean("second"), "last": planted},
                      CELL, tag)
    assert got["first"] == 0 and got["second"] == 0, got
    assert got["last"] > 0, got
    assert "M1.a" in B.variant_summary(tag, "last").read_text()
    assert (env.BUILD / "drc" / tag / "outside.txt").read_text() == ""
    markers = (env.BUILD / "drc" / tag / "markers.txt").read_text()
    assert f"last{B.SEP}{SUB}" in markers, markers        # reported in the subcell
    (where,) = _placed_bar(tag, "last", SUB, bar)
    assert any(rule == "M1.a" and box.overlaps(where) for rule, box in _marker_boxes(tag, "last"))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(env.SetupError, match="variant gone"):
        B.drc_batch({"here": _clean("here"), "gone": tmp_path / "nope.gds"}, CELL, "test_drc_batch_missing")


def test_bad_variant_names_refused():
    for bad in ("a__b", "_a", "a b", ""):
        with pytest.raises(ValueError, match="variant name"):
            B.assemble({bad: _clean("x")}, CELL, "batch")


def test_variant_with_a_seal_ring_refused(tmp_path):
    """Seal.l flags everything outside a seal ring: in a batch, every other variant."""
    ly = kdb.Layout()
    ly.read(str(_clean("source")))
    ly.top_cell().shapes(ly.layer(*layers.gds_layer("EdgeSeal.drawing"))).insert(kdb.Box(0, 0, 100, 100))
    sealed = tmp_path / "sealed.gds"
    ly.write(str(sealed))
    with pytest.raises(ValueError, match="EdgeSeal.drawing"):
        B.assemble({"a": _clean("a"), "sealed": sealed}, CELL, "batch")


def test_assembly_is_deterministic(tmp_path):
    """Same variants, same batch GDS byte for byte; every cell renamed by its variant."""
    v = {"a": _clean("a"), "b": _planted("b", SUB)[0]}
    one = B._write(B.assemble(v, CELL, "batch")[0], tmp_path / "one.gds").read_bytes()
    two = B._write(B.assemble(v, CELL, "batch")[0], tmp_path / "two.gds").read_bytes()
    assert one == two
    ly, placed = B.assemble(v, CELL, "batch")
    names = sorted(c.name for c in ly.each_cell())
    assert names == sorted(["batch"] + [f"{n}{B.SEP}{c}" for n in "ab" for c in
                                        (CELL, SUB, "pmos_l0p13u_ng2_w2u", "ptap1_l0p36u_w1p32u_tie",
                                         "ntap1_l0p52u_w1p32u_tie")])
    a, b = placed["a"][2], placed["b"][2]
    assert b.left - a.right >= B.GAP_UM / B.DBU_UM
    assert all(v % 1000 == 0 for n in placed for v in placed[n][:2])   # whole micrometres


def test_batch_past_the_tiling_threshold_refused(monkeypatch):
    assert B.tiling_threshold_um2() == 1e6          # read from the kit's main deck
    monkeypatch.setattr(B, "tiling_threshold_um2", lambda: 1000.0)
    with pytest.raises(ValueError, match="tiling threshold"):
        B.drc_batch({"a": _clean("a"), "b": _clean("b")}, CELL, "test_drc_batch_big")


def _zones():
    return {"a": kdb.DBox(-100, -100, 110, 110), "b": kdb.DBox(120, -100, 330, 110)}


def _rdb(tmp_path, markers) -> str:
    """A results database in the deck's form: top `batch`, a subcell `b__x` placed at
    (200, 0), markers [(cell, rule, DBox)]."""
    db = krdb.ReportDatabase("test")
    db.top_cell_name = "batch"
    top = db.create_cell("batch")
    sub = db.create_cell("b__x")
    sub.add_reference(krdb.RdbReference(kdb.DCplxTrans(200, 0), top.rdb_id()))
    cells = {"batch": top, "b__x": sub}
    for cell, rule, box in markers:
        cat = db.category_by_path(rule) or db.create_category(rule)
        db.create_item(cells[cell].rdb_id(), cat.rdb_id()).add_value(box)
    path = tmp_path / "test.lyrdb"
    db.save(str(path))
    return path


def test_markers_attributed_in_top_coordinates(tmp_path):
    path = _rdb(tmp_path, [("batch", "M1.a", kdb.DBox(0, 0, 1, 1)),
                           ("b__x", "M1.b", kdb.DBox(0, 0, 1, 1)),       # at (200, 0): b's
                           ("b__x", "M1.b", kdb.DBox(-150, 0, -149, 1))])  # at (50, 0): a's
    counts, outside, _ = B.tally([path], "batch", _zones())
    assert counts == {"a": {"M1.a": 1, "M1.b": 1}, "b": {"M1.b": 1}} and outside == []


def test_marker_outside_every_variant_fails_them_all(tmp_path):
    """A marker in the gap, one across two zones and one in a cell the database cannot
    place are the batch's own errors: counted in every variant, never dropped."""
    path = _rdb(tmp_path, [("batch", "M1.a", kdb.DBox(0, 0, 1, 1)),
                           ("batch", "NW.b", kdb.DBox(112, 0, 113, 1)),     # in the gap
                           ("batch", "X.a", kdb.DBox(100, 0, 150, 1))])     # across a and b
    counts, outside, lines = B.tally([path], "batch", _zones())
    assert len(outside) == 2 and counts["b"] == {}
    B.write_summaries(tmp_path, counts, outside, lines)
    assert B.single.total(tmp_path / "variants" / "a.txt") == 3
    assert B.single.total(tmp_path / "variants" / "b.txt") == 2
    assert f"{B.OUTSIDE}: 2" in (tmp_path / "variants" / "b.txt").read_text()


def test_marker_in_an_unplaced_cell_is_outside(tmp_path):
    db = krdb.ReportDatabase("test")
    db.top_cell_name = "batch"
    db.create_cell("batch")
    lost = db.create_cell("a__lost")                  # no reference to the top
    db.create_item(lost.rdb_id(), db.create_category("M1.a").rdb_id()).add_value(kdb.DBox(0, 0, 1, 1))
    path = tmp_path / "lost.lyrdb"
    db.save(str(path))
    counts, outside, _ = B.tally([path], "batch", _zones())
    assert len(outside) == 1 and counts == {"a": {}, "b": {}}


def test_unreadable_results_database_fails(tmp_path):
    bad = tmp_path / "broken.lyrdb"
    bad.write_text("<report-database><items><item>")
    with pytest.raises(env.SetupError, match="unreadable"):
        B.tally([bad], "batch", _zones())
