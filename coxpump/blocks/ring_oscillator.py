"""ring_oscillator: the current-starved ring with its threshold-referenced bias and enable.

Circuit: cells/ring_oscillator/ring_oscillator.sch, read through its CDL at generation
time (coxpump.blocks._pnr.elements), so every device size comes from the schematic and
a resize by the schematic's owner needs no change here.

Ports (subcircuit order): vdd vss en out, labelled on their Metal4 spines.

Floorplan (the shared builder `build_flat`, also used by relaxation_oscillator and
clock_source; nm, rows from y = 0):

        +--- one Metal5 sheet (bottom plates, all on vss) ---+
        |  [MIM C1]  [MIM C2]  [MIM C3] ... (top plates TM1) |   +-------------------+
        +-----||--------||--------||-------------------------+   |  rppd segments    |
           TM1 strap  TM1 strap  TM1 strap    climb band         |  (kit PCell, b=0) |
        +-----||--------||--------||--------------+---+          |  side by side,    |
        |  device rows: current mirrors first     | s |          |  joined head to   |
        |  (kit MOS PCells, each with its own     | p |          |  head on Metal1   |
        |  bulk tie), then the rest in netlist    | i |          |                   |
        |  order; routed by coxpump.blocks._pnr   | n |          |                   |
        +-----------------------------------------+-e-+          +-------------------+
          chain ends: Metal3 runs below the rows to their spines

Every capacitor of these cells has its bottom plate on vss, so one Metal5 sheet joined
to the vss spine by a Via4 (right of the MIMs) is the bottom plate of all of them.
A top plate's net has its Metal4 spine right under its MIM; the spine rises above the
rows into the climb band and comes up to TopMetal1 there, below the sheet.

The bias resistors (series chains of rppd) are drawn as straight segments of equal
length, cut so the cell comes out roughly square; see `_draw_chains` for why LVS and
the current see the same total length.

Antenna diodes: an input port that reaches only gates (en here and in
relaxation_oscillator; en and sel in clock_source) would be nine or more minimum gates on
long Metal3 tracks and a Metal4 spine with no diffusion to drain the charge while they
are etched (kit antenna deck, Ant.b: 200 x the gate area). The schematic carries the
kit's antenna diode dpantenna on it (cells/clock_source/gen_schematics.py), and the rows
take it like a MOS: its own n-well island with an n-well tie (coxpump.blocks._pnr.Block.diode),
its anode routed as a pin of the net.

Mirrors: the long-channel devices of one type that share a gate net sit side by side
in the first rows (same orientation, same surroundings). There are no dummies: each
device carries its own bulk tie, which sets its neighbourhood.
"""
from __future__ import annotations

import math

import klayout.db as kdb

from coxpump.blocks import _pnr
from coxpump.primitives._draw import pstr, snap
from coxpump.tech.rules import nm

DEFAULT = {"row_um": 0.0}
LVS_DEEP = False
CAP_GAP = 3000            # MIM to MIM: their TopMetal1 straps keep TM1.b (1.64) apart
STRAP_W = 1640            # TopMetal1 minimum width (TM1.a)
CLIMB = 1500              # rows' top to the climb pads


def check_params(params: dict) -> dict:
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    r = float(p["row_um"])
    if r != 0.0 and not 20.0 <= r <= 500.0:
        raise ValueError(f"parameter 'row_um' = {r} is outside 20..500 um (0: automatic)")
    return p


def _resistors(cell: str) -> list:
    """[('res', name, a, b, sub, w_nm, l_nm)] of the cell's own subcircuit in its CDL
    (coxpump.blocks._pnr.elements reads MOS and capacitors only)."""
    from coxpump.verify.netlist import netlist
    out, inside = [], False
    for line in netlist(cell, cdl=True).read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = f[1] == cell
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and f[0][0] in "Rr":
            kv = dict(x.split("=", 1) for x in f if "=" in x and not x.startswith("$"))
            if "$[rppd]" not in f:
                raise ValueError(f"{cell}: resistor {f[0]} is not an rppd; the layout draws rppd only")
            sub = next((x.split("=", 1)[1] for x in f if x.startswith("$SUB=")), "vss")
            if int(float(kv.get("b", 0))) != 0 or int(float(kv.get("m", 1))) != 1:
                raise ValueError(f"{cell}: resistor {f[0]}: the layout draws b=0, m=1 only")
            out.append(("res", f[0], f[1], f[2], sub, _pnr._um(kv["w"].replace("e-6", "u")),
                        _pnr._um(kv["l"].replace("e-6", "u"))))
    return out


