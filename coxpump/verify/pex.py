"""`make pex CELL=name`: extracted netlist of a cell for the benches' pex view.

Two engines:

* `pex_netlist(cell)` (what `make pex` and the benches use): the kit's own LVS deck
  (run_lvs.py, the sign-off deck; the layout must match) extracts the devices as drawn
  (W, L, AS/AD/PS/PD, merged fingers, MIM w/l, rppd l, antenna diodes' A/P, tap A/P: the kit's
  ntap1 subcircuit with the resistance its xschem symbol gives), then every net's wiring
  capacitance to the substrate is added from its drawn shapes: area and perimeter of
  the net on GatPoly (outside the gates) and Metal1..TopMetal2, times IHP's per-layer
  substrate area/fringe capacitances (SUBSTRATE_CAP_AF). That is C-only, lumped to
  ground: no wire resistance, no net-to-net coupling (a net's capacitance over a lower
  metal is counted as to substrate, which overstates the total slightly rather than
  missing it). Why not klayout-pex here: its bundled LVS deck lags the kit's and fails
  on the blocks (an extra `sub!` port on pump_stage and mim_array, std cells), while the
  kit deck matches every block. Kit standard cells stay calls of the kit's SPICE
  subcircuits (their parasitics are the kit's characterisation, not ours): the pin
  order of each call is mapped by pin name onto the kit's subcircuit. Sub-blocks
  (pump_stage inside charge_pump) keep their names, with their extracted contents: the
  file is self-contained, so a bench includes it instead of the schematic's netlist,
  never beside it. The top subcircuit keeps the schematic's name and port order. Output build/pex/<cell>.spice; run folder build/lvs/pex_<cell>/.

  Python API: `pex_netlist(cell) -> Path`; `without_wiring`, `pump_state00` and
  `osc_frequency` are the short re-simulations that tests/test_pex_blocks.py compares
  with the schematic.

* `pex(gds, cdl, cell)`: klayout-pex (KPEX/2.5D engine, RC), kept for the small
  primitives where its LVS works (inverter_driver):

Writes build/pex/<name>.spice: the cell as a subcircuit with its extracted R and C and
the kit device calls (X... sg13_lv_nmos ...), in the SCHEMATIC's port order, so a bench
swaps it for the schematic netlist without other change. Run folder build/pex/<name>/.
Python API: `pex(gds, cdl, cell) -> Path`.

klayout-pex needs Python >= 3.12, so it lives in its own venv (.pex-venv, made by
`make pex-venv`, which `make`, `make test` and `make pex` call). It runs its own LVS
(bundled deck) to find the nets, then the 2.5D analytical engine: wire resistance of
the metals and poly, area/fringe/side coupling capacitance. Known limits upstream:
wells carry no resistance; its bundled LVS deck lags the kit's (the kit deck's LVS is
the sign-off, coxpump.verify.lvs).
"""
from __future__ import annotations

import math
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from coxpump import env
from coxpump.tech import taps
from coxpump.verify import cache
from coxpump.verify._common import cell_gds, cli, run_dir

PEX_VENV = env.REPO / ".pex-venv"


def kpex_exe() -> Path:
    exe = PEX_VENV / "bin" / "kpex"
    if not exe.exists():
        raise env.SetupError("klayout-pex not installed: .pex-venv/bin/kpex missing (run `make pex-venv`)")
    return exe


def _ports(netlist_text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist_text, re.I | re.M)
    if not m:
        raise env.SetupError(f"no .subckt {cell} in the netlist")
    return m.group(1).split()


