"""Cross-checks of the held-state figures at typical (issue 15), each against an independent
reading of the same quantity:

- vce_state11_hold (load line, the row's method) against a direct transient at the hold load and
  20 pF started on the line's prediction;
- the input power of both states held with no dc load and at 1 uA (the power bench's charge
  integrator, what the rows use) against the average supply current of the same run;
- reducer_half_level (vck/VDD of state 11 held with no dc load) against vck/VDD in the
  load-line bench at its two points, extrapolated to no pump current;
- vce_state11 at 1 uA (the direct run) against the forced points' vout at 1 uA, and the
  ripple of state 11 at 1 uA against IL / (2 f CL).

The comparisons are the pure functions of coxpump/sim/crosscheck.py; the first tests feed
them known-bad readings (a doubled figure, a swapped sign, a minimum in place of a maximum)
without simulating. The simulation tests call the spec bench's functions exactly as
coxpump/sim/benches/charge_pump.py does (the same decks as `make spec QUICK=1` at typical);
the one extra run is the direct transient (20 us).
"""
import math
import re

import pytest

from coxpump import env
from coxpump.sim import corners as cn
from coxpump.sim import crosscheck as xc
from coxpump.sim import pump_bench as pb
from coxpump.sim.benches import charge_pump as cp
from coxpump.sim.benches import clock_reducer as cr


# ---- the comparisons, without simulation ---------------------------------------------------
# readings of the typical corner (cells/charge_pump/report.md, session 8)
VDD = 1.2
VCE_LL, VCE_DIRECT, VCE_VOC = 91.6, 91.6, 98.7
P11, P00 = 737e-9, 1062e-9
LEVEL_ROW = 0.4929                                     # run_state, no dc load
LL_LEVELS = [(0.2489e-6, 0.47532), (0.7120e-6, 0.44053)]  # load-line bench (iout, vck/VDD)


def test_vce11_check_catches_the_errors_it_exists_for():
    assert xc.vce11_check(VCE_LL, VCE_DIRECT + 0.3).ok
    assert not xc.vce11_check(2 * VCE_LL, VCE_DIRECT).ok                 # doubled
    assert not xc.vce11_check(-VCE_LL, VCE_DIRECT).ok                    # swapped sign
    assert not xc.vce11_check(VCE_VOC, VCE_DIRECT).ok                    # the line's no-load maximum
    assert not xc.vce11_check(75.0, VCE_DIRECT).ok                       # the line's lower point
    assert not xc.vce11_check(float("nan"), VCE_DIRECT).ok
    # the session-8 question: 84.9 % (a direct transient read early) against 91.6 % fails
    assert not xc.vce11_check(VCE_LL, 84.9).ok


def test_direct_steady_vout_recovers_a_one_pole_settling():
    tau, v_inf = 40e-6, 3.30
    v = lambda t: v_inf - 0.2 * math.exp(-t / tau)
    # window averages of an exponential, 5 us apart
    avg = lambda a, b: v_inf + 0.2 * tau * (math.exp(-b / tau) - math.exp(-a / tau)) / (b - a)
    est = xc.direct_steady_vout(avg(10e-6, 15e-6), avg(15e-6, 20e-6), 5e-6, tau)
    assert est == pytest.approx(v_inf, abs=1e-4) and v(20e-6) < v_inf - 0.1
    assert xc.direct_steady_vout(3.3, 3.3, 5e-6, tau) == 3.3
    with pytest.raises(ValueError):
        xc.direct_steady_vout(3.2, 3.3, 5e-6, 0.0)


def test_power_check_catches_the_errors_it_exists_for():
    ivdd = -P11 / VDD                             # ngspice: negative while VDD delivers
    t_a, t_b = 7e-6, 12e-6
    q_a = 3.0                                     # nC drawn by t_a
    q_b = q_a + P11 / VDD * (t_b - t_a) / 1e-9
    p_q = xc.power_from_charge(q_a, q_b, t_a, t_b, VDD)
    assert p_q == pytest.approx(P11, rel=1e-12)
    p_i = xc.power_from_current(ivdd, VDD)
    assert xc.power_check(p_q, p_i).ok
    assert xc.power_check(p_q, 0.976 * p_i).ok    # the gear-2 average's 2.4 % (report, session 8)
    assert not xc.power_check(2 * p_q, p_i).ok                            # doubled
    assert not xc.power_check(-p_q, p_i).ok                               # swapped sign
    assert not xc.power_check(p_q, ivdd * VDD).ok                         # current's sign swapped
    assert not xc.power_check(xc.power_from_charge(q_b, q_a, t_a, t_b, VDD), p_i).ok  # window ends swapped
    assert not xc.power_check(P00, p_i).ok        # the larger state's power for the smaller
    assert not xc.power_check(p_q, P00 / VDD * VDD).ok
    assert not xc.power_check(float("nan"), p_i).ok
    with pytest.raises(ValueError):
        xc.power_from_charge(q_a, q_b, t_b, t_a, VDD)