def flat_elements(cell: str, prefix: str = "") -> tuple:
    """(ports, elements) of `cell` with every subcircuit instance expanded in place
    (the layout is flat; the LVS deck flattens the schematic's hierarchy to match).
    Inner nets of an expanded instance are renamed <instance>_<net>."""
    ports, elems = _pnr.elements(cell)
    elems = elems + _resistors(cell)
    out = []
    for e in elems:
        if e[0] != "sub":
            out.append(e)
            continue
        _, name, sub, nets = e
        sub_ports, sub_elems = flat_elements(sub)
        if len(sub_ports) != len(nets):
            raise ValueError(f"{cell}: instance {name} of {sub} has {len(nets)} nets for {len(sub_ports)} ports")
        tag = name.lower().lstrip("x")
        rename = dict(zip(sub_ports, nets))

        def r(n, rename=rename, tag=tag):
            return rename.get(n, f"{tag}_{n}")
        for se in sub_elems:
            if se[0] == "mos":
                k, nm_, kind, d, g, s, b, *size = se
                out.append((k, f"{nm_}_{tag}", kind, r(d), r(g), r(s), r(b), *size))
            elif se[0] == "cap":
                k, nm_, t, bt, *size = se
                out.append((k, f"{nm_}_{tag}", r(t), r(bt), *size))
            elif se[0] == "res":
                k, nm_, a, b, sb, *size = se
                out.append((k, f"{nm_}_{tag}", r(a), r(b), r(sb), *size))
            elif se[0] == "dio":
                k, nm_, model, a, c, *size = se
                out.append((k, f"{nm_}_{tag}", model, r(a), r(c), *size))
            else:
                raise ValueError(f"{cell}: element {se[1]} of {sub} is not a MOS, capacitor, resistor or diode")
    return ports, out


