"""Write the xschem schematics and symbols of pump_stage, clock_reducer, counter and charge_pump.

The .sch/.sym files are the committed source; this script only keeps them
consistent and reviewable as one netlist-like description per cell (device,
sizes, pin -> net). Every device pin carries a net label, so the drawing is a
placement grid, not a routed picture. Run: `python cells/charge_pump/gen_schematics.py`.

Sizes are module constants below; spec/coxpump.yaml (milestone 1) is the reference.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent
HEADER = "v {xschem version=3.4.8RC file_version=1.3}\n"

# ---- sizes (metres given as SPICE strings) --------------------------------------------
# Milestone 1 (spec/coxpump.yaml `design`): 5 pF per stage as two 2.5 pF branch caps,
# 20 pF installed so that the 2 stages of state 00 pump with 10 pF.
STAGE_CAP_W, STAGE_CAP_L = "40.8u", "40.8u"          # 2.50 pF cap_cmim (1.5 fF/um^2 + fringe)
STAGE_N_W, STAGE_N_NG, STAGE_P_W, STAGE_P_NG, STAGE_L = "4u", 2, "8u", 4, "0.13u"
# Reducer: C_CKAR = C_CP (paper Sec. III, first strategy) as two interleaved 5 pF caps.
CKAR_CAP_W, CKAR_CAP_L = "57.7u", "57.7u"             # 5.0 pF each
DRV_N_W, DRV_N_NG, DRV_P_W, DRV_P_NG = "4u", 2, "8u", 4
# The stage's isolated-well n-ring tie (kit ntap1): w, l of the rectangle with the area and
# perimeter of the pair's n+ contact ring at the stage's sizes, as
# coxpump.blocks.pump_stage.schematic_params() gives them (tests/test_well_lvs.py checks).
STAGE_TIE_W, STAGE_TIE_L = "3.0939301697e-05", "5.8069830328e-07"
# The kit symbol's LVS format with Tcl expr (full precision) in place of ev (4 digits): the
# deck compares A and P all but exactly (coxpump/tech/taps.py, NTAP1_LVS_FORMAT).
NTAP1_LVS_FORMAT = 'lvs_format="tcleval(R@name @pinlist @model A=[expr @w * @l ] P=[expr 2 * ( @w + @l ) ])"'
HV_L_N, HV_L_P = "0.45u", "0.4u"


def _kit_sym_dir() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem"


def _pins(sym: str) -> dict:
    """Pin name -> (x, y) centre, read from the symbol file."""
    if sym.startswith(("sg13g2_pr/", "sg13g2_stdcells/")):
        path = _kit_sym_dir() / sym
    elif sym.startswith("devices/"):
        path = Path("/dev/null")
    else:
        path = CELLS / sym
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            out[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return out


def _fmt(v: float) -> str:
    return f"{v:g}"


class Sheet:
    def __init__(self, name: str, ports: list[tuple[str, str]], doc: str):
        self.name, self.ports, self.doc = name, ports, doc
        self.body: list[str] = []
        self.n = 0
        self.labels = 0

    def add(self, sym: str, attrs: str, conns: dict, cols: int = 6):
        pins = _pins(sym)
        missing = set(pins) ^ set(conns)
        if missing:
            raise ValueError(f"{self.name}: {sym} pins {sorted(missing)} mismatch")
        x = 400 * (self.n % cols)
        y = 300 * (self.n // cols)
        self.n += 1
        self.body.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in conns.items():
            px, py = pins[pin]
            self.labels += 1
            self.body.append(f"C {{devices/lab_pin.sym}} {_fmt(x + px)} {_fmt(y + py)} 0 0 "
                             f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def mos(self, name, kind, d, g, s, b, w, l, ng=1, m=1):
        model = f"sg13_{kind}"
        self.add(f"sg13g2_pr/{model}.sym",
                 f"name={name} l={l} w={w} ng={ng} m={m} model={model} spiceprefix=X",
                 {"D": d, "G": g, "S": s, "B": b})

    def cap(self, name, top, bot, w, l, m=1):
        self.add("sg13g2_pr/cap_cmim.sym",
                 f"name={name} model=cap_cmim w={w} l={l} m={m} spiceprefix=X",
                 {"c0": top, "c1": bot})

    def ntap1(self, name, tie, well, w, l):
        self.add("sg13g2_pr/ntap1.sym",
                 f"name={name} model=ntap1 spiceprefix=X w={w} l={l} {NTAP1_LVS_FORMAT}",
                 {"P": tie, "M": well})

    def cell(self, name, std, conns, vdd="vdd", vss="vss"):
        self.add(f"sg13g2_stdcells/sg13g2_{std}.sym",
                 f"name={name} VDD={vdd} VSS={vss} prefix=sg13g2_", conns)

    def write(self):
        folder = CELLS / self.name
        folder.mkdir(exist_ok=True)
        lines = [HEADER.rstrip(), "G {}", "K {}", "V {}", "S {}", "E {}"]
        y0 = -400
        lines.append(f"T {{{self.doc}}} -400 {y0 - 200} 0 0 0.3 0.3 {{}}")
        for i, (port, kind) in enumerate(self.ports):
            sym = {"in": "ipin", "out": "opin", "io": "iopin"}[kind]
            lines.append(f"C {{devices/{sym}.sym}} {-400} {y0 + 40 * i} 0 0 {{name=p{i + 1} lab={port}}}")
        lines += self.body
        (folder / f"{self.name}.sch").write_text("\n".join(lines) + "\n")
        write_symbol(self.name, self.ports)


def write_symbol(name: str, ports: list[tuple[str, str]], extra_k: str = ""):
    h = 20 * (len(ports) + 1)
    lines = [HEADER.rstrip(), "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
             + extra_k + "}", "V {}", "S {}", "E {}",
             f"B 4 -80 -20 80 {h} {{}}",
             f"T {{@symname}} -70 {h + 5} 0 0 0.3 0.3 {{}}",
             "T {@name} -70 -45 0 0 0.3 0.3 {}"]
    for i, (port, kind) in enumerate(ports):
        y = 20 * i
        d = {"in": "in", "out": "out", "io": "inout"}[kind]
        lines.append(f"L 7 -100 {y} -80 {y} {{}}")
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={d}}}")
        lines.append(f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
    (CELLS / name).mkdir(exist_ok=True)
    (CELLS / name / f"{name}.sym").write_text("\n".join(lines) + "\n")


def pump_stage():
    s = Sheet("pump_stage", [("vin", "io"), ("vout", "io"), ("clka", "in"), ("clkb", "in")],
              "pump_stage: one dual-branch cross-coupled (latched) stage. NMOS bulk = vin "
              "(isolated p-well tied to the stage input), PMOS bulk = vout (n-well on the stage output). "
              "R1 (ntap1): the isolated well's n-ring contact on vout, its NWell ring nwell_iso.")
    s.mos("MN1", "lv_nmos", "na", "nb", "vin", "vin", STAGE_N_W, STAGE_L, ng=STAGE_N_NG)
    s.mos("MN2", "lv_nmos", "nb", "na", "vin", "vin", STAGE_N_W, STAGE_L, ng=STAGE_N_NG)
    s.mos("MP1", "lv_pmos", "na", "nb", "vout", "vout", STAGE_P_W, STAGE_L, ng=STAGE_P_NG)
    s.mos("MP2", "lv_pmos", "nb", "na", "vout", "vout", STAGE_P_W, STAGE_L, ng=STAGE_P_NG)
    s.cap("C1", "na", "clka", STAGE_CAP_W, STAGE_CAP_L)
    s.cap("C2", "nb", "clkb", STAGE_CAP_W, STAGE_CAP_L)
    s.ntap1("R1", "vout", "nwell_iso", STAGE_TIE_W, STAGE_TIE_L)
    s.write()


def clock_reducer():
    s = Sheet("clock_reducer", [("vdd", "io"), ("vss", "io"), ("vck", "out"), ("ck", "in"),
                                ("ckar_en", "in")],
              "clock_reducer (CKAR): 2:1 series-parallel switched-capacitor converter, two flying caps "
              "in counter-phase. ckar_en=0: transparency (Mt on, vck=vdd); ckar_en=1: vck=vdd/2.")
    # non-overlapping phases p1/p2 from ck (NOR latch with delay gates in the feedback)
    s.cell("XI1", "inv_1", {"A": "ck", "Y": "ckn"})
    s.cell("XN1", "nor2_1", {"A": "ckn", "B": "p2d", "Y": "p1"})
    s.cell("XN2", "nor2_1", {"A": "ck", "B": "p1d", "Y": "p2"})
    s.cell("XD1", "buf_1", {"A": "p1", "X": "p1d"})
    s.cell("XD2", "buf_1", {"A": "p2", "X": "p2d"})
    s.cell("XI2", "inv_1", {"A": "ckar_en", "Y": "en_n"})
    s.cell("XI3", "inv_1", {"A": "en_n", "Y": "en"})
    # Switch gates: one NAND/NOR per phase and its inverse, shared by both caps (8 cells, all
    # single-stage). ckar_en=0 (transparency): S1 and S4 off, the transmission gates S2 and S3
    # on, so both caps sit shorted with both plates at vck = vdd. Charged to VDD instead, the
    # cap in series on the first reduction edge would kick its top plate toward 2 VDD.
    for p in ("p1", "p2"):
        s.cell(f"XA_{p}", "nand2_1", {"A": p, "B": "en", "Y": f"na_{p}"})       # low: en & p
        s.cell(f"XAI_{p}", "inv_1", {"A": f"na_{p}", "Y": f"a_{p}"})
        s.cell(f"XO_{p}", "nor2_1", {"A": p, "B": "en_n", "Y": f"o_{p}"})       # low: p | !en
        s.cell(f"XOI_{p}", "inv_1", {"A": f"o_{p}", "Y": f"on_{p}"})
    # cap k is charged in series (top->vdd, bottom->vck) in phase pa and discharged in parallel
    # (top->vck, bottom->vss) in phase pb; cap 2 runs the other way round.
    for k, (pa, pb) in ((1, ("p1", "p2")), (2, ("p2", "p1"))):
        top, bot = f"t{k}", f"b{k}"
        s.mos(f"MS1_{k}", "lv_pmos", top, f"na_{pa}", "vdd", "vdd", "4u", "0.13u")     # en & pa
        s.mos(f"MS4_{k}", "lv_nmos", bot, f"a_{pb}", "vss", "vss", "2u", "0.13u")      # en & pb
        s.mos(f"MS2n_{k}", "lv_nmos", bot, f"on_{pa}", "vck", "vss", "4u", "0.13u")    # pa | !en
        s.mos(f"MS2p_{k}", "lv_pmos", bot, f"o_{pa}", "vck", "vdd", "8u", "0.13u")
        s.mos(f"MS3n_{k}", "lv_nmos", top, f"on_{pb}", "vck", "vss", "4u", "0.13u")    # pb | !en
        s.mos(f"MS3p_{k}", "lv_pmos", top, f"o_{pb}", "vck", "vdd", "8u", "0.13u")
        s.cap(f"C{k}", top, bot, CKAR_CAP_W, CKAR_CAP_L)
    # transparency switch
    s.mos("MT", "lv_pmos", "vck", "en", "vdd", "vdd", "20u", "0.13u", ng=4)
    s.write()


def counter_symbol():
    """The counter's netlist comes from the Yosys flow (rtl/): the symbol does not descend."""
    ports = [("clk", "in"), ("rst_n", "in"), ("done", "out"), ("vdd", "io"), ("vss", "io")]
    write_symbol("counter", ports, extra_k="spice_primitive=true\n")
    k = (CELLS / "counter" / "counter.sym").read_text()
    k = k.replace('format="@name @pinlist @symname"', 'format="@name @pinlist counter"')
    (CELLS / "counter" / "counter.sym").write_text(k)


