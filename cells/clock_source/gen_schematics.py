"""Write the xschem schematics and symbols of the clock sources from one device list.

    .venv/bin/python cells/clock_source/gen_schematics.py

The committed .sch/.sym files are the source the benches and LVS netlist (through
coxpump.verify.netlist); this script only keeps them consistent with each other:
every device terminal carries a net label (no wires), so connectivity reads off the
list below. Re-run it after editing a size here, and commit the regenerated files.

Cells and ports (the project conventions, Ports of the blocks):
    ring_oscillator        vdd vss en out
    relaxation_oscillator  vdd vss en out
    clock_source           vdd vss en sel clk      (sel low: ring, high: relaxation)

Both oscillators take their current from the same reference: a p+ poly (rppd)
resistor from VDD into a diode-connected NMOS, I = (VDD - Vgs)/R. The delay of a
starved stage or of a charged capacitor to a logic threshold is C*(about VDD/2)/I;
with I rising with VDD - Vgs, the frequency holds over supply to within a few per
cent, and rppd's low temperature coefficient keeps it over temperature.
"""
from __future__ import annotations

from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent
HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# terminal offsets of the kit symbols (rotation 0)
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cmim": {"p": (0, -30), "m": (0, 30)},
    "dpantenna": {"a": (0, 30), "c": (0, -30)},    # d0 (anode: p+), d1 (cathode: the n-well)
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "rppd": "sg13g2_pr/rppd.sym", "cmim": "sg13g2_pr/cap_cmim.sym",
       "dpantenna": "sg13g2_pr/dpantenna.sym"}

# ---- sizes (um); the planted fault and the sizing notes refer to these names ----
SIZES = dict(
    r_w=0.5, r_l=1100.0, r_b=0, r_n=8,  # rppd reference: segments in series
    nb_w=0.3, nb_l=4.0,        # MNr1: the reference Vgs
    nm_w=0.6, nm_l=4.0,        # MNr2: source follower onto the resistor
    pb_w=0.6, pb_l=4.0,        # PMOS mirror of the reference
    st_w=5.0, st_l=5.0,        # start-up charge capacitor
    cb_w=5.0, cb_l=5.0,        # bias rail decoupling
    ns_w=0.15, ns_l=4.0,        # starving NMOS of the ring stages (the mirror unit)
    ps_w=0.3, ps_l=4.0,        # starving PMOS of the ring stages (the mirror unit)
    cap_w=3.0, cap_l=3.0,      # relaxation capacitors
    b1_nmult=3, b1_pmult=2,  # ring's first buffer: starving multiples (see ring())
    ant_w=0.48, ant_l=0.48,    # antenna diode (dpantenna): the PCell's smallest, 0.23 um2 (Ant.g: > 0.16)
    rc_w=1.5, rc_l=1.5,        # ring node capacitors (MIM: defines the delay, not the devices)
)


