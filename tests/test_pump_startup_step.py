"""The start-up bench's time step (pump_bench.STARTUP_TSTEP) against a reference step: the
same deck at the typical corner, every figure of the bench compared within the stated
tolerance (pump_bench.STEP_TOLERANCE). Two real transients of about 100 s and 190 s (one
core each)."""
from __future__ import annotations

import math

import pytest

from coxpump import env
from coxpump.sim import corners as cn
from coxpump.sim import pump_bench as pb


def _result(**kw) -> pb.StartupResult:
    base = dict(corner=cn.TYPICAL, run=None, v00=3.0478, v11=2.8262, rise_us=21.0, ripple00_mv=33.7,
                ripple11_mv=15.1, settle_err=0.009, margin_v=0.0708, margin_at="s4_nbout")
    return pb.StartupResult(**(base | kw))


def test_agreement_fails_just_past_each_tolerance():
    ref = _result()
    assert all(ok for _, _, ok in pb.step_agreement(_result(), ref).values())
    vdd3 = 3 * cn.TYPICAL.vdd_v
    past = {  # each figure moved 1.2x its tolerance, the others equal
        "vce00_pct": dict(v00=ref.v00 + 1.2 * 0.05e-2 * vdd3), "t90_us": dict(rise_us=ref.rise_us + 0.12),
        "ripple00_mv": dict(ripple00_mv=ref.ripple00_mv - 0.6), "ripple11_mv": dict(ripple11_mv=ref.ripple11_mv + 0.6),
        "v11_mv": dict(v11=ref.v11 - 2.4e-3), "margin_mv": dict(margin_v=ref.margin_v + 2.4e-3)}
    assert set(past) == set(pb.STEP_TOLERANCE)
    for fig, kw in past.items():
        res = pb.step_agreement(_result(**kw), ref)
        assert [k for k, (_, _, ok) in res.items() if not ok] == [fig], fig
        inside = {k: ref.__dict__[k] + 0.8 * (v - ref.__dict__[k]) for k, v in kw.items()}
        assert all(ok for _, _, ok in pb.step_agreement(_result(**inside), ref).values()), fig
    assert not pb.step_agreement(_result(v00=math.nan), ref)["vce00_pct"][2]


def test_startup_step_agrees_with_the_reference_step_at_typical():
    from coxpump.sim import counter
    from coxpump.verify.netlist import netlist
    pump, cnt = netlist("charge_pump"), counter.spice_netlist("typ")
    run, ref = env.parallel(lambda step: pb.run_startup(cn.TYPICAL, True, pump, cnt, tstep=step),
                            [pb.STARTUP_TSTEP, pb.REFERENCE_TSTEP])
    res = pb.step_agreement(run, ref)
    print(f"start-up at typical, {pb.STARTUP_TSTEP} against {pb.REFERENCE_TSTEP} "
          f"({run.run.seconds:.0f} s, {ref.run.seconds:.0f} s): "
          + ", ".join(f"{k} {d:.3g} (tol {t:g})" for k, (d, t, _) in res.items()))
    # a comparison of steps, not of integration methods: both under the first setting
    assert run.numerics == ref.numerics == pb.STARTUP_NUMERICS[0][0]
    bad = {k: v for k, v in res.items() if not v[2]}
    assert not bad, f"{pb.STARTUP_TSTEP} disagrees with {pb.REFERENCE_TSTEP}: {bad}"
