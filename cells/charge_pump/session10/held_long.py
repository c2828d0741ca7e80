"""The project's measuring step (pump_bench.state_deck, bench_power.spice: same .ic snapshot,
20 pF + the template's series R (10 ohm since session 10, 1k before; rcl= sets it), gear2
reltol 1e-5, 2 ns edges) run long, supply charge per 10 us window.
usage: held_long.py NAME TSTOP_US [edge=2n] [rcl=1k]"""
import sys, re
from coxpump.sim import pump_bench as pb, corners as cn, counter
from coxpump.sim.ngspice import run as ng_run
from coxpump.verify.netlist import netlist
name, tstop_us = sys.argv[1], float(sys.argv[2])
kw = dict(a.split("=", 1) for a in sys.argv[3:])
c = cn.TYPICAL
tag = ""
if "rcl" in kw:
    orig = pb._template
    def patched(n, _o=orig):
        t = _o(n); assert re.search(r"^RCL vcl 0 \S+$", t, re.M)
        return re.sub(r"^RCL vcl 0 \S+$", f"RCL vcl 0 {kw['rcl']}", t, flags=re.M)
    pb._template = patched
    tag = f"_r{kw['rcl']}"
pump = netlist("charge_pump"); cnt = counter.spice_netlist("typ")
# the project's settling run (run folder of proj_state.py) gives the start
st = pb.run_state(c, "00", 0.0, pump, cnt, 12e-6, tag=tag).settle_run
start = {n: st[pb._snap_name(n)] for n in pb.SNAP_NODES}
start["vout"] = st["vavg"]
nw = int((tstop_us - 2) // 10)
meas = [f"meas tran q{k} find v(qvdd) at={2 + 10 * k}u-1n" for k in range(nw + 1)]
meas += [f"meas tran va{k} avg v(vout) from={2 + 10 * k}u to={12 + 10 * k}u" for k in range(nw)]
meas += [f"meas tran s_{n.replace('xdut.','').replace('.','_')} find v({n}) at={tstop_us - 0.6}u"
         for n in ("xdut.n1", "xdut.n3", "xdut.xs1.na", "xdut.xs2.na", "xdut.xs4.na", "xdut.xs4.nb")]
deck = pb.state_deck(c, "00", 0.0, pump, cnt, tstop_us * 1e-6, start=start, extra_meas="\n".join(meas))
if "edge" in kw:
    e = kw["edge"]; th = 0.5e-6 - float(e.rstrip("n")) * 1e-9
    deck = re.sub(r"^Vclk .*$", f"Vclk clk 0 PULSE(0 {{vd}} 5e-07 {e} {e} {th:.6g} 1e-06)", deck, flags=re.M)
r = ng_run(deck, f"p00/{name}")
print(f"{name}: deck {r.deck} ({r.seconds:.0f} s); start = project settle run {st.deck}")
for k in range(nw):
    p = (r[f"q{k+1}"] - r[f"q{k}"]) * 1e-9 / 10e-6 * c.vdd_v
    print(f" {2+10*k:4d}-{12+10*k:<4d} P {p*1e9:8.1f} nW  vavg {r[f'va{k}']:.5f}")
print(" project figures at its own t_stop would be: vavg", r.values.get("vavg"))
for kk, v in sorted(r.values.items()):
    if kk.startswith("s_"):
        print(f"  {kk} {v:.4f}")