def charge_pump():
    s = Sheet("charge_pump", [("vdd", "io"), ("vss", "io"), ("vout", "io"), ("clk", "in"),
                              ("rst_n", "in"), ("man", "in"), ("stg_en", "in"), ("ckar_en", "in")],
              "charge_pump: 4 dual-branch cross-coupled stages; Ma (with an HV level shifter on the "
              "n2 domain) bypasses stages 1-2 in the 2-stage state; drivers run from the CKAR output vck; "
              "state 00 -> 11 when the counter expires (man=1: pins set the state).")
    s.cell("XC1", "inv_1", {"A": "clk", "Y": "cki"})
    s.cell("XC2", "inv_1", {"A": "cki", "Y": "ck"})
    # the counter's clock stops once it has expired (or the pins hold the state): its flops
    # would otherwise burn ~0.2 uW in state 11, a fifth of the state's whole budget
    s.cell("XC3", "nor3_1", {"A": "cki", "B": "done", "C": "man", "Y": "cnt_clk"})
    s.add("counter/counter.sym", "name=XCNT",
          {"clk": "cnt_clk", "rst_n": "rst_n", "done": "done", "vdd": "vdd", "vss": "vss"})
    s.cell("XM1", "mux2_1", {"A0": "done", "A1": "stg_en", "S": "man", "X": "stg"})
    s.cell("XM2", "mux2_1", {"A0": "done", "A1": "ckar_en", "S": "man", "X": "ckar"})
    s.cell("XM3", "inv_1", {"A": "stg", "Y": "stg_n"})
    s.add("clock_reducer/clock_reducer.sym", "name=XCKAR",
          {"vdd": "vdd", "vss": "vss", "vck": "vck", "ck": "ck", "ckar_en": "ckar"})
    # gated phases of stages 1-2 (held low when stg=0), free phases of stages 3-4. The gating
    # cells run from vck (milestone 1): at VDD they swung four drivers' gates by VDD in
    # state 11, 70 nW of its 611 nW at ss/85 C (supply split, session 3).
    s.cell("XG1", "nand2_1", {"A": "ck", "B": "stg", "Y": "ga"}, vdd="vck")
    s.cell("XG2", "nand2_1", {"A": "cki", "B": "stg", "Y": "gb"}, vdd="vck")
    drv_in = {"d1a": "ga", "d1b": "gb", "d2a": "gb", "d2b": "ga",
              "d3a": "cki", "d3b": "ck", "d4a": "ck", "d4b": "cki"}
    for out, inp in drv_in.items():
        s.mos(f"MDP_{out}", "lv_pmos", out, inp, "vck", "vck", DRV_P_W, "0.13u", ng=DRV_P_NG)
        s.mos(f"MDN_{out}", "lv_nmos", out, inp, "vss", "vss", DRV_N_W, "0.13u", ng=DRV_N_NG)
    nodes = ["vdd", "n1", "n2", "n3", "vout"]
    for k in range(1, 5):
        s.add("pump_stage/pump_stage.sym", f"name=XS{k}",
              {"vin": nodes[k - 1], "vout": nodes[k], "clka": f"d{k}a", "clkb": f"d{k}b"})
    # Bypass switch Ma: vdd -> n2 in the 2-stage state. Its gate swings 0..n2 through a
    # cross-coupled level shifter on the n2 domain (Mb: thick-oxide pull-ups, Mc: thick-oxide
    # pull-downs; n2 reaches 2*VDD in state 11). Cross-coupled rather than an inverter from n2:
    # no static current while the lv-driven input sits at VDD < n2.
    s.mos("MA", "lv_pmos", "vdd", "g_ma", "n2", "n2", "10u", "0.13u", ng=4)
    s.mos("MC1", "hv_nmos", "lsa", "stg", "vss", "vss", "2u", HV_L_N)
    s.mos("MC2", "hv_nmos", "g_ma", "stg_n", "vss", "vss", "2u", HV_L_N)
    s.mos("MB1", "hv_pmos", "lsa", "g_ma", "n2", "n2", "0.3u", "1u")
    s.mos("MB2", "hv_pmos", "g_ma", "lsa", "n2", "n2", "0.3u", "1u")
    s.write()


if __name__ == "__main__":
    pump_stage()
    clock_reducer()
    counter_symbol()
    charge_pump()
    print("schematics written")
