"""Issue 26: the 1 uA figures at typical under trap against gear-2 (the noise of the list entries)."""
from coxpump import env
from coxpump.sim import corners as cn, pump_bench as pb
c = cn.TYPICAL
pump, cnt = pb.netlists("schematic")
ll = pb.run_loadline(c, "11", pump, cnt, workers=1)
def one(s):
    return s, pb.run_at_load(c, s, pb.IL_WRITE, pump, cnt, list(ll.points) if s == "11" else [], first="trap")
res = dict(env.parallel(one, ["00", "11"]))
for s, r in res.items():
    print(f"trap state {s}: vout {r.vout:.4f} V VCE {100*r.vout/(3*c.vdd_v):.2f} % P {r.power*1e9:.1f} nW ripple {r.ripple_mv:.2f} mV drift {r.drift_mv:+.2f} [{r.run.numerics}] pts {[(round(v,4), round(i*1e6,4)) for v,i in r.points]}")
print(f"trap P11/P00 {res['11'].power/res['00'].power:.4f} equal {100*(res['11'].vout-res['00'].vout)/res['00'].vout:+.2f} %")