class Sch:
    def __init__(self):
        self.items: list[str] = []
        self.n = 0
        self.x = 0
        self.y = 0

    def _place(self):
        x, y = self.x, self.y
        self.x += 160
        if self.x > 2400:
            self.x, self.y = 0, self.y + 200
        return x, y

    def _lab(self, x, y, net):
        self.n += 1
        self.items.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} lab={net}}}")

    def mos(self, kind, name, d, g, s, b=None, w=0.15, l=0.13, ng=1, m=1):
        x, y = self._place()
        b = b or ("vss" if kind == "nmos" else "vdd")
        model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        self.items.append(
            f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name}\nl={l:g}u\nw={w:g}u\nng={ng}\nm={m}\n"
            f"model={model}\nspiceprefix=X\n}}")
        for pin, net in zip("dgsb", (d, g, s, b)):
            dx, dy = PINS[kind][pin]
            self._lab(x + dx, y + dy, net)

    def nmos(self, name, d, g, s, **kw):
        self.mos("nmos", name, d, g, s, **kw)

    def pmos(self, name, d, g, s, **kw):
        self.mos("pmos", name, d, g, s, **kw)

    def rppd(self, name, p, m, w, l, b=0):
        x, y = self._place()
        # explicit value: xschem does not evaluate the symbol's expression in batch mode
        ohm = (70.0e-6 / (w * 1e-6) + 260.0 * ((b + 1) * l * 1e-6 + (1.081 * (w * 1e-6 + 6e-9)
               + 0.18e-6) * b) / (w * 1e-6 + 6e-9))
        self.items.append(
            f"C {{{SYM['rppd']}}} {x} {y} 0 0 {{name={name}\nw={w:g}e-6\nl={l:g}e-6\nmodel=rppd\n"
            f"body=vss\nspiceprefix=X\nb={b}\nm=1\nvalue={ohm:.6g}\n}}")
        for pin, net in (("p", p), ("m", m)):
            dx, dy = PINS["rppd"][pin]
            self._lab(x + dx, y + dy, net)

    def cmim(self, name, p, m, w, l):
        x, y = self._place()
        self.items.append(
            f"C {{{SYM['cmim']}}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={w:g}e-6\n"
            f"l={l:g}e-6\nm=1\nspiceprefix=X}}")
        for pin, net in (("p", p), ("m", m)):
            dx, dy = PINS["cmim"][pin]
            self._lab(x + dx, y + dy, net)

    def antenna_diode(self, name, net, w, l):
        """The kit's antenna diode from `net` to vdd: dpantenna, p+ (anode, on `net`) in an
        n-well (cathode, tied to vdd). It protects the gates of a net that reaches no
        diffusion of its own in the cell (an input port) while the wiring above them is
        etched (Ant.b). Reverse biased while the net stays between vss and vdd.
        Not the n+ dantenna: its ngspice model (diodes.lib, darea) holds the transient to
        steps of a few ps from 85 C up (the ring's ss/85 C run did not get past its
        enable edge), dpantenna's runs as fast as without it."""
        x, y = self._place()
        self.items.append(
            f"C {{{SYM['dpantenna']}}} {x} {y} 0 0 {{name={name}\nmodel=dpantenna\nl={l:g}u\nw={w:g}u\n"
            f"spiceprefix=X\n}}")
        for pin, n in (("a", net), ("c", "vdd")):
            dx, dy = PINS["dpantenna"][pin]
            self._lab(x + dx, y + dy, n)

    def sub(self, name, sym, pins: list[tuple[str, str, str]]):
        """A hierarchical cell: (pin, dir, net) in its symbol's pin order (see symbol())."""
        x, y = self._place()
        self.items.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}}}")
        for i, (_pin, d, net) in enumerate(pins):
            self._lab(x + (80 if d == "out" else -80), y + 20 * i, net)

    def inv(self, name, a, y, wp=0.15, lp=0.13, wn=0.15, ln=0.13):
        self.pmos(f"MP{name}", y, a, "vdd", w=wp, l=lp)
        self.nmos(f"MN{name}", y, a, "vss", w=wn, l=ln)

    def nand(self, name, ins, y, w=0.15, l=0.13):
        """Static NAND: parallel PMOS, series NMOS (first input nearest the output)."""
        for i, a in enumerate(ins):
            self.pmos(f"MP{name}{i}", y, a, "vdd", w=w, l=l)
        node = y
        for i, a in enumerate(ins):
            nxt = "vss" if i == len(ins) - 1 else f"{name}_n{i}"
            self.nmos(f"MN{name}{i}", node, a, nxt, w=w, l=l)
            node = nxt

    def tgate(self, name, a, y, on_high, on_low):
        """Transmission gate a<->y, on when on_high is high (and on_low low)."""
        self.nmos(f"MN{name}", y, on_high, a)
        self.pmos(f"MP{name}", y, on_low, a)

    def ports(self, names_dirs):
        x, y = -300, 0
        for i, (name, d) in enumerate(names_dirs):
            sym = {"in": "ipin", "out": "opin", "io": "iopin"}[d]
            self.items.append(f"C {{devices/{sym}.sym}} {x} {y + 40 * i} 0 0 {{name=p{i + 1} lab={name}}}")

    def write(self, path: Path):
        path.write_text(HEADER + "\n".join(self.items) + "\n")


def symbol(path: Path, pins: list[tuple[str, str]], title: str):
    """Box symbol; pin order here is the subcircuit port order."""
    h = 20 * len(pins) + 20
    lines = [HEADER.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
                            'template="name=x1"\n}').rstrip("\n"),
             f"P 4 5 -60 -20 60 -20 60 {h - 20} -60 {h - 20} -60 -20 {{}}",
             f"T {{{title}}} -55 -35 0 0 0.2 0.2 {{}}", "T {@name} -55 -50 0 0 0.2 0.2 {}"]
    for i, (name, d) in enumerate(pins):
        y = 20 * i
        x = -80 if d != "out" else 80
        lines.append(f"L 4 {x} {y} {x + (20 if x < 0 else -20)} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={'inout' if d == 'io' else d}}}")
        lines.append(f"T {{{name}}} {x + (25 if x < 0 else -45)} {y - 6} 0 0 0.15 0.15 {{}}")
    path.write_text("\n".join(lines) + "\n")


