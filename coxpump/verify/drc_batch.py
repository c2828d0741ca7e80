"""One kit DRC run for many layouts: `drc_batch(variants, cell, tag) -> {variant: errors}`.

Each start of the kit deck (run_drc.py: the main tables, antenna, sg13g2_maximal, three
`klayout -b` starts) costs about 20 s of one core on any cell, however small: deck
start-up and per-rule overhead, not geometry. A size sweep of one primitive is therefore
checked as one layout: every variant placed side by side under one new top cell, one run
of the full deck (the options of `drc()`: antenna on, density off), and every marker of
the results database attributed to the variant that holds it.

Why the variants cannot see each other:
  * GAP_UM of empty field lies between any two variants' bounding boxes. The longest
    distance a rule of the deck measures is LBE.d (150 um, backside etch to seal ring);
    the ones that reach across empty field around drawn devices are far shorter (LU.a
    and LU.b: a tie within 20 um; Slt.c: 30 um). No shape, merged polygon, hole or net
    of the kit deck's connectivity then spans two variants (the substrate aside: below).
  * The offsets are whole micrometres, so every vertex keeps its place on the 5 nm grid
    (off-grid and angle rules see what they saw alone), and variants are only moved,
    never rotated or mirrored.
  * The main deck switches its filler tables to tiles (`en_tiles`) above a layout extent
    it names; the batch's extent is held below that figure, read from the deck itself,
    so a batch runs the same rules as each variant alone (ValueError otherwise).
  * The substrate: the deck derives PWell from the layout extent (`CHIP`), so in a batch
    it is one region around all the variants, where alone it ended at each cell's edge.
    The rules that read it (ptap, nact_fet and PWell and-ings; NW.b1, NBL.b..f on its
    nets) compare shapes a few micrometres apart inside one variant, so they see the same
    shapes. A marker drawn on the whole extent would span every zone: it counts against
    every variant (below), never for none. `tests/test_drc_batch.py` holds a planted
    variant's per-rule counts against its own run.
  * Density rules stay off (as for every cell in `drc()`): they are a finished tile's.
  * Whole-chip rules would see the batch as one chip: Seal.l (nothing outside the seal
    ring: every other variant would be), Seal.m (one seal ring per chip), Pad.m (one
    pad kind per chip) and the npn emitter counts per chip. A variant that draws a layer
    they read (CHIP_LEVEL_LAYERS) is refused: check it alone with `drc()`.

Cell names: each variant's cells are renamed `<variant>__<cell>` before they are copied
in, so no two variants share a cell even where their PCells are the same bytes; a marker
in any cell below the top then belongs to one variant, and the deck works on the same
hierarchy as alone (deep mode: per cell, as it ran on the variant by itself).

Attribution: the deck runs in deep mode and may report a marker in a subcell's own
coordinates (the results database's item names the cell; the cell's references give the
transformation to the top). Every marker is taken to top coordinates through every
reference of its cell, and its bounding box must lie inside exactly one variant's zone:
the variant's placed bounding box grown by half the gap. A marker in no zone (or with no
position, or a cell the database cannot place) is an error of the batch itself: it is
counted in every variant's result (it may be any variant's) and listed in `outside.txt`,
never dropped. A variant counts an item once however many instances of its cell it has,
as `drc()` counts the items of a run.

Run folder build/drc/<tag>/: the batch GDS `<tag>.gds` with the deck's results database
and logs, `placement.txt` (variant, source, offset, zone), `markers.txt` (every marker,
its rule, variant and box in top coordinates), `outside.txt`, and per variant
`variants/<variant>.txt` in the format of drc()'s summary.txt (`rule: count`). The result
goes through coxpump.verify.cache like drc(): the key is the batch GDS (so every
variant's bytes, names and offsets), the options and both runners' sources.
"""
from __future__ import annotations

import os
import re
import shutil
import threading
from pathlib import Path

from coxpump import env
from coxpump.verify import cache, drc as single
from coxpump.verify._common import run_dir