def test_reducer_level_check_catches_the_errors_it_exists_for():
    other = xc.level_at_no_load(LL_LEVELS)
    assert other == pytest.approx(0.4940, abs=1e-4)
    assert xc.reducer_level_check(LEVEL_ROW, other).ok
    assert not xc.reducer_level_check(2 * LEVEL_ROW, other).ok           # doubled
    assert not xc.reducer_level_check(LEVEL_ROW / 2, other).ok           # halved (vck/(2 VDD))
    assert not xc.reducer_level_check(-LEVEL_ROW, other).ok              # swapped sign
    assert not xc.reducer_level_check(1.0, other).ok                     # vck = vdd (transparency)
    # the loaded point for the no-load one: the hold point's level, the heavier point's
    assert not xc.reducer_level_check(LEVEL_ROW, LL_LEVELS[0][1]).ok
    assert not xc.reducer_level_check(LEVEL_ROW, LL_LEVELS[1][1]).ok
    # the levels paired with the wrong currents (the lower level at the lighter load)
    (i0, l0), (i1, l1) = LL_LEVELS
    assert not xc.reducer_level_check(LEVEL_ROW, xc.level_at_no_load([(i0, l1), (i1, l0)])).ok
    assert not xc.reducer_level_check(float("nan"), other).ok
    with pytest.raises(ValueError):
        xc.level_at_no_load(LL_LEVELS[:1])


# ---- the decks: which bench, the design's load and clock -----------------------------------
@pytest.fixture(scope="module")
def nets():
    return pb.netlists("schematic")


def test_decks_name_their_bench_and_take_load_and_clock_from_the_design(nets):
    d = pb.design()
    assert pb.IL_HOLD == d["load_current_hold_a"] and pb.IL_WRITE == d["load_current_write_a"]
    period = 1 / d["clock_frequency_hz"]
    decks = {"bench_power.spice": pb.state_deck(cn.TYPICAL, "11", pb.IL_HOLD, *nets, 12e-6),
             "bench_vce_load.spice": pb.loadline_deck(cn.TYPICAL, "11", 0.9, *nets, 15e-6)}
    for name, deck in decks.items():
        assert deck.splitlines()[0] == f"* bench: cells/charge_pump/{name}"
        m = re.search(r"^Vclk clk 0 PULSE\(0 \{vd\} (\S+) 2n 2n (\S+) (\S+)\)$", deck, re.M)
        assert m and float(m.group(3)) == pytest.approx(period) and float(m.group(1)) == pytest.approx(period / 2)
    assert re.search(rf"^IL vout 0 PWL\(0 0 0.5u 0 1.5u {pb.IL_HOLD:.6g}\)$", decks["bench_power.spice"], re.M)
    captured = []
    orig = pb.run_numerics
    try:
        pb.run_numerics = lambda settings, make, name, keys: (captured.append(make(settings[0])), None, [])
        pb.run_line_step(*nets)
    finally:
        pb.run_numerics = orig
    line = captured[0]
    assert line.splitlines()[0] == "* bench: cells/charge_pump/bench_line_step.spice"
    w = float(re.search(r"sin\((\S+) \* time\)", line).group(1))
    assert w == pytest.approx(2 * math.pi / period, rel=1e-6)
    assert re.search(rf"^IL vout 0 {pb.IL_HOLD:.6g}$", line, re.M)