def bias(s: Sch, z=SIZES):
    """Threshold-referenced current: I = Vgs(MNr1)/R, and the starving gates nb, pb.

    MNr2 holds the gate of MNr1 (node nb) at I*R; MNr1 sinks the same current from the
    PMOS mirror, so the loop settles where MNr1's gate voltage equals I*R. The ring and
    the comparators turn when an input device gets past its threshold region, so a
    current proportional to a gate-source voltage makes delay ~ C*Vgs/I ~ R*C, which
    holds over supply and, to first order, over process and temperature.
    Start-up: at enable, MNst draws a one-shot charge from pb into Cst and MNst2 dumps
    Cst2 into nr (both capacitors preset while disabled), which pulls the loop out of
    its zero-current state; no static start-up current. With en low, nb sits at vss and pb at vdd: no current at all.
    """
    s.inv("enb", "en", "enb")
    # en reaches only gates here (nine minimum gates across the rows, no diffusion): its
    # Metal3 tracks and Metal4 spine pass the Ant.b ratio, so it gets an antenna diode
    s.antenna_diode("Dant_en", "en", w=z["ant_w"], l=z["ant_l"])
    s.pmos("MPr1", "pb", "pb", "vdd", w=z["pb_w"], l=z["pb_l"])
    s.pmos("MPr2", "nr", "pb", "vdd", w=z["pb_w"], l=z["pb_l"])
    s.nmos("MNr2", "pb", "nr", "nb", w=z["nm_w"], l=z["nm_l"])
    s.nmos("MNr1", "nr", "nb", "vss", w=z["nb_w"], l=z["nb_l"])
    for i in range(z["r_n"]):
        s.rppd(f"R{i + 1}", "nb" if i == 0 else f"r{i}", "vss" if i == z["r_n"] - 1 else f"r{i + 1}",
               w=z["r_w"], l=z["r_l"], b=z["r_b"])
    s.nmos("MNoff", "nb", "enb", "vss")
    s.pmos("MPoff", "pb", "en", "vdd")
    s.nmos("MNst", "pb", "en", "st")
    s.nmos("MNstr", "st", "enb", "vss")
    s.cmim("Cst", "st", "vss", w=z["st_w"], l=z["st_l"])
    # second one-shot: Cst2, charged to vdd while disabled, is dumped into nr at enable,
    # which lifts nb through MNr2 (the pb kick alone left the loop at zero in some runs)
    s.pmos("MPpre", "st2", "en", "vdd")
    s.nmos("MNst2", "st2", "en", "nr")
    s.cmim("Cst2", "st2", "vss", w=z["st_w"], l=z["st_l"])
    # the MNr1-MNr2 loop has high gain at nr: its dominant pole goes there (on nb,
    # behind the resistor, a capacitor made the loop ring)
    s.cmim("Cnr", "nr", "vss", w=z["cb_w"], l=z["cb_l"])


def toggle(s: Sch, ck: str, q: str, pre="t"):
    """Static master-slave divide-by-two clocked by `ck`; `q` toggles on each rising edge."""
    s.inv(f"{pre}ck", ck, f"{pre}ckb")
    s.inv(f"{pre}ck2", f"{pre}ckb", f"{pre}cki")
    ckb, cki = f"{pre}ckb", f"{pre}cki"
    # master transparent while ck low
    s.tgate(f"{pre}1", f"{pre}s1", f"{pre}m1", ckb, cki)
    s.inv(f"{pre}m", f"{pre}m1", f"{pre}m2")
    s.inv(f"{pre}mf", f"{pre}m2", f"{pre}m3", lp=0.5, ln=0.5)
    s.tgate(f"{pre}2", f"{pre}m3", f"{pre}m1", cki, ckb)
    # slave transparent while ck high
    s.tgate(f"{pre}3", f"{pre}m2", f"{pre}s1", cki, ckb)
    s.inv(f"{pre}s", f"{pre}s1", f"{pre}s2")
    s.inv(f"{pre}sf", f"{pre}s2", f"{pre}s3", lp=0.5, ln=0.5)
    s.tgate(f"{pre}4", f"{pre}s3", f"{pre}s1", ckb, cki)
    s.inv(f"{pre}q", f"{pre}s2", q)


RING_STAGES = 5