GAP_UM = 200
DBU_UM = 0.001
_STEP = 1000                     # offsets in dbu: whole micrometres
_NAME = re.compile(r"[A-Za-z0-9]+(_[A-Za-z0-9]+)*")
SEP = "__"                       # a variant name never holds it: see _check_names
OUTSIDE = "outside every variant"
# the layers the deck's whole-chip rules read (seal ring, bump and pillar pads, HBT
# emitter windows): a batch holding them is not each variant checked alone
CHIP_LEVEL_LAYERS = ("EdgeSeal.drawing", "EdgeSeal.boundary", "dfpad.pillar", "dfpad.sbump",
                     "Passiv.pillar", "Passiv.sbump", "EmWind.drawing", "EmWiHV.drawing")


def _check_names(names) -> None:
    if not names:
        raise ValueError("drc_batch: no variants")
    for n in names:
        if not isinstance(n, str) or not _NAME.fullmatch(n):
            raise ValueError(f"drc_batch: variant name {n!r} must be letters/digits in words "
                             f"joined by single underscores")


def tiling_threshold_um2() -> float:
    """The layout extent above which the main deck runs its filler tables in tiles."""
    deck = env.kit_file(f"{single.DECK_DIR}/ihp-sg13g2.drc").read_text(errors="replace")
    m = re.search(r"en_tiles\s*=\s*chip_area\s*>\s*([0-9_.]+)\.um2", deck)
    if not m:
        raise env.SetupError("kit DRC deck: no `en_tiles = chip_area > N.um2` line "
                             "(the batch cannot keep below the deck's tiling threshold)")
    return float(m.group(1).replace("_", ""))


def _refuse_chip_level(src, vtop, name: str) -> None:
    from coxpump.tech import layers
    for lname in CHIP_LEVEL_LAYERS:
        li = src.find_layer(*layers.gds_layer(lname))
        if li is not None and not vtop.begin_shapes_rec(li).at_end():
            raise ValueError(f"drc_batch: variant {name} draws {lname}, which the deck's "
                             f"whole-chip rules read: check it alone with drc()")


def _source(value, cell: str):
    """(GDS path, top cell) of a variant given as a path or as (path, top cell)."""
    if isinstance(value, (tuple, list)):
        path, top = value
        return Path(path), str(top)
    return Path(value), cell


def assemble(variants: dict, cell: str, top: str):
    """The batch layout and its placements {variant: (dx, dy, placed box)} in dbu.

    Variants are laid out left to right in the order given, bottoms at y = 0."""
    import klayout.db as kdb
    _check_names(list(variants))
    ly = kdb.Layout()
    ly.dbu = DBU_UM
    batch = ly.create_cell(top)
    gap = int(round(GAP_UM / DBU_UM))
    x = 0
    placed = {}
    for name, value in variants.items():
        path, vcell = _source(value, cell)
        if not path.is_file():
            raise env.SetupError(f"drc_batch: layout of variant {name} not found: {path}")
        src = kdb.Layout()
        src.read(str(path))
        if abs(src.dbu - DBU_UM) > 1e-12:
            raise ValueError(f"drc_batch: {path} has dbu {src.dbu}, not {DBU_UM}")
        if not src.has_cell(vcell):
            raise env.SetupError(f"drc_batch: {path} has no cell {vcell}")
        vtop = src.cell(vcell)
        box = vtop.bbox()
        if box.empty():
            raise ValueError(f"drc_batch: cell {vcell} of {path} is empty")
        _refuse_chip_level(src, vtop, name)
        # the variant's cells only: other top cells in its file are not checked alone either
        keep = set(vtop.called_cells()) | {vtop.cell_index()}
        for ci in sorted(keep):
            c = src.cell(ci)
            c.name = f"{name}{SEP}{c.name}"
        dx = -(-(x - box.left) // _STEP) * _STEP
        dy = -(-(-box.bottom) // _STEP) * _STEP
        target = ly.create_cell(vtop.name)
        target.copy_tree(vtop)
        batch.insert(kdb.CellInstArray(target.cell_index(), kdb.Trans(dx, dy)))
        moved = box.moved(dx, dy)
        placed[name] = (dx, dy, moved)
        x = moved.right + gap
    names = [c.name for c in ly.each_cell()]
    if len(set(names)) != len(names) or any(
            c.name != top and SEP not in c.name for c in ly.each_cell()):
        raise ValueError(f"drc_batch: cell names clash in the batch: {sorted(names)}")
    return ly, placed


def _write(ly, path: Path) -> Path:
    import klayout.db as kdb
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.gds2_libname = "coxpump"
    opts.write_context_info = False
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path), opts)
    return path