def test_rows_carry_the_decks_that_produced_them(nets, tmp_path, monkeypatch):
    """vce_state11, ripple (state=11), input_power_ratio and power_equal_output (held at 1 uA),
    vce_state11_hold, input_power_ratio_noload and reducer_half_level name every run behind
    them (stand-in runs: the state runs' settling step too, both load-line points, every forced
    point of the 1 uA search and its direct run)."""
    from coxpump.sim.ngspice import Run

    def fake_run(tag):
        return Run(tmp_path / tag, tmp_path / tag / "log", 0.0,
                   {"vavg": 3.3, "ivdd": -1e-6, "vckavg": 0.59, "vmax": 3.3, "vmin": 3.3, "vcmax": 3.31,
                    "vcmin": 3.29, "vdrift": 3.3, "iout": 0.25e-6, "qvdd_a": 1.0, "qvdd_b": 2.0})

    def state(c, s, il, pump, cnt, t_stop, seed=None, tag="", settle_s=None, **kw):
        r = fake_run(f"state_{s}_{c.temp_c:g}_{seed}")
        r.numerics, r.aborted_before = "gear2", 0
        r.settle_run = fake_run(f"settle_{s}_{c.temp_c:g}") if settle_s != 0 else None
        return r

    def line(c, s, pump, cnt, **kw):
        ll = pb.fit_line([(2.7, 0.57e-6), (3.24, 0.25e-6)])
        ll.runs = (fake_run(f"ll075_{c.temp_c:g}"), fake_run(f"ll09_{c.temp_c:g}"))
        return ll

    def at_load(c, s, il, pump, cnt, start_points=(), first=None, tag=""):
        r = fake_run(f"at_{s}_{c.temp_c:g}")
        r.numerics = "gear2"
        return pb.AtLoad(c, s, il, [(3.0, il)], (fake_run(f"pt_{s}_{c.temp_c:g}"),), r)
    monkeypatch.setattr(pb, "run_state", state)
    monkeypatch.setattr(pb, "run_loadline", line)
    monkeypatch.setattr(pb, "run_at_load", at_load)
    monkeypatch.setattr(pb, "run_startup", lambda *a, **k: RuntimeError("not run here"))
    rows = cp.run(True, "schematic") + cr.run(True, "schematic", seeds=1)
    for r in rows:
        t = f"{r.temp_c:g}"
        names = [d.parent.name for d in r.decks]
        if r.parameter == "vce_state11_hold":
            assert names == [f"ll075_{t}", f"ll09_{t}"]
        elif r.parameter == "vce_state11" or (r.parameter == "ripple" and "state=11" in r.corner):
            assert names == [f"at_11_{t}", f"pt_11_{t}"]
        elif r.parameter in ("input_power_ratio", "power_equal_output", "input_power_ratio_noload"):
            assert names == [f"at_00_{t}", f"pt_00_{t}", f"at_11_{t}", f"pt_11_{t}"]
        elif r.parameter == "reducer_half_level":
            assert r.decks and all(d.name == "deck.spice" for d in r.decks)
            assert len(r.decks) == (1 if r.seed else 2)
    assert {"vce_state11", "vce_state11_hold", "input_power_ratio", "power_equal_output", "input_power_ratio_noload",
            "reducer_half_level", "ripple"} <= {r.parameter for r in rows}


# ---- the cross-checks, simulated at typical ---------------------------------------------------
@pytest.fixture(scope="module")
def typical(nets):
    """The typical corner's runs of `make spec QUICK=1` (the bench module's own calls, same
    decks): the state-11 chain (load line, then state 11 at 1 uA and with no dc load from its
    points) and the state-00 chain (1 uA, then no dc load from its points), side by side."""
    pump, cnt = nets
    c = cn.TYPICAL

    def one(job):
        return (cp.state11_chain if job == "11" else cp.state00_chain)(c, True, pump, cnt)
    (ll, at11, r11), (at00, r00) = env.parallel(one, ["11", "00"])
    return c, ll, {"11": r11, "00": r00, "11@1uA": at11, "00@1uA": at00}


def test_vce11_load_line_against_a_direct_transient(nets, typical):
    c, ll, _ = typical
    row = xc.vce_pct(ll.vout_at(pb.IL_HOLD), c.vdd_v)
    d = pb.run_hold_direct(c, ll, *nets)
    r = d.run
    v_inf = xc.direct_steady_vout(r["vdrift"], r["vavg"], 5e-6, ll.rout * 20e-12)
    check = xc.vce11_check(row, xc.vce_pct(v_inf, c.vdd_v))
    print(f"{check}; load-line point at {d.v_pred:.4f} V delivers {d.point['iout'] * 1e9:.1f} nA "
          f"(hold load {pb.IL_HOLD * 1e9:.0f} nA); direct from there: vout {r['vdrift']:.5f} -> "
          f"{r['vavg']:.5f} V (0-5 -> 5-10 us), steady {v_inf:.4f} V")
    assert check.ok, check


@pytest.mark.parametrize("state", ["00", "11"])
def test_input_power_against_the_average_supply_current(typical, state):
    c, _, runs = typical
    r = runs[state]
    check = xc.power_check(r.power, xc.power_from_current(r.run["ivdd"], c.vdd_v))
    print(check)
    assert check.ok, check


def test_reducer_level_against_the_load_line_bench(typical):
    """The row's level (no dc load) against the load-line bench's vck at its two points (the
    row's load-line runs), extrapolated to no pump current: another bench, vout forced."""
    c, ll, runs = typical
    other = xc.level_at_no_load([(r["iout"], r["vckavg"] / c.vdd_v) for r in ll.runs])
    check = xc.reducer_level_check(runs["11"].run["vckavg"] / c.vdd_v, other)
    print(check)
    assert check.ok, check


