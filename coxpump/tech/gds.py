"""Write laygo2 designs as GDS with klayout.db (laygo2's own gdspy exporter is not usable).

`to_layout(design, top)` turns a laygo2 Design (coordinates in nm = dbu 0.001 um) into a
klayout.db.Layout with one top cell:
  Rect          -> box on the kit layer of its [name, purpose]
  Pin           -> box on `<metal>.pin` (x/2) and the port label on `<metal>.text` (x/25),
                   which is where the kit LVS deck reads port names
  Text          -> text on its layer
  Instance      -> the kit PCell cell (from the build/pcell cache) merged in once and
                   placed with its transform (R0, R90, R180, R270, MX, MY) and array
  VirtualInstance (vias, contacts) -> its elements flattened into the top cell
`write(layout, path)` writes GDS with no timestamps: same design -> same bytes.
"""
from __future__ import annotations

import os
from pathlib import Path

import numpy as np

from coxpump import env
from coxpump.tech import layers, pcell

_TRANS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
          "MX": (0, True), "MY": (2, True)}


def _db():
    import klayout.db as db
    return db


def _trans(transform: str, x: int, y: int):
    db = _db()
    try:
        rot, mirror = _TRANS[transform]
    except KeyError:
        raise ValueError(f"transform '{transform}' is not one of {', '.join(_TRANS)}") from None
    return db.Trans(rot, mirror, int(x), int(y))


def _box(xy):
    xy = np.asarray(xy)
    x0, x1 = sorted((int(xy[0][0]), int(xy[1][0])))
    y0, y1 = sorted((int(xy[0][1]), int(xy[1][1])))
    return _db().Box(x0, y0, x1, y1)


class _Writer:
    def __init__(self, top_name: str):
        db = _db()
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top_name)
        self.cells: dict[str, int] = {}

    def layer(self, name_purpose) -> int:
        l, d = layers.gds_layer(name_purpose)
        return self.ly.layer(l, d)

    def rect(self, cell, r, offset=None):
        b = _box(r.xy)
        if offset is not None:
            b = b.transformed(offset)
        cell.shapes(self.layer(r.layer)).insert(b)

    def pin(self, p):
        db = _db()
        name, purpose = p.layer[0], p.layer[1]
        b = _box(p.xy)
        self.top.shapes(self.layer((name, "drawing"))).insert(b)
        self.top.shapes(self.layer((name, "pin"))).insert(b)
        label = p.netname or p.name
        self.top.shapes(self.layer((name, "text"))).insert(db.Text(label, db.Trans(b.center().x, b.center().y)))

    def text(self, t):
        db = _db()
        xy = np.asarray(t.xy).reshape(-1)[:2]
        self.top.shapes(self.layer(t.layer)).insert(db.Text(t.text, db.Trans(int(xy[0]), int(xy[1]))))

    def device_cell(self, cellname: str) -> int:
        if cellname in self.cells:
            return self.cells[cellname]
        from coxpump.tech.templates import _REGISTRY
        if cellname not in _REGISTRY:
            raise ValueError(f"instance of unknown cell '{cellname}' (not a coxpump.tech.templates device)")
        kind, params, tie = _REGISTRY[cellname]
        _, src = pcell.load(kind, params, tie)
        new = self.ly.create_cell(cellname)
        new.copy_tree(src)
        self.cells[cellname] = new.cell_index()
        return new.cell_index()

    def instance(self, inst):
        db = _db()
        ci = self.device_cell(inst.cellname)
        t = _trans(inst.transform, *np.asarray(inst.xy).reshape(-1)[:2])
        shape = inst.shape if inst.shape is not None else np.array([1, 1])
        nx, ny = int(shape[0]), int(shape[1])
        if nx * ny == 1:
            self.top.insert(db.CellInstArray(ci, t))
        else:
            px, py = (int(v) for v in inst.pitch)
            self.top.insert(db.CellInstArray(ci, t, db.Vector(px, 0), db.Vector(0, py), nx, ny))

    def virtual(self, vi):
        shape = vi.shape if vi.shape is not None else np.array([1, 1])
        pitch = vi.pitch if vi.pitch is not None else np.array([0, 0])
        x0, y0 = (int(v) for v in np.asarray(vi.xy).reshape(-1)[:2])
        for i in range(int(shape[0])):
            for j in range(int(shape[1])):
                t = _trans(vi.transform, x0 + i * int(pitch[0]), y0 + j * int(pitch[1]))
                for r in vi.native_elements.values():
                    self.rect(self.top, r, t)


def to_layout(design, top_name: str | None = None):
    """klayout.db.Layout of a laygo2 Design."""
    from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance

    w = _Writer(top_name or design.cellname)
    # Insertion order is the design's element order: deterministic.
    for _, obj in design.items():
        if isinstance(obj, VirtualInstance):
            w.virtual(obj)
        elif isinstance(obj, Instance):
            w.instance(obj)
        elif isinstance(obj, Pin):
            w.pin(obj)
        elif isinstance(obj, Rect):
            w.rect(w.top, obj)
        elif isinstance(obj, Text):
            w.text(obj)
    return w.ly


def write(layout, path) -> Path:
    """GDS without timestamps (byte-identical for the same layout)."""
    db = _db()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.gds2_libname = "coxpump"
    # written aside and renamed into place: pytest's workers and `make spec` write the
    # same cell's GDS at once, and a reader must never see half of one
    tmp = env.aside_path(path)
    layout.write(str(tmp), opts)
    os.replace(tmp, path)
    return path