def _zones(placed: dict):
    """{variant: zone (DBox, um)}: the placed box grown by half the gap."""
    import klayout.db as kdb
    half = GAP_UM / 2
    return {n: kdb.DBox(b.left * DBU_UM - half, b.bottom * DBU_UM - half,
                        b.right * DBU_UM + half, b.top * DBU_UM + half)
            for n, (_, _, b) in placed.items()}


def _value_box(v):
    """The bounding box (um) of a marker's geometric value; None for a value without one."""
    import klayout.db as kdb
    if v.is_box():
        return v.box()
    if v.is_polygon():
        return v.polygon().bbox()
    if v.is_edge_pair():
        return v.edge_pair().bbox()
    if v.is_edge():
        return v.edge().bbox()
    if v.is_path():
        return v.path().bbox()
    if v.is_text():
        p = v.text().trans.disp
        return kdb.DBox(p.x, p.y, p.x, p.y)
    return None


def _to_top(rdb, cell_id: int, top_name: str, depth: int = 0):
    """Every transformation (DCplxTrans) from the results database cell `cell_id` to the
    top; an empty list when the database does not say how the cell sits in the top."""
    import klayout.db as kdb
    c = rdb.cell_by_id(cell_id)
    if c is None:
        return []
    if c.name() == top_name:
        return [kdb.DCplxTrans()]
    if depth > 64:              # a reference loop: the database is broken
        return []
    out = []
    for ref in c.each_reference():
        for up in _to_top(rdb, ref.parent_cell_id, top_name, depth + 1):
            out.append(up * ref.trans)
    return out


def attribute(lyrdb: Path, top: str, zones: dict):
    """({variant: {rule: count}}, outside list, marker lines) for one results database."""
    import klayout.rdb as krdb
    rdb = krdb.ReportDatabase("")
    try:
        rdb.load(str(lyrdb))
    except Exception as e:   # noqa: BLE001  any reader error: the run is unreadable
        raise env.SetupError(f"DRC results database unreadable: {lyrdb} ({e})") from None
    # the same count two ways: the file's items as the XML reader sees them (drc()'s way)
    if rdb.num_items() != sum(single.violations(lyrdb).values()):
        raise env.SetupError(f"DRC results database {lyrdb}: {rdb.num_items()} items read, "
                             f"{sum(single.violations(lyrdb).values())} in the file")
    counts: dict = {n: {} for n in zones}
    outside: list[str] = []
    lines: list[str] = []
    for item in rdb.each_item():
        cat = rdb.category_by_id(item.category_id())
        rule = (cat.path() if cat is not None else "?").strip().strip("'")
        cell = rdb.cell_by_id(item.cell_id())
        cname = cell.qname() if cell is not None else "?"
        boxes = [b for b in (_value_box(v) for v in item.each_value()) if b is not None]
        transes = _to_top(rdb, item.cell_id(), top)
        owners: set = set()
        where = []
        ok = bool(boxes) and bool(transes)
        for t in transes:
            for b in boxes:
                tb = b.transformed(t)
                where.append(tb)
                holders = [n for n, z in zones.items() if z.contains(tb.p1) and z.contains(tb.p2)]
                if len(holders) != 1:
                    ok = False
                else:
                    owners.add(holders[0])
        span = where[0] if where else None
        for w in where[1:]:
            span = span + w
        at = f"{span}" if span is not None else "no position"
        if not ok:
            outside.append(f"{rule} in {cname} at {at}")
            lines.append(f"{rule}\t{OUTSIDE}\t{cname}\t{at}")
            continue
        for n in sorted(owners):
            counts[n][rule] = counts[n].get(rule, 0) + 1
        lines.append(f"{rule}\t{','.join(sorted(owners))}\t{cname}\t{at}")
    return counts, outside, lines


