"""Drawing helpers shared by the primitive generators (klayout.db, coordinates in nm).

Kit devices come from coxpump.tech.pcell (the SG13_dev PCells, cached under build/);
layer numbers from coxpump.tech.layers and rule values from coxpump.tech.rules, both read
from the kit. Every coordinate handed to `Canvas` is an integer number of nm and is
checked to sit on the 5 nm manufacturing grid, so a generator that computes an off-grid
point fails loudly instead of writing an off-grid GDS.
"""
from __future__ import annotations

import klayout.db as kdb

from coxpump.tech import layers, pcell
from coxpump.tech.rules import GRID_NM, nm

# Metal -> (via below it, metal below it): the stack from Metal1 up to TopMetal1.
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def snap(v: float, grid: int = GRID_NM) -> int:
    """Round a length in nm to the manufacturing grid (down)."""
    return int(v // grid) * grid


def snap_up(v: float, grid: int = GRID_NM) -> int:
    return int(-(-v // grid)) * grid


def um_to_nm(name: str, v_um: float) -> int:
    """A parameter in um -> nm, refused off the 5 nm grid (ValueError naming it)."""
    n = v_um * 1000.0
    if abs(n - round(n)) > 1e-6 or round(n) % GRID_NM:
        raise ValueError(f"parameter '{name}' = {v_um} um is off the {GRID_NM} nm grid")
    return int(round(n))


def pstr(v_nm: int) -> str:
    """nm -> the PCell's string with unit ('1.5u')."""
    s = f"{v_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{s}u"


class Canvas:
    """One cell being drawn: boxes, kit devices, contacts, vias, labels."""

    def __init__(self, name: str):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._devices: dict = {}

    # ---- primitives ----
    def li(self, name: str) -> int:
        if "." not in name:
            name += ".drawing"
        return self.layout.layer(*layers.gds_layer(name))

    def box(self, lname: str, x0, y0, x1, y1, cell=None):
        for v in (x0, y0, x1, y1):
            if int(v) != v or int(v) % GRID_NM:
                raise ValueError(f"internal: {lname} box coordinate {v} nm off the {GRID_NM} nm grid")
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        (cell or self.cell).shapes(self.li(lname)).insert(kdb.Box(x0, y0, x1, y1))

    def region(self, lname: str, reg: kdb.Region, cell=None):
        (cell or self.cell).shapes(self.li(lname)).insert(reg)

    def label(self, metal: str, text: str, x: int, y: int, cell=None):
        """A port label on the metal's text purpose (x/25), which the LVS deck reads."""
        (cell or self.cell).shapes(self.li(f"{metal}.text")).insert(kdb.Text(text, kdb.Trans(int(x), int(y))))

    def device(self, kind: str, params: dict, x: int = 0, y: int = 0, tie: bool = False, cell=None,
               drop: tuple = ()):
        """Place a kit PCell (copied into this layout once); returns (instance, device cell).

        `drop` lists layers removed from the copy (e.g. a recognition layer); the copy is
        then renamed <pcell>_no_<layer> so it never clashes with the untouched PCell."""
        key = (kind, tuple(sorted(params.items())), tie, tuple(drop))
        if key not in self._devices:
            src_ly, src = pcell.load(kind, params, tie)
            name = src.name + "".join(f"_no_{d.replace('.', '_')}" for d in drop)
            dst = self.layout.create_cell(name)
            dst.copy_tree(src)
            for d in drop:
                li = self.layout.find_layer(*layers.gds_layer(d if "." in d else d + ".drawing"))
                if li is not None:
                    dst.clear(li)
            self._devices[key] = dst
        dcell = self._devices[key]
        inst = (cell or self.cell).insert(kdb.CellInstArray(dcell.cell_index(), kdb.Trans(int(x), int(y))))
        return inst, dcell

    def boxes(self, dcell, lname: str) -> list:
        """Merged boxes of one layer of a placed device cell, in the device's own frame."""
        li = self.layout.find_layer(*layers.gds_layer(lname if "." in lname else lname + ".drawing"))
        if li is None:
            return []
        reg = kdb.Region(dcell.begin_shapes_rec(li)).merged()
        return sorted((p.bbox() for p in reg.each()), key=lambda b: (b.left, b.bottom))

    def boundary(self, cell=None):
        """prBoundary over the cell, its bbox snapped outwards to the placement grid
        (coxpump.tech.grids: x on the Metal2 pitch, y on the Metal1 pitch), so that
        cells placed by their boundaries keep every neighbour's tracks aligned."""
        from coxpump.tech import grids
        g = grids.derivation()
        c = cell or self.cell
        b = c.bbox()
        self.box("prBoundary", grids.snap(b.left, g["place_x"], up=False), grids.snap(b.bottom, g["place_y"], up=False),
                 grids.snap(b.right, g["place_x"]), grids.snap(b.top, g["place_y"]), cell)

    # ---- contacts and vias ----
    def gate_contact(self, cx: int, cy: int, cell=None):
        """Poly contact: Cont, GatPoly pad (Cnt.d all round), Metal1 pad."""
        h = nm("Cnt_a") // 2
        p = h + nm("Cnt_d")
        self.box("Cont", cx - h, cy - h, cx + h, cy + h, cell)
        self.box("GatPoly", cx - p, cy - p, cx + p, cy + p, cell)
        m = h + nm("M1_c1")
        self.box("Metal1", cx - m, cy - m, cx + m, cy + m, cell)

    def cont_row(self, lname_metal: str, x0: int, x1: int, yc: int, cell=None) -> None:
        """A row of Cont (0.16, pitch 0.36) centred between x0 and x1 at height yc."""
        a, s = nm("Cnt_a"), nm("Cnt_b")
        n = max(1, (x1 - x0 + s) // (a + s))
        span = n * a + (n - 1) * s
        start = snap(x0 + (x1 - x0 - span) // 2)
        for i in range(n):
            x = start + i * (a + s)
            self.box("Cont", x, yc - a // 2, x + a, yc + a // 2, cell)

    def cont_col(self, y0: int, y1: int, xc: int, cell=None) -> None:
        a, s = nm("Cnt_a"), nm("Cnt_b")
        n = max(1, (y1 - y0 + s) // (a + s))
        span = n * a + (n - 1) * s
        start = snap(y0 + (y1 - y0 - span) // 2)
        for i in range(n):
            y = start + i * (a + s)
            self.box("Cont", xc - a // 2, y, xc + a // 2, y + a, cell)

    def via(self, lower: str, cx: int, cy: int, cell=None, pad: int = 0):
        """One via from `lower` to the metal above, centred, with square landing pads
        that meet the end enclosure on every side (so the wire may leave any way)."""
        vname = VIA_ABOVE[lower]
        upper = STACK[STACK.index(lower) + 1]
        if vname == "TopVia1":
            a, enc_lo, enc_hi = nm("TV1_a"), nm("TV1_c"), nm("TV1_d")
        else:
            # Square pads with the end enclosure (V1.c1 / Vn.c1, 0.05) on every side.
            a = nm("V1_a")
            enc_lo = enc_hi = nm("V1_c1") if lower == "Metal1" else nm("Vn_c1")
        h = a // 2
        self.box(vname, cx - h, cy - h, cx + h, cy + h, cell)
        lo = max(h + enc_lo, pad)
        hi = max(h + enc_hi, pad)
        self.box(lower, cx - lo, cy - lo, cx + lo, cy + lo, cell)
        self.box(upper, cx - hi, cy - hi, cx + hi, cy + hi, cell)

    def via_stack(self, lower: str, upper: str, cx: int, cy: int, cell=None):
        i0, i1 = STACK.index(lower), STACK.index(upper)
        for m in STACK[i0:i1]:
            self.via(m, cx, cy, cell)


def bbox_nm(cell) -> tuple:
    b = cell.bbox()
    return b.left, b.bottom, b.right, b.top