def build_flat(cell: str, row_um: float = 0.0, _open_drain: str = "") -> kdb.Layout:
    """Rows of devices plus a capacitor bank above them (see the module docstring).
    `_open_drain` (planted fault only): that MOS's drain is wired to nothing else."""
    ports, elems = flat_elements(cell)
    blk = _pnr.Block(cell)
    cv = blk.cv
    devs, caps, res = [], [], []
    for e in elems:
        if e[0] == "mos":
            _, name, kind, d, g, s, b, w, l, ng = e
            if name == _open_drain:
                d = f"{name}_open_drain"
            blk.mos(name, kind, w, l, ng, d, g, s, b)
            devs.append(name)
        elif e[0] == "cap":
            _, name, top, bot, w, l, m = e
            if bot != "vss":
                raise ValueError(f"{cell}: capacitor {name} has its bottom plate on {bot}; the layout expects vss")
            if not 1 <= m <= 16:
                raise ValueError(f"{cell}: capacitor {name} has m={m}; the layout draws m = 1..16")
            caps.append((name, top, w, l, m))
        elif e[0] == "res":
            res.append(e)
        elif e[0] == "dio":
            _, name, model, a, c, w, l = e
            if c != "vdd":
                raise ValueError(f"{cell}: diode {name} has its cathode on {c}; the layout draws p+ diodes "
                                 "in an n-well tied to vdd")
            blk.diode(name, model, w, l, a, c)
            devs.append(name)
        else:
            raise ValueError(f"{cell}: unexpected element {e[1]}")
    if _open_drain and _open_drain not in devs:
        raise ValueError(f"{cell}: no MOS {_open_drain} to open")
    top_nets = [c[1] for c in caps]
    if len(set(top_nets)) != len(top_nets):
        raise ValueError(f"{cell}: two capacitors share a top plate net; the layout expects one each")
    enc = nm("Mim_c")
    # capacitor bank: x of each MIM's lower left corner (m of them side by side for a
    # capacitor with m > 1, their top plates joined on TopMetal1), the first one clear
    # of the sheet's left edge
    cap_x, x = [], enc
    for _, _, w, _, m in caps:
        wx = max(w, STRAP_W)
        xs_ = []
        for _ in range(m):
            xs_.append(x + (wx - w) // 2)
            x += wx + CAP_GAP
        cap_x.append(xs_)
    bank_w = x - CAP_GAP + enc
    devs = _mirror_first(devs, [e for e in elems if e[0] == "mos"])
    widths = [blk.insts[n].extent.width() for n in devs]
    total = sum(widths)
    target = int(row_um * 1000) if row_um else max(bank_w, int(math.sqrt(total * 9000)))
    target = max(target, max(widths))
    rows, cur, cw = [], [], 0
    for n, w in zip(devs, widths):
        if cur and cw + w > target:
            rows.append(cur)
            cur, cw = [], 0
        cur.append(n)
        cw += w
    if cur:
        rows.append(cur)
    spine_x = {}
    for (name, top, w, l, m), xc in zip(caps, cap_x):
        spine_x[top] = snap(xc[0] + w // 2)
    chains = _chains(cell, res, elems)
    chain_ends = {n for c in chains for n in (c[0][2], c[-1][3])}
    row_w = max(sum(blk.insts[n].extent.width() for n in r) for r in rows)
    blk.place_and_route(rows, ports=set(ports) | {"vss"} | chain_ends, spine_x=spine_x, x0=0, y0=0,
                        spine_x0=max(row_w, bank_w) + 800)
    extend = {}
    y_c = blk.height + CLIMB
    for net in top_nets:
        xs = spine_x[net]
        extend.setdefault(net, []).append(y_c)
        cv.box("Via4", xs - 95, y_c - 95, xs + 95, y_c + 95)
        cv.box("Metal5", xs - 400, y_c - 400, xs + 400, y_c + 400)
        cv.box("TopVia1", xs - 210, y_c - 210, xs + 210, y_c + 210)
        cv.box("TopMetal1", xs - STRAP_W // 2, y_c - 820, xs + STRAP_W // 2, y_c + 820)
    # MIMs: their TopVia1 keeps MIM.e from the climb vias; the sheet keeps Metal5
    # spacing from the climb islands
    y_mim = y_c + 400 + nm("Mn_b") + enc + 200
    y_mim = max(y_mim, y_c + 210 + nm("Mim_e") + 100)
    u_max = 0
    for (name, top, w, l, m), xs_ in zip(caps, cap_x):
        for x0 in xs_:
            cv.device("cmim", {"w": pstr(w), "l": pstr(l)}, x0, y_mim)
        xs = spine_x[top]
        # the strap from the climb pad onto the top plate (centre of the MIM), on along
        # the row of MIMs of one capacitor
        yc = snap(y_mim + l // 2)
        cv.box("TopMetal1", xs - STRAP_W // 2, y_c, xs + STRAP_W // 2, yc + STRAP_W // 2)
        if m > 1:
            xe = snap(xs_[-1] + w // 2)
            cv.box("TopMetal1", xs - STRAP_W // 2, yc - STRAP_W // 2, xe + STRAP_W // 2, yc + STRAP_W // 2)
        u_max = max(u_max, l)
    sheet = kdb.Box(0, y_mim - enc, max(bank_w, blk.spine_x["vss"] + 600), y_mim + u_max + enc)
    cv.box("Metal5", sheet.left, sheet.bottom, sheet.right, sheet.top)
    # vss reaches the sheet beyond the MIMs (above the shorter ones or right of the bank)
    xv = blk.spine_x["vss"]
    yv = y_mim - enc + 400
    if any(x0 - 700 < xv < x0 + c[2] + 700 for c, xs_ in zip(caps, cap_x) for x0 in xs_):
        raise ValueError(f"internal: {cell}: the vss spine runs under a MIM")
    cv.box("Via4", xv - 95, yv - 95, xv + 95, yv + 95)
    extend.setdefault("vss", []).append(yv)
    # segments as tall as the rows and capacitors, or taller where the resistors
    # outweigh them, so that the cell comes out roughly square
    core_h = sheet.top - RES_Y
    area = sheet.right * core_h + sum(r[6] for c in chains for r in c) * RES_PITCH
    _draw_chains(blk, chains, extend, snap(max(MIN_SEG, core_h, math.isqrt(area))))
    blk.finish_spines(extend)
    for net in ports:
        blk.label(net)
    blk.flatten_devices()
    return blk.ly


def _mirror_first(devs: list, mos: list) -> list:
    """Device order for the rows: the current mirrors first, each mirror's devices (the
    long-channel devices of one type sharing a gate net: reference and outputs) side
    by side in the same orientation, so they share gradients and surroundings; then
    everything else in netlist order."""
    info = {e[1]: e for e in mos}
    longs = [e for e in mos if e[8] >= MIRROR_L]
    count = {}
    for e in longs:
        count[(e[2], e[4])] = count.get((e[2], e[4]), 0) + 1
    mirror = [n for n in devs if n in info and info[n][8] >= MIRROR_L and count[(info[n][2], info[n][4])] >= 2]
    mirror.sort(key=lambda n: (info[n][2], info[n][4], info[n][3] != info[n][4], devs.index(n)))
    chosen = set(mirror)
    return mirror + [n for n in devs if n not in chosen]


MIRROR_L = 1000           # nm: bias devices are long; the logic is at minimum length


RES_PITCH = 1350          # rppd to rppd: frames 0.9 wide, SalBlock spacing (Sal.b), pSD.b
RES_Y = -2000             # the resistors' bodies start here, below the rows
MIN_SEG = 50000           # shortest resistor segment drawn


def _segments(l_nm: int, longest: int) -> list:
    """l split into the fewest segments on the 5 nm grid, none longer than `longest`."""
    n = -(-l_nm // longest)
    q, r = divmod(l_nm // 5, n)
    if l_nm % 5:
        raise ValueError(f"internal: resistor length {l_nm} nm off the 5 nm grid")
    return [(q + (1 if i < r else 0)) * 5 for i in range(n)]


def _chains(cell: str, res: list, elems: list) -> list:
    """Series chains of resistors, in netlist order: each element's first net is the
    previous one's second. Inner nodes must belong to the two resistors alone."""
    chains = []
    for r in res:
        if r[4] != "vss":
            raise ValueError(f"{cell}: resistor {r[1]} has its body on {r[4]}; the layout expects vss")
        if chains and chains[-1][-1][3] == r[2]:
            chains[-1].append(r)
        else:
            chains.append([r])
    for c in chains:
        for a, b in zip(c, c[1:]):
            users = [e for e in elems if a[3] in e[2:] and e[0] != "res" or e[0] == "res" and a[3] in e[2:4]]
            if len(users) != 2:
                raise ValueError(f"{cell}: node {a[3]} between {a[1]} and {b[1]} has other connections")
    return chains


def _draw_chains(blk: _pnr.Block, chains: list, extend: dict, longest: int):
    """Each chain as a bank of straight rppd (kit PCell, b=0) side by side, right of the
    spines, joined head to head on Metal1 alternately at the bottom and the top. A
    resistor longer than `longest` (the height of the rows and capacitors) is drawn as
    equal segments in series: the LVS deck adds series resistors of one width up on both
    sides (its SERIES_RES option), and the rppd sheet is the same, so the chain's total
    length is what is compared and what sets the current (each extra head adds a
    contact resistance well under 0.1 % of these resistors). Its two
    end nets leave from their heads down on Metal2 to a Metal3 run below the rows, which
    meets the net's Metal4 spine (extended down to it)."""
    cv = blk.cv
    x = max(blk.spine_x.values()) + 2500
    y_run = RES_Y - 1500
    for chain in chains:
        heads = []
        segs = [(w, ls) for (_, _, _, _, _, w, l) in chain for ls in _segments(l, longest)]
        for i, (w, l) in enumerate(segs):
            _, dcell = cv.device("rppd", {"w": pstr(w), "l": pstr(l), "b": "0"}, x, RES_Y)
            m1 = sorted(cv.boxes(dcell, "Metal1"), key=lambda bx: bx.bottom)
            lo, hi = (bx.moved(x, RES_Y) for bx in (m1[0], m1[-1]))
            # a at the bottom for even i, at the top for odd i: neighbours meet head to head
            heads.append((lo, hi) if i % 2 == 0 else (hi, lo))
            x += max(RES_PITCH, dcell.bbox().width() + 450)
        for (_, out_prev), (in_next, _) in zip(heads, heads[1:]):
            cv.box("Metal1", out_prev.left, out_prev.bottom, in_next.right, in_next.top)
        for net, head in ((chain[0][2], heads[0][0]), (chain[-1][3], heads[-1][1])):
            if net not in blk.spine_x:
                raise ValueError(f"internal: resistor end {net} has no spine")
            hx = snap((head.left + head.right) // 2)
            hy = snap((head.bottom + head.top) // 2)
            cv.box("Via1", hx - 95, hy - 95, hx + 95, hy + 95)
            cv.box("Metal2", hx - 145, min(hy, y_run) - 145, hx + 145, max(hy, y_run) + 145)
            cv.box("Via2", hx - 95, y_run - 95, hx + 95, y_run + 95)
            sx = blk.spine_x[net]
            cv.box("Metal3", sx - 145, y_run - 145, hx + 145, y_run + 145)
            cv.box("Via3", sx - 95, y_run - 95, sx + 95, y_run + 95)
            extend.setdefault(net, []).append(y_run)
            y_run -= 700
        x += 2500


def generate(_open_drain: str = "", **params):
    """The layout. `_open_drain` names a MOS whose drain is left unwired (planted fault)."""
    p = check_params(params)
    return build_flat("ring_oscillator", float(p["row_um"]), _open_drain)