def tally(dbs, top: str, zones: dict):
    """Every results database of a run attributed: ({variant: {rule: count}}, outside, lines)."""
    counts: dict = {n: {} for n in zones}
    outside: list[str] = []
    lines: list[str] = []
    for db in dbs:
        c, o, ls = attribute(db, top, zones)
        for n in zones:
            for rule, v in c[n].items():
                counts[n][rule] = counts[n].get(rule, 0) + v
        outside += o
        lines += ls
    return counts, outside, lines


def write_summaries(d: Path, counts: dict, outside: list, lines: list) -> None:
    """markers.txt, outside.txt and variants/<variant>.txt (`rule: count`; a marker no
    variant holds is in every variant's file: it may be any variant's)."""
    (d / "markers.txt").write_text("".join(line + "\n" for line in lines))
    (d / "outside.txt").write_text("".join(line + "\n" for line in outside))
    (d / "variants").mkdir(exist_ok=True)
    for n, rules in counts.items():
        text = [f"{k}: {v}\n" for k, v in sorted(rules.items())]
        if outside:
            text.append(f"{OUTSIDE}: {len(outside)}\n")
        (d / "variants" / f"{n}.txt").write_text("".join(text))


def _run(variants: dict, cell: str, tag: str, top: str, stage: Path, placed: dict, zones: dict, k: str) -> None:
    d = run_dir("drc", tag)
    gds = d / f"{tag}.gds"
    shutil.move(str(stage), gds)
    (d / "placement.txt").write_text("".join(
        f"{n}\t{_source(variants[n], cell)[0]}\toffset {dx * DBU_UM:g},{dy * DBU_UM:g} um"
        f"\tzone {zones[n]}\n" for n, (dx, dy, _) in placed.items()))
    dbs, code, seconds = single.run_deck(single.deck_command(gds, d, top, density=False), d, f"DRC batch {tag}")
    counts, outside, lines = tally(dbs, top, zones)
    found = sum(sum(c.values()) for c in counts.values()) + len(outside)
    if code not in (0, 1) or (code == 1 and found == 0):
        raise env.SetupError(f"DRC batch {tag} failed to run (exit {code}, log {d / 'run.log'})")
    write_summaries(d, counts, outside, lines)
    cache.store(k, d, seconds)


def variant_summary(tag: str, name: str) -> Path:
    """The `rule: count` file of one variant of the batch run `tag`."""
    return env.BUILD / "drc" / tag / "variants" / f"{name}.txt"


def drc_batch(variants: dict, cell: str, tag: str) -> dict:
    """{variant: violations} of the full kit deck (antenna on, density off, as `drc()`)
    over the layouts `variants` ({name: GDS path, or (GDS path, top cell)}; the top cell
    is `cell` unless given), checked in one run. A variant's count holds its own markers
    plus every marker of the batch that no variant holds; per variant `rule: count` in
    build/drc/<tag>/variants/<name>.txt."""
    names = list(variants)
    _check_names(names)
    top = f"batch_{cell}" if SEP not in cell else "batch"
    ly, placed = assemble(variants, cell, top)
    extent = ly.cell(top).dbbox()
    limit = tiling_threshold_um2()
    if extent.area() >= limit:
        raise ValueError(f"drc_batch {tag}: the batch extent {extent.area():.0f} um2 reaches the "
                         f"deck's tiling threshold {limit:.0f} um2: split the variants into "
                         f"smaller batches")
    # the assembled GDS is written aside first (its content is the key); a name of this
    # process and thread's own, so runs of the same batch side by side never share it
    stage = env.build_dir("drc") / f".{tag}.{os.getpid()}.{threading.get_ident()}.batch.gds"
    _write(ly, stage)
    folder = env.BUILD / "drc" / tag
    zones = _zones(placed)
    k = cache.key("drc_batch", {"gds": stage},
                  {"top": top, "variants": names, "gap_um": GAP_UM, "density": False,
                   "antenna": True, "drc_runner": cache.file_digest(Path(single.__file__))},
                  single.DECK_DIR, Path(__file__))
    with cache.exclusive(k):
        if cache.fetch(k, folder):
            stage.unlink()
        else:
            _run(variants, cell, tag, top, stage, placed, zones, k)
    out = {}
    for n in names:
        f = variant_summary(tag, n)
        if not f.exists():
            raise env.SetupError(f"DRC batch {tag}: no result for variant {n} ({f})")
        out[n] = single.total(f)
    return out