# ---- the states held at the Specification's load (1 uA) ---------------------------------------
def test_vout_at_current_interpolates_between_the_bracketing_points():
    pts = [(2.70, 0.712e-6), (3.24, 0.249e-6), (2.3642, 0.9411e-6), (2.2777, 0.9844e-6)]
    v = xc.vout_at_current(pts, 1e-6)
    assert v == pytest.approx(2.2777 - (1e-6 - 0.9844e-6) * (2.3642 - 2.2777) / (0.9844e-6 - 0.9411e-6))
    # with a point past 1 uA it interpolates between that one and the nearest below
    assert xc.vout_at_current(pts + [(2.20, 1.02e-6)], 1e-6) == pytest.approx(
        2.2777 + (1e-6 - 0.9844e-6) * (2.20 - 2.2777) / (1.02e-6 - 0.9844e-6))
    assert math.isnan(xc.vout_at_current(pts[:1], 1e-6))


def test_at_load_checks_catch_the_errors_they_exist_for():
    row, ref = 62.99, 62.40
    assert xc.at_load_vce_check(row, ref).ok
    assert not xc.at_load_vce_check(2 * row, ref).ok and not xc.at_load_vce_check(row / 2, ref).ok
    assert not xc.at_load_vce_check(86.14, ref).ok                   # state 00's figure in its place
    assert not xc.at_load_vce_check(ref + 1.51, ref).ok and xc.at_load_vce_check(ref + 1.49, ref).ok
    assert not xc.at_load_vce_check(math.nan, ref).ok
    hand = xc.ripple_hand(1e-6, 1e6, 20e-12)
    assert xc.check_ripple(21.1e-3, 1e-6, 1e6, 20e-12, band=xc.RIPPLE_AT_LOAD_BAND).ok
    for bad in (2 * 21.1e-3, 21.1e-3 / 2, -21.1e-3):
        assert not xc.check_ripple(bad, 1e-6, 1e6, 20e-12, band=xc.RIPPLE_AT_LOAD_BAND).ok
    assert hand == pytest.approx(25e-3)


@pytest.fixture(scope="module")
def at_load_typical(typical):
    """Both states held at 1 uA at typical (the spec's runs, from the fixture above)."""
    c, _, runs = typical
    return c, {"00": runs["00@1uA"], "11": runs["11@1uA"]}


def test_vce_state11_at_1ua_against_the_forced_points(at_load_typical):
    c, at = at_load_typical
    r = at["11"]
    check = xc.at_load_vce_check(xc.vce_pct(r.vout, c.vdd_v),
                                 xc.vce_pct(xc.vout_at_current(r.points, pb.IL_WRITE), c.vdd_v))
    print(f"{check}; forced points {r.points}; direct drift {r.drift_mv:+.2f} mV/5 us")
    assert check.ok, check


@pytest.mark.parametrize("state", ["00", "11"])
def test_power_at_1ua_against_the_average_supply_current(at_load_typical, state):
    c, at = at_load_typical
    r = at[state]
    check = xc.power_check(r.power, xc.power_from_current(r.run["ivdd"], c.vdd_v))
    print(check)
    assert check.ok, check


def test_ripple_of_state_11_at_1ua_against_the_hand_figure(at_load_typical):
    c, at = at_load_typical
    check = xc.check_ripple(at["11"].ripple_mv * 1e-3, pb.IL_WRITE, pb.F_CLK, pb.CL_F, "ripple, state 11 at 1 uA",
                            band=xc.RIPPLE_AT_LOAD_BAND)
    print(check)
    assert check.ok, check


def test_the_searches_take_the_bracketing_points_in_either_order():
    """next_level (the forced-point search) and vout_at_current (its cross-check) pick the
    nearest point on each side of the load current, whatever order the points come in: the
    nearest below is the largest current under il, the nearest above the smallest over it."""
    pts = [(3.24, 0.249e-6), (2.70, 0.712e-6), (2.20, 1.02e-6), (1.50, 1.30e-6), (2.3642, 0.9411e-6)]
    want = 2.3642 + (1e-6 - 0.9411e-6) * (2.20 - 2.3642) / (1.02e-6 - 0.9411e-6)
    for order in (pts, pts[::-1]):
        assert pb.next_level(order, 1e-6, "11") == pytest.approx(want)
        assert xc.vout_at_current(order, 1e-6) == pytest.approx(want)
    # one point only: the hand output resistance gives the step
    assert pb.next_level([(3.0, 0.5e-6)], 1e-6, "00") == pytest.approx(3.0 - pb._hand_rout("00") * 0.5e-6)
