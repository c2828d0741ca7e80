"""The project's held-state figure: run_state + state_power (as benches/charge_pump.py).
usage: proj_state.py STATE typ|ff [RCL]   (RCL: series R of CL instead of the template's (10 ohm
since session 10; 1k before);
the runs then go to build/sim/charge_pump/state_r<RCL>/)"""
import re
import sys
from coxpump.sim import pump_bench as pb, corners as cn, counter
from coxpump.verify.netlist import netlist
state = sys.argv[1]; corner = sys.argv[2] if len(sys.argv) > 2 else "typ"
rcl = sys.argv[3] if len(sys.argv) > 3 else None
tag = ""
if rcl:
    orig = pb._template
    def patched(name, _o=orig):
        t = _o(name)
        assert re.search(r"^RCL vcl 0 \S+$", t, re.M)
        return re.sub(r"^RCL vcl 0 \S+$", f"RCL vcl 0 {rcl}", t, flags=re.M)
    pb._template = patched
    tag = f"_r{rcl}"
c = cn.TYPICAL if corner == "typ" else cn.from_text("ff/bcs/bcs -40C 1.32V")
pump = netlist("charge_pump"); cnt = counter.spice_netlist("typ")
r = pb.run_state(c, state, 0.0, pump, cnt, 12e-6, tag=tag)
p = pb.state_power(r, c, 12e-6)
s1 = r.settle_run
print(f"{state} {corner} RCL={rcl or 'template'}: P={p*1e9:.1f} nW vavg={r['vavg']:.4f} vdrift={r['vdrift']:.4f} "
      f"d={1e3*(r['vavg']-r['vdrift']):.2f} mV ivdd={r['ivdd']:.4e} vck={r['vckavg']:.4f} numerics={r.numerics}")
print(" settle vavg", s1['vavg'], "deck", r.deck, s1.deck)
print(" snaps", {k: v for k, v in s1.values.items() if k.startswith('snap')})