def pex(gds, cdl, cell: str, tag: str | None = None) -> Path:
    """Extract `cell` from `gds` (nets matched against `cdl`); return build/pex/<tag or cell>.spice."""
    gds, cdl = Path(gds), Path(cdl)
    for p in (gds, cdl):
        if not p.exists():
            raise env.SetupError(f"extraction input not found: {p}")
    exe = kpex_exe()
    name = tag or cell
    out = env.build_dir("pex") / f"{name}.spice"
    version = sorted(p.name for p in PEX_VENV.glob("lib/python*/site-packages/klayout_pex-*.dist-info"))
    k = cache.key("kpex", {"gds": gds, "cdl": cdl}, {"cell": cell, "klayout-pex": version}, None, Path(__file__))
    with cache.exclusive(k):
        if not cache.fetch(k, env.BUILD / "pex" / name):
            _kpex(exe, gds, cdl, cell, name, k)
        env.copy_atomic(env.BUILD / "pex" / name / f"{cell}.spice", out)
    return out


def _kpex(exe: Path, gds: Path, cdl: Path, cell: str, name: str, k: str) -> None:
    d = run_dir("pex", name)
    raw = d / f"{cell}_kpex.spice"
    cmd = [str(exe), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds.resolve()),
           "--schematic", str(cdl.resolve()), "--cell", cell, "--2.5D", "--mode", "RC",
           "--out-dir", str(d / "out"), "-o", str(raw), "--threads", "1"]
    log = d / "kpex.log"
    with open(log, "w") as fh, env.slot():
        t0 = time.monotonic()
        proc = subprocess.run(cmd, cwd=d, env=env.tool_env(), stdout=fh, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - t0
    if proc.returncode != 0 or not raw.exists():
        raise env.SetupError(f"klayout-pex failed on {cell} (exit {proc.returncode}, log {log})")
    text = raw.read_text()
    want = _ports(cdl.read_text(), cell)
    have = _ports(text, cell)
    if sorted(want) != sorted(have):
        lvs_note = (" (klayout-pex's own LVS did not match: its bundled deck lags the kit's)"
                    if "Netlists don't match" in log.read_text(errors="replace") else "")
        raise env.SetupError(f"extracted ports of {cell} {have} differ from the schematic's {want}{lvs_note}; log {log}")
    text = re.sub(rf"^(\.subckt\s+{re.escape(cell)}\s+)[^\n]*$", lambda m: m.group(1) + " ".join(want),
                  text, count=1, flags=re.I | re.M)
    text = re.sub(r"^\*+\s*Date:.*\n", "", text, flags=re.M)   # no run date: same input, same file
    (d / f"{cell}.spice").write_text(text)
    cache.store(k, d, seconds)


# IHP SG13G2 per-layer capacitance to substrate (area aF/um2, perimeter aF/um): the
# process stack's figures as given in klayout-pex's ihp-sg13g2 technology
# (process_parasitics.capacitance.substrates), which quotes IHP's layer stack.
SUBSTRATE_CAP_AF = {
    "GatPoly": (87.433, 44.537), "Metal1": (35.015, 39.585), "Metal2": (18.18, 34.798),
    "Metal3": (11.994, 31.352), "Metal4": (8.948, 29.083), "Metal5": (7.136, 27.527),
    "TopMetal1": (5.649, 37.383), "TopMetal2": (3.233, 31.175),
}
DRAWN_LAYER = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
               "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
STD_PREFIX = "sg13g2_"
MIN_CAP_F = 1e-17          # nets below 0.01 fF get no capacitor
STD_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def _layer_map(l2n, gds: Path) -> dict:
    """Which of the deck's (unnamed, derived) net layers carries each drawn layer: the one
    whose shapes coincide best with the drawing (GatPoly maps to poly outside the gates)."""
    import klayout.db as db
    ly = l2n.internal_layout()
    top = l2n.internal_top_cell()
    src = db.Layout()
    src.read(str(gds))
    stop = src.cell(top.name) or src.top_cell()
    regs = {}
    for li in l2n.layer_indexes():
        r = db.Region(top.begin_shapes_rec(li))
        if not r.is_empty():
            regs[li] = r.merged()
    out = {}
    for name, (lay, dt) in DRAWN_LAYER.items():
        lidx = src.find_layer(lay, dt)
        if lidx is None:
            continue
        g = db.Region(stop.begin_shapes_rec(lidx)).merged()
        if g.is_empty():
            continue
        score = {li: (r & g).area() / max(1, (r | g).area()) for li, r in regs.items()}
        best = max(score, key=score.get)
        if score[best] < 0.5:
            raise env.SetupError(f"pex: no extracted layer matches drawn {name} (best overlap {score[best]:.2f})")
        out[name] = best
    assert ly.dbu > 0
    return out


def net_caps(lvsdb: Path, gds: Path) -> dict:
    """{(circuit, net name): capacitance to substrate in F} for every net of every
    non-standard-cell circuit, from the area and perimeter of its own shapes."""
    import klayout.db as db
    l2n = db.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    dbu = l2n.internal_layout().dbu
    layers = _layer_map(l2n, gds)
    caps = {}
    for circ in l2n.netlist().each_circuit():
        if circ.name.startswith(STD_PREFIX):
            continue
        for net in circ.each_net():
            c_af = 0.0
            for name, li in layers.items():
                r = l2n.shapes_of_net(net, l2n.layer_by_index(li), False).merged()
                if r.is_empty():
                    continue
                ca, cp = SUBSTRATE_CAP_AF[name]
                c_af += ca * r.area() * dbu * dbu + cp * r.perimeter() * dbu
            caps[(circ.name, net.expanded_name())] = c_af * 1e-18
    return caps


def _clean(name: str) -> str:
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def schematic_names(lvsdb: Path) -> dict:
    """{(circuit, layout net or instance name): the schematic's name} from the LVS
    cross-reference, so the pex netlist's nets and sub-block instances carry the names the
    benches probe (xdut.n2, xdut.xs1.na, xdut.xckar.t1 ...). Instances get an X prefix."""
    import klayout.db as db
    l2n = db.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    xref = l2n.xref()
    names = {}
    for cp in xref.each_circuit_pair():
        lay = cp.first()
        if lay is None or lay.name.startswith(STD_PREFIX) or cp.second() is None:
            continue
        for np in xref.each_net_pair(cp):
            if np.first() is not None and np.second() is not None:
                names[(lay.name, np.first().expanded_name())] = _clean(np.second().expanded_name())
        for sp in xref.each_subcircuit_pair(cp):
            if sp.first() is not None and sp.second() is not None:
                names[(lay.name, "X" + sp.first().expanded_name())] = "X" + _clean(sp.second().expanded_name()).upper()
    return names


def _std_ports() -> dict:
    ports = {}
    for line in env.kit_file(STD_SPICE).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            f = line.split()
            ports[f[1]] = f[2:]
    return ports


def _cards(text: str) -> list[str]:
    cards: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def _node(n: str) -> str:
    n = n.replace("\\", "")
    return "n_" + n[1:] if n.startswith("$") else n


def _params(fields: list[str]) -> dict:
    return {k.lower(): v for k, v in (f.split("=", 1) for f in fields if "=" in f)}


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
RES_SEGMENT_M = 500e-6     # longest resistor segment written as one model instance


def _si(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", v)
    if not m:
        raise env.SetupError(f"pex: value '{v}' in the extracted netlist not understood")
    return float(m.group(1)) * _SI[m.group(2)]


def _resistor(name: str, a: str, b: str, bulk: str, model: str, p: dict) -> list[str]:
    """The deck merges a series chain of rppd segments into one long device; one lumped
    instance puts half of the chain's capacitance to substrate on each end (on a bias
    node that changed the ring's start-up), so it is written as a chain of equal segments
    of at most RES_SEGMENT_M, which keeps the resistance and spreads the capacitance."""
    length = _si(p["l"])
    n = max(1, math.ceil(length / RES_SEGMENT_M - 1e-9))
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, n)] + [b]
    return [f"XD{name}{'' if n == 1 else f'_s{i}'} {nodes[i]} {nodes[i + 1]} {bulk} {model} w={p['w']} "
            f"l={length / n * 1e6:.6g}u b={p.get('b', '0')} m={p.get('m', '1')}" for i in range(n)]


