"""Issue 26 item 3: the restored rows (1 uA) at the worst corners of the last full run
(docs/spec_report_full.md, session 9), with the spec's own chains (full form).
Prints vce_state11, ripple state 11, P11/P00 and equal output at 1 uA, and the no-load ratio."""
import sys
from coxpump import env
from coxpump.sim import corners as cn, pump_bench as pb
from coxpump.sim.benches import charge_pump as cp
pump, cnt = pb.netlists("schematic")

def one(job):
    text, kind = job
    c = cn.from_text(text)
    try:
        return job, (cp.state11_chain if kind == "11" else cp.state00_chain)(c, False, pump, cnt)
    except Exception as e:
        return job, e

jobs = [(t, k) for t in sys.argv[1:] for k in ("11", "00")]
res = dict(env.parallel(one, jobs))
def f(r):
    return "ABORTED" if isinstance(r, (Exception, type(None))) else f"vout {r.vout:.4f} V P {r.power*1e9:.0f} nW ripple {r.ripple_mv:.1f} mV drift {r.drift_mv:+.1f} [{r.run.numerics}, {len(r.points)} pts]"
for t in sys.argv[1:]:
    c = cn.from_text(t)
    r11c, r00c = res[(t, "11")], res[(t, "00")]
    if isinstance(r11c, Exception):
        print(f"{t}: state 11 chain ABORTED ({' '.join(str(r11c).split())[:150]})"); r11c = (None, None, None)
    if isinstance(r00c, Exception):
        print(f"{t}: state 00 chain ABORTED ({' '.join(str(r00c).split())[:150]})"); r00c = (None, None)
    ll, a11, n11 = r11c
    a00, n00 = r00c
    line = f"{t}: hold VCE11 {100 * ll.vout_at(pb.IL_HOLD) / (3 * c.vdd_v):.2f} %" if ll else f"{t}: hold line ABORTED"
    line += f" | 1 uA: 00 {f(a00)}; 11 {f(a11)}"
    if isinstance(a00, pb.AtLoad) and isinstance(a11, pb.AtLoad):
        line += f"; VCE11 {100 * a11.vout / (3 * c.vdd_v):.2f} %; P11/P00 {a11.power / a00.power:.4f}; equal {100 * (a11.vout - a00.vout) / a00.vout:+.2f} %"
    line += f" | no load: 00 {f(n00)}; 11 {f(n11)}"
    if isinstance(n00, pb.AtLoad) and isinstance(n11, pb.AtLoad):
        line += f"; P11/P00 {n11.power / n00.power:.4f}"
    print(line, flush=True)
