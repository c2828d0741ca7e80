"""Independent power-up bench for the pump's state-00 (or 11) input power (helper p00).

Deck written here (not from the project's templates): power-up from 0 V (VDD and man ramp
0 -> vdd in 100 ns), the pins hold the state, ideal clock from 1 us (period 1 us), CL 20 pF
with a series R, no dc load; supply charge by a charge integrator (Fq/Cq), read 1 ns before
each 10 us window end (clock-aligned, just before a rising edge).
usage: indep.py NAME [edge=2n] [rser=10] [rst=0|1] [tstop=250u] [state=00] [corner=typ|ff]
       [opts=gear2|trap] [cl=20p]
"""
import sys
from coxpump.sim import pump_bench as pb, corners as cn, counter
from coxpump.sim.ngspice import run as ng_run
from coxpump.verify.netlist import netlist

name = sys.argv[1]
kw = dict(a.split("=", 1) for a in sys.argv[2:])
edge = kw.get("edge", "2n"); rser = kw.get("rser", "10"); rst = kw.get("rst", "0")
tstop_us = float(kw.get("tstop", "250u").rstrip("u")); state = kw.get("state", "00")
corner = kw.get("corner", "typ"); cl = kw.get("cl", "20p")
opts = {"gear2": "method=gear rshunt=1e12 gmin=1e-11 cshunt=1e-15 reltol=1e-5",
        "trap": "method=trap rshunt=1e12 gmin=1e-10 reltol=1e-5 cshunt=1e-15",
        "gear2_4": "method=gear rshunt=1e12 gmin=1e-11 cshunt=1e-15 reltol=1e-4"}[kw.get("opts", "gear2")]
c = cn.TYPICAL if corner == "typ" else cn.from_text("ff/bcs/bcs -40C 1.32V")
vd = c.vdd_v
pump = netlist("charge_pump"); cnt = counter.spice_netlist("typ")
stg = vd if state[0] == "1" else 0; ckar = vd if state[1] == "1" else 0
e = float(edge.rstrip("n")) * 1e-9
thigh = 0.5e-6 - e
rst_src = "Vrst rst_n 0 0" if rst == "0" else "Vrst rst_n 0 PWL(0 0 1u 0 1.1u {vd})"
nodes = ["vout", "xdut.n1", "xdut.n2", "xdut.n3", "xdut.vck", "xdut.g_ma", "xdut.lsa",
         "xdut.xs1.na", "xdut.xs1.nb", "xdut.xs2.na", "xdut.xs2.nb", "xdut.xs3.na", "xdut.xs3.nb",
         "xdut.xs4.na", "xdut.xs4.nb", "xdut.done", "xdut.stg"]
meas = []
nw = int((tstop_us - 1) // 10)
for k in range(nw + 1):
    t = 1 + 10 * k          # us: clock rising edges at 1 + n us
    meas.append(f"meas tran q{k} find v(qvdd) at={t}u-1n")
for k in range(nw):
    a, b = 1 + 10 * k, 11 + 10 * k
    meas.append(f"meas tran va{k} avg v(vout) from={a}u to={b}u")
    meas.append(f"meas tran vmx{k} max v(vout) from={b-1}u to={b}u")
    meas.append(f"meas tran vmn{k} min v(vout) from={b-1}u to={b}u")
for n in nodes[1:]:
    s = n.replace("xdut.", "").replace(".", "_")
    for k in (nw // 4, nw // 2, nw - 1):
        b = 11 + 10 * k
        meas.append(f"meas tran s_{s}_{k} find v({n}) at={b - 0.4}u")
deck = f"""* helper p00: independent power-up bench, state {state}, {c.name} {c.temp_c:g}C {vd:g}V
* edge {edge}, CL {cl} + {rser} ohm, rst={rst}, options: {opts}
.include {pump}
.include {cnt}
.include sg13g2_stdcell.spice
{pb.corner_libs(c)}
.param vd={vd}
VDD vdd 0 PWL(0 0 100n {{vd}})
Vman man 0 PWL(0 0 100n {{vd}})
{rst_src}
Vstg stg_en 0 PWL(0 0 100n {stg})
Vckar ckar_en 0 PWL(0 0 100n {ckar})
Vclk clk 0 PULSE(0 {{vd}} 1u {edge} {edge} {thigh:.6g} 1u)
CL vout vcl {cl}
RCL vcl 0 {rser}
XDUT vdd 0 vout clk rst_n man stg_en ckar_en charge_pump
Fq qvdd 0 VDD 1
Cq qvdd 0 1n
.ic v(qvdd)=0
.option {opts}
.control
tran 10n {tstop_us:g}u
{chr(10).join(meas)}
set filetype=binary
write wave.raw v(vout) v(vcl) v(qvdd) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.vck)
.endc
.end
"""
r = ng_run(deck, f"p00/{name}")
q = [r[f"q{k}"] for k in range(nw + 1)]
print(f"{name}: deck {r.deck} ({r.seconds:.0f} s)")
print(" window(us)   P(nW)   vavg(V)  vmax-vmin last period (mV)")
for k in range(nw):
    p = (q[k + 1] - q[k]) * 1e-9 / 10e-6 * vd
    print(f" {1+10*k:4d}-{11+10*k:<4d} {p*1e9:8.1f} {r[f'va{k}']:.5f} {1e3*(r[f'vmx{k}']-r[f'vmn{k}']):.2f}")
print(" node snapshots (clock low, 0.4 us before window end):")
for kk, v in sorted(r.values.items()):
    if kk.startswith("s_"):
        print(f"  {kk} {v:.4f}")