def _diode(name: str, a: str, c: str, model: str, p: dict) -> str:
    """An extracted diode (kit deck: A and P of the junction as drawn) as a call of the kit's
    subcircuit, which takes l and w: the rectangle with that area and perimeter."""
    area = _si(p["a"]) * 1e12          # um2
    half = _si(p["p"]) * 1e6 / 2       # w + l, um
    disc = half * half - 4 * area
    if disc < -1e-6 * half * half:
        raise env.SetupError(f"pex: diode {name}: A={p['a']} P={p['p']} is no rectangle")
    w = (half + math.sqrt(max(disc, 0.0))) / 2
    m = p.get("m", "1")
    return f"XD{name} {a} {c} {model} l={area / w:.6g}u w={w:.6g}u" + ("" if float(m) == 1 else f" m={m}")


def to_spice(extracted: Path, caps: dict, cell: str, ports: list[str], names: dict | None = None) -> str:
    """The kit deck's extracted netlist as ngspice text with the kit device subcircuits,
    the wiring capacitances and the top in the schematic's port order."""
    std = _std_ports()
    names = names or {}

    def node(circ: str, n: str) -> str:
        n = n.replace("\\", "")
        return names.get((circ, n), _node(n))

    defs: dict[str, list[str]] = {}
    order: list[str] = []
    for card in _cards(extracted.read_text()):
        f = card.split()
        if f[0].upper() == ".SUBCKT":
            cur = f[1]
            defs[cur] = [n for n in f[2:]]
            order.append(cur)
    out = [f"* {cell}: extracted by the kit LVS deck, wiring C to substrate (coxpump.verify.pex)"]
    cur = None
    body: list[str] = []
    for card in _cards(extracted.read_text()):
        f = card.split()
        key = f[0].upper()
        if key == ".SUBCKT":
            cur = f[1]
            body = []
            continue
        if cur is None or cur.startswith(STD_PREFIX):
            if key == ".ENDS":
                cur = None
            continue
        if key == ".ENDS":
            pins = ports if cur == cell else [node(cur, n) for n in defs[cur]]
            if cur == cell:
                have = {node(cur, n).lower() for n in defs[cur]}
                extra = sorted(have - set(ports))
                if extra:
                    raise env.SetupError(f"pex: extracted ports of {cell} {extra} are not in the schematic's {ports}")
                # a schematic port with no labelled shape (LVS accepted it: e.g. a bulk
                # reached only through the substrate) stays a port with no connection inside
                for n in sorted(set(ports) - have):
                    body.append(f"* port {n}: no shape in the layout")
            k = 0
            for (circ, net), c in sorted(caps.items()):
                if circ == cur and c >= MIN_CAP_F and net.lower() not in ("0", "gnd"):
                    k += 1
                    body.append(f"Cw{k} {node(cur, net)} 0 {c * 1e15:.4g}f")
            out += [f".subckt {cur} {' '.join(pins)}", *body, ".ends", ""]
            cur = None
            continue
        name = f[0].replace("$", "")
        p = _params(f)
        nodes = [node(cur, x) for x in f[1:] if "=" not in x]
        if key.startswith("M"):
            d, g, s, b, model = nodes[:5]
            body.append(f"XD{name} {d} {g} {s} {b} {model} w={p['w']} l={p['l']} "
                        f"as={p['as']} ad={p['ad']} ps={p['ps']} pd={p['pd']} ng=1 m=1")
        elif key.startswith("C"):
            a, b, model = nodes[:3]
            body.append(f"XD{name} {a} {b} {model} w={p['w']} l={p['l']} m={p.get('m', '1')}")
        elif key.startswith("R") and "tap" in nodes[-1].lower():
            # a kit tap device (ntap1/ptap1: TIE WELL model A P), e.g. the isolated well's
            # n-ring tie: the kit's subcircuit with the resistance its xschem symbol gives
            tie, well, model = nodes[:3]
            r = taps.ntap1_resistance(_si(p["a"]), _si(p["p"]))
            body.append(f"XD{name} {tie} {well} {model} R={r:.6g}")
        elif key.startswith("R"):
            a, b, bulk, model = nodes[:4]
            body += _resistor(name, a, b, bulk, model, p)
        elif key.startswith("D"):
            a, c, model = nodes[:3]
            body.append(_diode(name, a, c, model, p))
        elif key.startswith("X"):
            sub, conn = [x for x in f[1:] if "=" not in x][-1], nodes[:-1]
            if sub.startswith(STD_PREFIX):
                if sub not in std:
                    raise env.SetupError(f"pex: standard cell {sub} has no SPICE subcircuit in the kit")
                by_pin = dict(zip(defs[sub], conn))
                conn = [by_pin[pn] for pn in std[sub]]
            inst = names.get((cur, f[0].replace("\\", "")), name)
            body.append(f"{inst} {' '.join(conn)} {sub}")
        else:
            raise env.SetupError(f"pex: extracted element {f[0]} not handled")
    return "\n".join(out) + "\n"


