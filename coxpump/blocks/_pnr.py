"""Row placer and channel router for the pump's digital and switch cells (klayout.db, nm).

Instances are the kit's standard cells (copied from $PDK_ROOT at run time, kept as
instances so LVS matches them against the kit's standard-cell CDL) and single MOS
devices drawn here (`mos`: the kit PCell with a gate bar and its own bulk tie; `diode`:
the kit's antenna diode dpantenna in its own n-well with its tie; both flattened into the
block at the end). Every instance sits in a row; above each row runs a
routing channel.

Routing, one layer per direction:
  Metal1  the cells' own pins (std-cell pins 8/2, the devices' stripes, gate bar, tie)
  Metal2  a vertical stub from each pin (one Via1 on the pin) up into the row's channel;
          stubs of one row sit on distinct x, at least STUB_PITCH apart
  Metal3  horizontal channel tracks, one segment per net and row (interval packing)
  Metal4  vertical spines joining a net's segments across rows; a spine's x is free
          (Metal4 crosses rows and tracks of other nets without touching them), so a
          caller can put one under a capacitor's bottom plate and climb there.
Nets on a single row with no spine are joined by their track alone.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field

import klayout.db as kdb

from coxpump import env
from coxpump.primitives._draw import Canvas, pstr, snap, snap_up
from coxpump.tech.rules import nm

STUB_PITCH = 410          # Metal2 stubs: 0.20 wide + Mn.b 0.21
TRACK_PITCH = 480         # Metal3 tracks (0.20 wide, Via3 pads 0.29 stay clear of the next)
SPINE_PITCH = 560
TAP_EXTRA = 900           # a device's bulk tie runs this far left of its active
W = 200                   # Metal2..Metal4 wire width (Via 0.19 + 2 x Mn.c 0.005)
ROW_GAP = 1900            # cell extent to cell extent of two rows: NW.b1 1.8 between wells
STD_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STD_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


@dataclass
class Inst:
    name: str
    cell: kdb.Cell
    pins: dict                      # pin -> kdb.Region (Metal1, cell frame)
    conns: dict                     # pin -> net
    extent: kdb.Box                 # placement box (cell frame)
    flatten: bool = False
    trans: kdb.Trans = field(default_factory=kdb.Trans)


@functools.lru_cache(maxsize=1)
def _std_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(env.kit_file(STD_GDS)))
    return ly


class Block:
    def __init__(self, name: str):
        self.cv = Canvas(name)
        self.ly = self.cv.layout
        self.insts: dict[str, Inst] = {}
        self._std: dict[str, tuple] = {}
        self._mos: dict = {}
        self.spine_x: dict[str, int] = {}
        self.spines: dict[str, list] = {}      # net -> [ymin, ymax] after routing
        self._patches: list = []               # (row, Metal1 box in the row's frame)
        self.labels: list = []

    # ---- instances ------------------------------------------------------------------
    def std(self, name: str, cell: str, conns: dict):
        """A kit standard cell; conns: {pin: net} with the cell's pin names (A, Y, VDD ...)."""
        if cell not in self._std:
            src_ly = _std_layout()
            src = src_ly.cell(cell)
            if src is None:
                raise env.SetupError(f"standard cell {cell} not in the kit's {STD_GDS}")
            dst = self.ly.create_cell(cell)
            dst.copy_tree(src)
            pins = {}
            pin_li = self.ly.find_layer(8, 2)
            txt_li = self.ly.find_layer(8, 25)
            reg = kdb.Region(dst.shapes(pin_li)).merged()
            for s in dst.shapes(txt_li).each():
                if s.is_text():
                    p = s.text.trans.disp
                    hit = reg.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                    pins[s.text.string] = hit
            pr = kdb.Region(dst.begin_shapes_rec(self.ly.find_layer(189, 4))).bbox()
            ext = kdb.Box(pr.left, dst.bbox().bottom, pr.right, dst.bbox().top)
            self._std[cell] = (dst, pins, ext)
        dst, pins, ext = self._std[cell]
        missing = set(conns) - set(pins)
        if missing:
            raise ValueError(f"{name}: {cell} has no pin {sorted(missing)[0]}")
        self.insts[name] = Inst(name, dst, pins, conns, ext)

    def mos(self, name: str, kind: str, w_nm: int, l_nm: int, ng: int, d: str, g: str, s: str, b: str):
        """One MOS with a gate bar above and its bulk tie below. kind: the kit PCell
        (nmos, pmos, nmosHV, pmosHV) or the netlist's name (hv_nmos, hv_pmos)."""
        kind = {"hv_nmos": "nmosHV", "hv_pmos": "pmosHV"}.get(kind, kind)
        key = (kind, w_nm, l_nm, ng)
        if key not in self._mos:
            self._mos[key] = self._mos_cell(*key)
        cell, pins, ext = self._mos[key]
        conns = {"g": g, "b": b}
        for k in pins:
            if k.startswith("sd"):
                conns[k] = s if int(k[2:]) % 2 == 0 else d
        self.insts[name] = Inst(name, cell, pins, conns, ext, flatten=True)

    def diode(self, name: str, model: str, w_nm: int, l_nm: int, a: str, c: str):
        """An antenna diode: the kit PCell dpantenna (p+ in an n-well; anode `a`, the net it
        protects) in its own n-well island with an n-well tie below it, like a PMOS: the
        cathode `c` is the well, tied to that net (vdd)."""
        if model != "dpantenna":
            raise ValueError(f"{name}: diode model {model}: the layout draws dpantenna only")
        key = ("dpantenna", w_nm, l_nm)
        if key not in self._mos:
            self._mos[key] = self._diode_cell(w_nm, l_nm)
        cell, pins, ext = self._mos[key]
        self.insts[name] = Inst(name, cell, pins, {"a": a, "b": c}, ext, flatten=True)

    def _diode_cell(self, w_nm, l_nm):
        cv = self.cv
        cell = self.ly.create_cell(f"dpantenna_w{w_nm}_l{l_nm}")
        tap_h = 520                     # ntap1 l >= 0.52 (its nBuLay, NBL.a)
        y_act = tap_h + 480             # as a PMOS over its tie
        _, dcell = cv.device("dpantenna", {"w": pstr(w_nm), "l": pstr(l_nm)}, 0, y_act, cell=cell)
        act = cv.boxes(dcell, "Activ")[0].moved(0, y_act)
        tap_x = act.left - TAP_EXTRA
        _, tcell = cv.device("ntap1", {"w": pstr(act.width() + TAP_EXTRA), "l": pstr(tap_h)}, tap_x, 0,
                             tie=True, cell=cell)
        tap_m1 = kdb.Region(cv.boxes(tcell, "Metal1")[0].moved(tap_x, 0))
        # the anode's Metal1 (the PCell's 0.16 square on its contact) widened to take a
        # Via1 and to the Metal1 minimum area (M1.d), as a MOS stripe
        cm = kdb.Region([b.moved(0, y_act) for b in cv.boxes(dcell, "Metal1")]).bbox()
        c = snap((cm.left + cm.right) // 2)
        h = max(act.height(), snap_up(90000 / 220) + 20)
        yc = snap((act.bottom + act.top) // 2)
        pad = kdb.Box(c - 110, yc - h // 2, c + 110, yc + h // 2)
        cv.box("Metal1", pad.left, pad.bottom, pad.right, pad.top, cell)
        # one well over the tie and the diode (the PCell's own well is the diode's + 0.31)
        cv.box("NWell", tap_x - 400, -400, act.right + 400, act.top + 400, cell)
        pins = {"a": kdb.Region(pad), "b": tap_m1}
        bb = cell.bbox()
        m = 900
        ext = kdb.Box(bb.left - m, bb.bottom - m, bb.right + m, max(bb.top, pad.top + 300) + m)
        return cell, pins, ext

    def _mos_cell(self, kind, w_nm, l_nm, ng):
        cv = self.cv
        cname = f"{kind}_w{w_nm}_l{l_nm}_ng{ng}"
        cell = self.ly.create_cell(cname)
        is_n = kind.startswith("nmos")
        tap_h = 360 if is_n else 520
        y_tap = 0
        y_act = tap_h + 480
        _, dcell = cv.device(kind, {"w": pstr(w_nm), "l": pstr(l_nm), "ng": str(ng)}, 0, y_act, cell=cell)
        act0 = cv.boxes(dcell, "Activ")[0]
        act = act0.moved(0, y_act)
        stripes = sorted((b.moved(0, y_act) for b in cv.boxes(dcell, "Metal1")
                          if b.bottom <= act0.top and b.top >= act0.bottom), key=lambda b: b.left)
        gates = [b.moved(0, y_act) for b in cv.boxes(dcell, "GatPoly")]
        tap_kind = "ptap1" if is_n else "ntap1"
        # the tie reaches TAP_EXTRA left of the device: its stub clears the stripes' stubs
        tap_x = act.left - TAP_EXTRA
        _, tcell = cv.device(tap_kind, {"w": pstr(act.width() + TAP_EXTRA), "l": pstr(tap_h)}, tap_x, y_tap,
                             tie=True, cell=cell)
        tap_m1 = kdb.Region(cv.boxes(tcell, "Metal1")[0].moved(tap_x, y_tap))
        # gate bar above the stripes: poly up from every finger, a contact each, a Metal1
        # bar reaching STUB_PITCH beyond the last stripe (room for the gate's own stub)
        y_g = act.top + nm("M1_b") + 145 + 40
        for gb in gates:
            cv.box("GatPoly", gb.left, gb.top - 10, gb.right, y_g, cell)
            cv.gate_contact(snap((gb.left + gb.right) // 2), y_g, cell)
        gx0 = snap((gates[0].left + gates[0].right) // 2)
        bar_x1 = max(s.right for s in stripes) + STUB_PITCH + 200
        cv.box("Metal1", gx0 - 145, y_g - 145, bar_x1, y_g + 145, cell)
        # stripes widened to take a Via1 (0.16 -> 0.22: V1.c on both sides)
        pins = {}
        for i, sb in enumerate(stripes):
            c = snap((sb.left + sb.right) // 2)
            # a short finger's stripe is stretched down to the Metal1 minimum area (M1.d)
            short = max(0, snap_up(90000 / 220) + 20 - sb.height())
            wide = kdb.Box(c - 110, sb.bottom - short, c + 110, sb.top)
            cv.box("Metal1", wide.left, wide.bottom, wide.right, wide.top, cell)
            pins[f"sd{i}"] = kdb.Region(wide)
        pins["g"] = kdb.Region(kdb.Box(gx0 - 145, y_g - 145, bar_x1, y_g + 145))
        pins["b"] = tap_m1
        top = y_g + 300
        if not is_n:
            cv.box("NWell", tap_x - 400, y_tap - 400, max(act.right, bar_x1) + 400, act.top + 400, cell)
        bb = cell.bbox()
        m = 500 if is_n else 900
        ext = kdb.Box(bb.left - m, min(bb.bottom, y_tap) - m, max(bb.right, bar_x1) + m, max(bb.top, top) + m)
        return cell, pins, ext

    # ---- placement and routing --------------------------------------------------------
    def place_and_route(self, rows: list[list[str]], ports: set = frozenset(), spine_x: dict | None = None,
                        x0: int = 0, y0: int = 0, spine_x0: int | None = None):
        """Place `rows` (bottom-up lists of instance names) from (x0, y0) and route every net.

        Channel k runs below row k (channel len(rows) above the last row); a pin's stub goes
        up to the channel above its row or, when that is blocked by another pin of the row,
        down to the one below. Nets found in several channels, in `ports` or given a
        `spine_x` get a Metal4 spine."""
        spine_x = dict(spine_x or {})
        nrow = len(rows)
        # 1. x placement and stubs, each row in its own frame (row bottom at y = 0)
        row_stubs = []                     # per row: [(net, x, y_via, up)]
        row_h = []
        for row in rows:
            x = x0
            h = 0
            for n in row:
                inst = self.insts[n]
                inst.trans = kdb.Trans(x - inst.extent.left, -inst.extent.bottom)
                h = max(h, inst.extent.height())
                x += inst.extent.width()
            row_h.append(h)
            # (x, y_lo, y_hi) of the stubs so far
            taken = []
            stubs = []
            m1 = kdb.Region()
            for n in row:
                inst = self.insts[n]
                li = self.ly.find_layer(8, 0)
                m1 += kdb.Region(inst.cell.begin_shapes_rec(li)).transformed(inst.trans)
            self._m1_row = m1.merged()
            self._row_index = len(row_stubs)
            reqs, rails = [], {}
            for n in row:
                inst = self.insts[n]
                for pin, net in sorted(inst.conns.items()):
                    reg = inst.pins[pin].transformed(inst.trans)
                    if pin in ("VDD", "VSS"):
                        rails.setdefault((pin, net), []).append((reg, f"{n}.{pin}"))
                    else:
                        reqs.append((reg.bbox().width(), f"{n}.{pin}", net, reg))
            boxes = {what: reg.bbox() for _, what, _, reg in reqs}
            for _, what, net, reg in sorted(reqs, key=lambda r: (r[0], r[1])):
                boxes.pop(what)
                px, py, up = self._via_spot(reg, taken, h, what, others=list(boxes.values()))
                stubs.append((net, px, py, up))
            for (pin, net), regs in sorted(rails.items()):
                for reg, what in regs:
                    try:
                        px, py, up = self._via_spot(reg, taken, h, what, prefer_up=(pin == "VDD"))
                    except ValueError:
                        continue
                    stubs.append((net, px, py, up))
                    break
                else:
                    raise ValueError(f"internal: no free via spot on the {pin} rail of a row")
            row_stubs.append(stubs)
        # 2. which channel each stub reaches. A channel has two groups of tracks: the
        # lower for the up-stubs of the row below, the upper for the down-stubs of the
        # row above, so the two rows' stubs never share a stretch of Metal2; a net with
        # segments in both groups (or in several channels) is joined by its spine.
        chan_segs = [dict() for _ in range(nrow + 1)]       # (group, net) -> (lo, hi)
        for k, stubs in enumerate(row_stubs):
            for net, px, py, up in stubs:
                c, grp = (k + 1, 0) if up else (k, 1)
                lo, hi = chan_segs[c].get((grp, net), (px, px))
                chan_segs[c][(grp, net)] = (min(lo, px), max(hi, px))
        count = {}
        for segs in chan_segs:
            for _, net in segs:
                count[net] = count.get(net, 0) + 1
        spined = sorted({n for n, c in count.items() if c > 1} | set(ports) | set(spine_x))
        widths = [sum(self.insts[n].extent.width() for n in row) for row in rows]
        sx = spine_x0 if spine_x0 is not None else x0 + max(widths) + 800
        for n in spined:
            if n not in spine_x:
                spine_x[n] = sx
                sx += SPINE_PITCH
        self.spine_x = spine_x
        chan_track = []
        for segs in chan_segs:
            for key in segs:
                if key[1] in spine_x:
                    lo, hi = segs[key]
                    segs[key] = (min(lo, spine_x[key[1]]), max(hi, spine_x[key[1]]))
            where = {}
            base = 0
            for grp in (0, 1):
                ends: list[int] = []
                items = sorted(((k, v) for k, v in segs.items() if k[0] == grp), key=lambda kv: (kv[1][0], kv[0][1]))
                for key, (lo, hi) in items:
                    for i, end in enumerate(ends):
                        if end + 300 <= lo - 400:
                            ends[i] = hi + 400
                            where[key] = base + i
                            break
                    else:
                        ends.append(hi + 400)
                        where[key] = base + len(ends) - 1
                base += len(ends)
            chan_track.append((where, base))
        # 3. y placement: channel 0, row 0, channel 1, row 1, ...
        chan_y0, row_y = [], []
        y = y0
        for k in range(nrow + 1):
            chan_y0.append(y + 500)
            y = y + 500 + max(chan_track[k][1] - 1, 0) * TRACK_PITCH + 1300
            if k < nrow:
                row_y.append(y)
                y += row_h[k]
        self.height = y
        # 4. draw
        track_ys: dict[str, list] = {}
        for k, row in enumerate(rows):
            for n in row:
                inst = self.insts[n]
                inst.trans = kdb.Trans(inst.trans.disp.x, inst.trans.disp.y + row_y[k])
                self.cv.cell.insert(kdb.CellInstArray(inst.cell.cell_index(), inst.trans))
        for c, segs in enumerate(chan_segs):
            where, _ = chan_track[c]
            for key, (lo, hi) in segs.items():
                net = key[1]
                yt = chan_y0[c] + where[key] * TRACK_PITCH
                self.cv.box("Metal3", lo - 400, yt - W // 2, hi + 400, yt + W // 2)
                track_ys.setdefault(net, []).append(yt)
        for k, stubs in enumerate(row_stubs):
            for net, px, py, up in stubs:
                c, grp = (k + 1, 0) if up else (k, 1)
                yt = chan_y0[c] + chan_track[c][0][(grp, net)] * TRACK_PITCH
                yv = py + row_y[k]
                self._via_min("Via1", px, yv)
                self.cv.box("Metal2", px - W // 2, min(yv, yt) - 145, px + W // 2, max(yv, yt) + 145)
                self._via_min("Via2", px, yt)
        for k, b in self._patches:
            self.cv.box("Metal1", b.left, b.bottom + row_y[k], b.right, b.top + row_y[k])
        self._m1_row = None
        for net, xs in spine_x.items():
            ys = track_ys.get(net, [])
            if not ys:
                continue
            for yt in ys:
                self._via_min("Via3", xs, yt)
            self.spines[net] = [min(ys), max(ys)]
        return self

    def finish_spines(self, extend: dict | None = None):
        """Draw the Metal4 spines, each from its lowest to its highest point (tracks and
        the caller's extra points in `extend`: {net: [y, ...]})."""
        for net, (a, b) in self.spines.items():
            ys = [a, b] + list((extend or {}).get(net, []))
            xs = self.spine_x[net]
            lo, hi = min(ys), max(ys)
            if hi - lo < 800:
                hi = lo + 800
            self.cv.box("Metal4", xs - W // 2, lo - 145, xs + W // 2, hi + 145)

    def _via_min(self, via: str, x: int, y: int):
        a = nm("V1_a") // 2
        self.cv.box(via, x - a, y - a, x + a, y + a)

    _m1_row = None
    _row_index = 0

    def _via_spot(self, reg: kdb.Region, taken: list, row_h: int, what: str, prefer_up: bool = True,
                  others: list = ()) -> tuple:
        """A Via1 spot on a Metal1 pin (a 0.21 x 0.29 box inside it: V1.c, V1.c1) whose
        stub, up to the row top or down to its bottom, keeps STUB_PITCH from every stub
        taken so far in the row. Returns (x, y, up) and records the stub in `taken`."""
        bb = reg.bbox()
        cxm = (bb.left + bb.right) // 2
        xs = sorted(range(snap_up(bb.left + 105), bb.right - 104, 5), key=lambda v: (abs(v - cxm), v))
        ys = sorted(range(snap_up(bb.bottom + 105), bb.top - 104, 5),
                    key=lambda v: (abs(v - (bb.bottom + bb.top) // 2), v))
        dirs = (True, False) if prefer_up else (False, True)
        # first try stubs that pass over no other pin of the row (that pin keeps its way out)
        obst = None
        if self._m1_row is not None:
            obst = self._m1_row - self._m1_row.interacting(reg)
        passes = [(True, d, False) for d in dirs] + [(False, d, False) for d in dirs] + \
                 [(True, d, True) for d in dirs] + [(False, d, True) for d in dirs]
        for avoid, up, patch in passes:
            for x in xs:
                near = [t for t in taken if abs(x - t[0]) < STUB_PITCH]
                for y in ys[::4] + ys:
                    lo, hi = (y - 300, row_h + 5000) if up else (-5000, y + 300)
                    if any(t[1] < hi and lo < t[2] for t in near):
                        continue
                    # a stub that leaves another pin no x of its own (its via range lies
                    # within STUB_PITCH of this stub) and crosses it in y would shut it in
                    if avoid and any(o.left + 105 - STUB_PITCH < x < o.right - 105 + STUB_PITCH
                                     and o.bottom < hi and lo < o.top and self._shut(o, taken + [(x, lo, hi)])
                                     for o in others):
                        continue
                    boxes = [kdb.Box(x - 105, y - 145, x + 105, y + 145), kdb.Box(x - 145, y - 105, x + 145, y + 105)]
                    fits = [(kdb.Region(b) - reg).is_empty() for b in boxes]
                    if not any(fits) and patch and obst is not None:
                        # a small Metal1 patch around the via, clear (M1.b) of every
                        # other Metal1 of the row
                        for b in boxes:
                            if obst.interacting(kdb.Region(b.enlarged(nm("M1_b") - 1, nm("M1_b") - 1))).is_empty():
                                self._patches.append((self._row_index, b))
                                fits = [True]
                                break
                    if any(fits):
                        taken.append((x, lo, hi))
                        return x, y, up
        raise ValueError(f"internal: no free via spot on pin {what}")

    @staticmethod
    def _shut(o: kdb.Box, stubs: list) -> bool:
        """True when the stubs crossing pin box `o` leave it no x for its own stub."""
        free = [(o.left + 105, o.right - 105)]
        for sx, slo, shi in stubs:
            if not (o.bottom < shi and slo < o.top):
                continue
            nxt = []
            for a, b in free:
                if sx - STUB_PITCH >= a:
                    nxt.append((a, min(b, sx - STUB_PITCH)))
                if sx + STUB_PITCH <= b:
                    nxt.append((max(a, sx + STUB_PITCH), b))
            free = [(a, b) for a, b in nxt if a <= b]
        return not free

    def label(self, net: str, metal: str = "Metal4"):
        if net not in self.spines:
            raise ValueError(f"internal: net {net} has no spine to label")
        self.cv.label(metal, net, self.spine_x[net], self.spines[net][0])

    def flatten_devices(self):
        """Flatten the MOS device cells into the block (std cells stay instances)."""
        flat = {i.cell.cell_index() for i in self.insts.values() if i.flatten}
        for inst in list(self.cv.cell.each_inst()):
            if inst.cell_index in flat:
                inst.flatten()
        for ci in flat:
            c = self.ly.cell(ci)
            if c is not None and c.parent_cells() == 0:
                c.prune_cell()


def std_cdl_text() -> str:
    return env.kit_file(STD_CDL).read_text(errors="replace")


def _um(text: str) -> int:
    t = text.strip().lower()
    mult = {"u": 1000, "n": 1, "m": 1e6}
    if t[-1] in mult:
        return round(float(t[:-1]) * mult[t[-1]])
    return round(float(t) * 1e9)


@functools.lru_cache(maxsize=1)
def std_ports() -> dict:
    """{std cell: [pin, ...]} in the order of the kit's CDL subcircuits."""
    out = {}
    for line in std_cdl_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            f = line.split()
            out[f[1]] = f[2:]
    return out


def elements(cell: str) -> tuple:
    """(ports, [element]) of a cell's CDL (from its schematic). Elements:
    ('std', name, cell, {pin: net}), ('mos', name, kind, d, g, s, b, w_nm, l_nm, ng),
    ('cap', name, top, bot, w_nm, l_nm, m), ('dio', name, model, anode, cathode, w_nm, l_nm),
    ('sub', name, subckt, [nets]),
    ('tap', name, model, tie, well, area_um2, perim_um) for a kit tap (ntap1/ptap1, an R
    line with the tap model: the placers have none, so a caller that meets one refuses it).
    Other R lines (rppd) are left to the caller (ring_oscillator reads them itself)."""
    from coxpump.verify.netlist import netlist
    text = netlist(cell, cdl=True).read_text()
    lines, cur = [], None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, out, inside = [], [], False
    for line in lines:
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt" and f[1] == cell:
            ports, inside = f[2:], True
            continue
        if f[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kv = dict(x.split("=", 1) for x in f if "=" in x)
        pos = [x for x in f if "=" not in x]
        if f[0][0] in "Mm":
            kind = "nmos" if "nmos" in pos[5] else "pmos"
            if "_hv_" in pos[5]:
                kind = "hv_" + kind
            out.append(("mos", f[0], kind, pos[1], pos[2], pos[3], pos[4], _um(kv["w"]), _um(kv["l"]),
                        int(kv.get("ng", 1))))
        elif f[0][0] in "Dd":
            out.append(("dio", f[0], pos[3], pos[1], pos[2], _um(kv["w"]), _um(kv["l"])))
        elif f[0][0] in "Cc":
            out.append(("cap", f[0], pos[1], pos[2], _um(kv["w"]), _um(kv["l"]), int(kv.get("m", 1))))
        elif f[0][0] in "Rr" and "tap" in pos[3].lower():
            out.append(("tap", f[0], pos[3], pos[1], pos[2], float(kv["A"]) * 1e12, float(kv["P"]) * 1e6))
        elif f[0][0] in "Xx":
            sub = pos[-1]
            nets = pos[1:-1]
            if sub in std_ports():
                out.append(("std", f[0], sub, dict(zip(std_ports()[sub], nets))))
            else:
                out.append(("sub", f[0], sub, nets))
    return ports, out


def lvs_netlist(cell: str):
    """build/netlist/<cell>_lvs.cdl: the cell's CDL from its schematic followed by the kit's
    standard-cell subcircuits (read from $PDK_ROOT at run time)."""
    from coxpump.verify.netlist import netlist
    out = env.build_dir("netlist") / f"{cell}_lvs.cdl"
    out.write_text(netlist(cell, cdl=True).read_text() + "\n" + std_cdl_text())
    return out