def starved_inv(s: Sch, name, a, y, z, mult=1, l_in=0.13, pmult=None):
    """Inverter whose pull-up and pull-down are capped at mult x the stage current.

    A slow ramp at its input then draws at most that current while it crosses, and
    the output turns when the input is the same distance from either rail, so the
    duty cycle of a symmetric ramp is kept.
    """
    s.pmos(f"MPs{name}", f"ps{name}", "pb", "vdd", w=z["ps_w"] * (pmult or mult), l=z["ps_l"])
    s.pmos(f"MPi{name}", y, a, f"ps{name}", l=l_in)
    s.nmos(f"MNs{name}", f"ns{name}", "nb", "vss", w=z["ns_w"] * mult, l=z["ns_l"])
    s.nmos(f"MNi{name}", y, a, f"ns{name}", l=l_in)


def ring(z=SIZES) -> Sch:
    s = Sch()
    s.ports([("vdd", "io"), ("vss", "io"), ("en", "in"), ("out", "out")])
    bias(s, z)
    n = RING_STAGES
    for k in range(1, n + 1):
        a, y = f"x{k - 1 if k > 1 else n}", f"x{k}"
        s.pmos(f"MPs{k}", f"ps{k}", "pb", "vdd", w=z["ps_w"], l=z["ps_l"])
        s.pmos(f"MPi{k}", y, a, f"ps{k}")
        s.nmos(f"MNs{k}", f"ns{k}", "nb", "vss", w=z["ns_w"], l=z["ns_l"])
        if k == 1:
            # stage 1 is a NAND with en: disabled, x1 sits high and the chain is defined
            s.nmos(f"MNi{k}", y, a, "ne1")
            s.nmos("MNe1", "ne1", "en", f"ns{k}")
            s.pmos("MPe1", y, "en", "vdd")
        else:
            s.nmos(f"MNi{k}", y, a, f"ns{k}")
        s.cmim(f"Cx{k}", y, "vss", w=z["rc_w"], l=z["rc_l"])
    # the ring's edges are slow (tens of ns): a long, narrow first buffer keeps its
    # crossing current small
    # each buffer may draw k x the stage current while its input crosses; k grows by
    # 4 per stage so each output edge is 4x faster than its input and the trip
    # offsets (NMOS vs PMOS threshold) shrink along the chain, keeping the duty cycle
    # b1 sees the ring's slowest ramp: a starved inverter trips near the threshold of
    # whichever input device leaves last, set by which starving current is the larger.
    # With equal multiples (PMOS 4x, NMOS 4x the stage current) it tripped high and put
    # +3 % (tt) to +12 % (ff, -40 C) on the duty while the ring nodes sat at 47-49 %.
    # PMOS 2x / NMOS 3x was the best of a sweep (2..8 each) at tt, ff/-40 C, fs/-40 C,
    # ss/85 C, ss/-40 C, sf/85 C: duty 48.5-52.4 % there (cells/ring_oscillator/report.md).
    starved_inv(s, "b1", "x3", "xb1", z, mult=z["b1_nmult"], pmult=z["b1_pmult"])
    starved_inv(s, "b2", "xb1", "xb2", z, mult=16)
    # disabled, the starved buffers float: hold the output inverter's input at vdd
    # (no crossing current in the idle oscillator of clock_source)
    s.pmos("MPf", "xb2", "en", "vdd")
    s.inv("o1", "xb2", "out", wp=0.3, wn=0.15, lp=0.3, ln=0.3)
    return s