_DONE: dict = {}
_LOCK = threading.Lock()


def bench_netlist(cell: str) -> Path:
    """The pex view for a bench: `pex_netlist(cell)` once per process (benches of one
    `make spec` share it; the lock keeps parallel benches off the same run folder)."""
    with _LOCK:
        if cell not in _DONE:
            _DONE[cell] = pex_netlist(cell)
        return _DONE[cell]


def pex_netlist(cell: str, gds=None, tag: str | None = None) -> Path:
    """Generate (unless `gds` is given), LVS with the kit deck, add wiring capacitance;
    return build/pex/<tag or cell>.spice: subcircuit `cell`, the schematic's port order."""
    from coxpump.verify.lvs import DECK_DIR as LVS_DECK_DIR, lvs_netlist
    name = tag or cell
    gds = Path(gds) if gds is not None else cell_gds(cell)
    if not gds.exists():
        raise env.SetupError(f"extraction input not found: {gds}")
    run = f"pex_{name}"
    cdl = lvs_netlist(cell)
    out = env.build_dir("pex") / f"{name}.spice"
    folder = env.BUILD / "pex" / f"{name}.wiring"
    k = cache.key("pex", {"gds": gds, "cdl": cdl, "std": env.kit_file(STD_SPICE)}, {"cell": cell},
                  LVS_DECK_DIR, Path(__file__))
    with cache.exclusive(k):
        if not cache.fetch(k, folder):
            _wiring(gds, cdl, cell, run, name, k)
        env.copy_atomic(folder / f"{cell}.spice", out)
    return out


def _wiring(gds: Path, cdl: Path, cell: str, run: str, name: str, k: str) -> None:
    from coxpump.verify.lvs import lvs
    if not lvs(gds, cdl, cell, tag=run):
        raise env.SetupError(f"pex: {cell} does not match its schematic (kit LVS, build/lvs/{run}/run.log)")
    d = env.BUILD / "lvs" / run
    lvsdb = d / f"{cell}.lvsdb"
    extracted = d / f"{cell}_extracted.cir"
    for p in (lvsdb, extracted):
        if not p.exists():
            raise env.SetupError(f"pex: kit LVS wrote no {p.name} (build/lvs/{run})")
    t0 = time.monotonic()
    ports = [p.lower() for p in _ports(cdl.read_text(), cell)]   # the schematic's order (same xschem source)
    text = to_spice(extracted, net_caps(lvsdb, gds), cell, ports, schematic_names(lvsdb))
    folder = run_dir("pex", f"{name}.wiring")
    (folder / f"{cell}.spice").write_text(text)
    cache.store(k, folder, time.monotonic() - t0)


def wiring_cap_f(path: Path) -> float:
    """Sum of the wiring capacitors (Cw...) in an extracted netlist, in F."""
    return sum(float(m) * 1e-15 for m in re.findall(r"^Cw\d+\s+\S+\s+0\s+([0-9.eE+-]+)f$",
                                                     path.read_text(), re.M))