def relax(z=SIZES) -> Sch:
    s = Sch()
    s.ports([("vdd", "io"), ("vss", "io"), ("en", "in"), ("out", "out")])
    bias(s, z)
    # capacitor 1 charges while q is high, capacitor 2 while q is low; the other is
    # held at vss, so each half period starts from zero
    # the switches take the latch outputs through two inverters: a latch output part-way
    # (before its feedback regenerates) must not yet discharge the capacitor, or the
    # loop finds a DC balance instead of flipping (seen at ff, -40 C)
    s.inv("dq1", "q", "q_n")
    s.inv("dq2", "q_n", "q_d")
    s.inv("dqb1", "qb", "qb_n")
    s.inv("dqb2", "qb_n", "qb_d")
    for i, (on_b, disch) in ((1, ("qb_d", "qb_d")), (2, ("q_d", "q_d"))):
        s.pmos(f"MPc{i}", f"pc{i}", "pb", "vdd", w=z["ps_w"], l=z["ps_l"])
        s.pmos(f"MPsw{i}", f"v{i}", on_b, f"pc{i}")
        # longer than minimum: less leakage off the capacitor at ff, 85 C
        s.nmos(f"MNd{i}", f"v{i}", disch, "vss", w=0.3, l=0.5)
        s.nmos(f"MNx{i}", f"v{i}", "enb", "vss", l=0.5)
        s.cmim(f"C{i}", f"v{i}", "vss", w=z["cap_w"], l=z["cap_l"])
        # threshold: a starved inverter turns when its input NMOS sinks the starving
        # current; starved stages keep the crossing current of the slow ramp bounded
        # input devices as long as the reference's MNr1, so the trip voltage tracks
        # the Vgs that sets the charging current
        starved_inv(s, f"c{i}a", f"v{i}", f"c{i}x", z, mult=1, l_in=z["nb_l"])
        starved_inv(s, f"c{i}b", f"c{i}x", f"c{i}y", z, mult=4)
        starved_inv(s, f"c{i}c", f"c{i}y", f"c{i}n", z, mult=16)
        # the starved chain floats while the bias is off: hold the latch input high so
        # the latch sits in q=1, qb=0 and leaves that state cleanly at enable
        s.pmos(f"MPf{i}", f"c{i}n", "en", "vdd")
        # and every node of the chain in its idle state, so that at enable neither
        # comparator fires (both firing together left the latch metastable)
        s.pmos(f"MPfx{i}", f"c{i}x", "en", "vdd")
        s.nmos(f"MNfy{i}", f"c{i}y", "enb", "vss")
    # NAND latch: c1n (low when v1 trips) resets q, c2n sets it; en low forces q high
    s.nand("lq", ["c2n", "qb", "en"], "q")
    s.nand("lqb", ["c1n", "q"], "qb")
    s.inv("o1", "q", "ob")
    s.inv("o2", "ob", "out", wp=0.3, wn=0.15)
    return s


def clock_source() -> Sch:
    s = Sch()
    s.ports([("vdd", "io"), ("vss", "io"), ("en", "in"), ("sel", "in"), ("clk", "out")])
    # the two inputs reach only gates (no diffusion) over long Metal3 runs: antenna diodes
    s.antenna_diode("Dant_en", "en", w=SIZES["ant_w"], l=SIZES["ant_l"])
    s.antenna_diode("Dant_sel", "sel", w=SIZES["ant_w"], l=SIZES["ant_l"])
    s.inv("selb", "sel", "selb")
    s.nand("ner", ["en", "selb"], "en_ring_b")
    s.inv("er", "en_ring_b", "en_ring")
    s.nand("nex", ["en", "sel"], "en_relax_b")
    s.inv("ex", "en_relax_b", "en_relax")
    s.sub("xring", "ring_oscillator/ring_oscillator.sym",
          [("vdd", "io", "vdd"), ("vss", "io", "vss"), ("en", "in", "en_ring"), ("out", "out", "ck_ring")])
    s.sub("xrelax", "relaxation_oscillator/relaxation_oscillator.sym",
          [("vdd", "io", "vdd"), ("vss", "io", "vss"), ("en", "in", "en_relax"), ("out", "out", "ck_relax")])
    # selector: NAND-NAND mux; the disabled oscillator's output sits at a fixed level
    s.nand("m1", ["ck_ring", "selb"], "m_ring")
    s.nand("m2", ["ck_relax", "sel"], "m_relax")
    s.nand("m3", ["m_ring", "m_relax"], "clk_i")
    s.inv("d1", "clk_i", "clk_b", wp=0.6, wn=0.3)
    s.inv("d2", "clk_b", "clk", wp=1.2, wn=0.6)
    return s


def main(out_root: Path = CELLS):
    """Write the three schematics and symbols under out_root/<cell>/ (default: cells/)."""
    osc_pins = [("vdd", "io"), ("vss", "io"), ("en", "in"), ("out", "out")]
    for cell, fn in (("ring_oscillator", ring), ("relaxation_oscillator", relax)):
        d = out_root / cell
        d.mkdir(parents=True, exist_ok=True)
        fn().write(d / f"{cell}.sch")
        symbol(d / f"{cell}.sym", osc_pins, cell)
    d = out_root / "clock_source"
    d.mkdir(parents=True, exist_ok=True)
    clock_source().write(d / "clock_source.sch")
    symbol(d / "clock_source.sym",
           [("vdd", "io"), ("vss", "io"), ("en", "in"), ("sel", "in"), ("clk", "out")], "clock_source")


if __name__ == "__main__":
    import sys
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else CELLS)