def without_wiring(path: Path, out: Path) -> Path:
    """A copy of an extracted netlist with the wiring capacitors left out: the devices as
    drawn only. It must simulate like the schematic (checks the extraction's devices and
    connectivity); the wiring capacitance is then what the pex view adds."""
    out.write_text("".join(l for l in path.read_text().splitlines(True) if not re.match(r"Cw\d+ ", l)))
    return out


def matches(reference: float, extracted: float, rel_tol: float) -> bool:
    """True when `extracted` is within rel_tol of `reference` (a NaN never matches)."""
    if not (reference == reference and extracted == extracted) or reference == 0:
        return False
    return abs(extracted - reference) <= rel_tol * abs(reference)


# State 00 held (man high, stg_en = ckar_en = 0, counter in reset), ideal 1 MHz clock,
# 1 uA load on a small CL so the output settles within the window: a short bench that
# runs the same on the schematic and the extracted charge_pump (ideal parts only here).
PUMP_STATE00_DECK = """* charge_pump state 00, schematic vs extracted (coxpump.verify.pex)
.include {pump}
.include {counter}
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
VDD vdd 0 1.2
Vclk clk 0 PULSE(0 1.2 1e-06 2n 2n 498n 1u)
Vrst rst_n 0 0
Vman man 0 1.2
Vstg stg_en 0 0
Vckar ckar_en 0 0
CL vout vcl 2p
RCL vcl 0 1k
IL vout 0 1u
XDUT vdd 0 vout clk rst_n man stg_en ckar_en charge_pump
.option method=gear rshunt=1e12
.control
tran 10n {tstop_us}u
meas tran vout avg v(vout) from={tfrom_us}u to={tstop_us}u
meas tran ivdd avg i(VDD) from={tfrom_us}u to={tstop_us}u
echo RESULT vout $&vout
echo RESULT ivdd $&ivdd
.endc
.end
"""


def pump_state00(pump: Path, tag: str, tstop_us: float = 10.0) -> dict:
    """vout (V) and supply current (A, negative = drawn) of charge_pump held in state 00."""
    from coxpump.sim import counter, ngspice
    deck = PUMP_STATE00_DECK.format(pump=Path(pump).resolve(), counter=counter.spice_netlist("typ"),
                                    tstop_us=f"{tstop_us:g}", tfrom_us=f"{tstop_us - 2:g}")
    r = ngspice.run(deck, f"pex/{tag}")
    return {k: r.values.get(k, float("nan")) for k in ("vout", "ivdd")}


def osc_frequency(cell: str, netlist: Path, tag: str) -> dict:
    """Short-form typical-corner run of the oscillator bench on `netlist`: freq, current."""
    from coxpump.sim import corners
    from coxpump.sim.benches import oscillators
    return oscillators.measure(cell, corners.TYPICAL, Path(netlist), oscillators.SHORT, tag=f"pex_{tag}")


def summary(path: Path) -> str:
    lines = path.read_text().splitlines()
    dev = lambda m: sum(1 for l in lines if l[:1] == "X" and re.search(rf"\s{m}\s", l))  # noqa: E731
    return (f"{dev('sg13_[lh]v_[np]mos')} MOS, {dev('cap_cmim')} MIM, {dev('rppd')} rppd segments, "
            f"{dev('[np]tap1')} taps, {dev('d[p]?antenna')} antenna diodes, "
            f"{sum(1 for l in lines if l.startswith('Cw'))} wiring C")


def _main(cell: str) -> int:
    p = pex_netlist(cell)
    print(f"PEX {cell}: {p.relative_to(env.REPO)} ({summary(p)}, wiring {wiring_cap_f(p) * 1e15:.1f} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(cli(_main, "make pex CELL=name"))
