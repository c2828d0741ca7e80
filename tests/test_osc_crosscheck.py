"""Second measurements of the oscillator bench (coxpump/sim/osc_crosscheck.py).

Without simulation: each check passes on a synthetic clock whose figures are known and
fails on a doubled figure, a swapped edge or sense, a peak for a mean.
With simulation (4 short runs, the spec bench's own typical-corner decks, called as
coxpump/sim/benches/oscillators.run calls them): the bench's figures against the
second measurements from the same runs' waveforms, and clock_select within 2 %.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from coxpump.sim import osc_crosscheck as x

VDD = 1.2


def clock(f=1e6, duty=0.3, periods=20, t_on=0.0, dt=1e-9, i_bias=200e-9, q_spike=20e-15,
          t_end=None):
    """A synthetic clock: v(out) a trapezoid wave (1 ns edges) of frequency f and duty,
    first rise (vdd/2 crossing) at t_on + 0.5 ns; i(Vdd) = -(bias + a 2 ns charging pulse of
    q_spike at each rise). Returns t, v, i and the true rise times."""
    t_end = t_end if t_end is not None else t_on + periods / f
    t = np.arange(0.0, t_end, dt)
    ph = ((t - t_on) * f) % 1.0
    edge = 1e-9 * f
    v = np.where(ph < edge, ph / edge, np.where(ph < duty, 1.0,
                 np.where(ph < duty + edge, 1.0 - (ph - duty) / edge, 0.0))) * VDD
    v[t < t_on] = 0.0
    spike = np.where((ph < 2e-9 * f) & (t >= t_on), q_spike / 2e-9, 0.0)
    i = -(i_bias + spike)
    rises = t_on + 0.5e-9 + np.arange(periods) / f
    return t, v, i, rises


# ---- crossings and counted edges -----------------------------------------------------

def test_crossings_interpolate_and_tell_rise_from_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert np.allclose(x.crossings(t, v, 0.25), [0.25])
    assert np.allclose(x.crossings(t, v, 0.25, rising=False), [2.75])


def test_counted_edges_agree_with_the_true_frequency_and_not_with_double_or_half():
    t, v, _, rises = clock(f=1e6, periods=15)
    t0, t1 = 3.3e-6, 12.3e-6            # 9 us, not aligned with the edges
    n = x.edge_count(t, v, VDD / 2, t0, t1)
    assert n == np.count_nonzero((rises >= t0) & (rises < t1)) == 9
    assert x.frequency_agrees(1e6, n, t1 - t0)
    assert x.frequency_agrees(0.95e6, n, t1 - t0)          # within one edge of 9 us
    assert not x.frequency_agrees(2e6, n, t1 - t0)          # doubled figure
    assert not x.frequency_agrees(0.5e6, n, t1 - t0)        # halved (periods of two cycles)
    assert not x.frequency_agrees(float("nan"), n, t1 - t0)
    # counting both edges (a swapped sense counted twice) reads double
    both = n + np.count_nonzero((x.crossings(t, v, VDD / 2, rising=False) >= t0)
                                & (x.crossings(t, v, VDD / 2, rising=False) < t1))
    assert not x.frequency_agrees(1e6, both, t1 - t0)
    assert x.count_frequency(t, v, VDD / 2, t0, t1) == pytest.approx(1e6, rel=0.12)


# ---- duty ----------------------------------------------------------------------------

def test_duty_from_high_and_low_time():
    t, v, _, _ = clock(duty=0.3, periods=10)
    r, f = x.period_edges(t, v, VDD / 2, 2.2e-6, 5)
    assert len(r) == 6 and len(f) == 5
    d = x.duty_from_edges(r, f)
    assert d == pytest.approx(0.3, abs=1e-3)
    assert x.duty_agrees(0.3, d)
    assert not x.duty_agrees(0.6, d)                         # doubled
    assert not x.duty_agrees(0.7, d)                         # rise for fall: the low time
    assert not x.duty_agrees(float("nan"), d)


def test_duty_swapped_edge_or_sense_reads_the_low_time():
    t, v, _, _ = clock(duty=0.3, periods=10)
    # a swapped edge: falls taken as rises (the periods start at the fall)
    f_as_r = x.crossings(t, v, VDD / 2, rising=False)
    f_as_r = f_as_r[f_as_r >= 2.2e-6][:6]
    r_as_f = np.array([x.crossings(t, v, VDD / 2)[x.crossings(t, v, VDD / 2) > a][0] for a in f_as_r[:-1]])
    assert not x.duty_agrees(0.3, x.duty_from_edges(f_as_r, r_as_f))
    # a swapped sense: the inverted output
    r, f = x.period_edges(t, VDD - v, VDD / 2, 2.2e-6, 5)
    assert x.duty_from_edges(r, f) == pytest.approx(0.7, abs=2e-3)
    assert not x.duty_agrees(0.3, x.duty_from_edges(r, f))


def test_period_edges_say_when_the_run_is_short():
    t, v, _, _ = clock(periods=4)
    with pytest.raises(ValueError, match="rises"):
        x.period_edges(t, v, VDD / 2, 0.0, 10)


# ---- supply current ------------------------------------------------------------------

def test_window_mean_is_exact_on_a_line_and_checks_its_window():
    t = np.linspace(0.0, 1.0, 11)
    assert x.window_mean(t, 2 * t, 0.05, 0.95) == pytest.approx(1.0)
    with pytest.raises(ValueError, match="outside"):
        x.window_mean(t, t, 0.5, 1.5)


def test_current_windows_of_whole_periods_agree_and_catch_peak_double_and_sign():
    t, v, i, _ = clock(duty=0.3, periods=12, i_bias=200e-9, q_spike=20e-15, dt=0.25e-9)
    true = 200e-9 + 20e-15 * 1e6                          # 220 nA
    r, f = x.period_edges(t, v, VDD / 2, 2.2e-6, 7)
    cuts = x.mid_low(r, f)
    i1, i2 = x.current_windows(t, i, cuts, 3)
    # (the sampled 2 ns pulse integrates to one extra sample of it: +0.4 %)
    assert i1 == pytest.approx(true, rel=5e-3) and i2 == pytest.approx(true, rel=5e-3)
    assert x.current_agrees(true, i1, i2)
    assert not x.current_agrees(2 * true, i1, i2)               # doubled
    assert not x.current_agrees(-true, i1, i2)                  # sense: current into the supply
    assert not x.current_agrees(float(-i.min()), i1, i2)        # the peak (min of i(Vdd)) for the mean
    assert not x.current_agrees(float(-i.max()), i1, i2)        # the floor (max of i(Vdd)) for the mean
    # windows that are not whole periods: rise to fall (a swapped edge) holds the spike in 30 %
    hi = -x.window_mean(t, i, r[0], f[0])
    assert not x.current_agrees(hi, i1, i2)
    # two windows that disagree (a run still settling) fail however close the mean
    assert not x.current_agrees(true, 0.9 * true, 1.1 * true)
    with pytest.raises(ValueError, match="cuts"):
        x.current_windows(t, i, cuts[:5], 3)


# ---- clock_select --------------------------------------------------------------------

def test_select_follows_the_selected_oscillator():
    ring, relax = 0.990e6, 0.848e6
    assert x.select_agrees(0.9898e6, 0.8479e6, ring, relax)
    assert not x.select_agrees(0.8479e6, 0.9898e6, ring, relax)     # sel sense swapped
    assert not x.select_agrees(0.8479e6, 0.8479e6, ring, relax)     # relaxation at both
    assert not x.select_agrees(2 * 0.9898e6, 0.8479e6, ring, relax)  # doubled
    assert not x.select_agrees(0.9898e6, float("nan"), ring, relax)
    # closer to its own than to the other is not enough: 3 % off fails
    assert not x.select_agrees(0.96e6, 0.8479e6, ring, relax)


# ---- with simulation: the spec bench's typical decks ----------------------------------

@pytest.fixture(scope="module")
def typical():
    """The four typical-corner runs of the short-form spec bench (schematic view), called as
    oscillators.run calls measure(); with their second measurements."""
    from coxpump import env
    from coxpump.sim import corners
    from coxpump.sim.benches import oscillators as osc
    c = corners.TYPICAL
    form = osc.SHORT
    jobs = [("ring_oscillator", None), ("relaxation_oscillator", None), ("clock_source", 0), ("clock_source", 1)]
    nets = {cell: osc.cell_netlist(cell, "schematic") for cell, _ in jobs}
    runs = env.parallel(lambda j: osc.measure(j[0], c, nets[j[0]], form, seed=None, sel=j[1], tag="schematic"), jobs)
    out = {}
    for (cell, sel), m in zip(jobs, runs):
        s = x.second(m["deck"], c.vdd_v, form.tmeas_us * 1e-6, form.nper)
        out[(cell, sel)] = (m, s)
        print(f"{cell} sel={sel}: f {m['freq'] / 1e6:.5f} MHz, edges {s.n_edges} in {s.window_s * 1e6:.2f} us "
              f"(f*T {m['freq'] * s.window_s:.3f}); duty {100 * m['duty']:.3f} / {100 * s.duty:.3f} %; "
              f"I {m['current'] * 1e9:.2f} nA, windows {s.i_w1 * 1e9:.2f} {s.i_w2 * 1e9:.2f} nA")
    return out


def test_decks_name_their_bench_and_are_the_rows_decks(typical):
    from coxpump import env
    for (cell, sel), (m, s) in typical.items():
        first = m["deck"].read_text().splitlines()[0]
        bench = "bench_duty.spice" if cell == "clock_source" else "bench_freq.spice"
        assert first == f"* bench: cells/{cell}/{bench}"
        assert (env.REPO / first.split()[-1]).is_file()


def test_frequency_counted_edges(typical):
    for key, (m, s) in typical.items():
        assert x.frequency_agrees(m["freq"], s.n_edges, s.window_s), (key, m["freq"], s.n_edges)
        assert not x.frequency_agrees(2 * m["freq"], s.n_edges, s.window_s)


def test_duty_high_against_low_time(typical):
    for key, (m, s) in typical.items():
        assert x.duty_agrees(m["duty"], s.duty), (key, m["duty"], s.duty)
    # the ring's duty is 49.2 %: its low time (a swapped edge) is 50.8 %, outside the tolerance
    m, s = typical[("ring_oscillator", None)]
    assert not x.duty_agrees(1 - m["duty"], s.duty)


def test_supply_current_two_windows(typical):
    for key, (m, s) in typical.items():
        assert x.current_agrees(m["current"], s.i_w1, s.i_w2), (key, m["current"], s.i_w1, s.i_w2)
        assert not x.current_agrees(2 * m["current"], s.i_w1, s.i_w2)


def test_clock_select_within_two_percent(typical):
    f = {k: m["freq"] for k, (m, s) in typical.items()}
    assert x.select_agrees(f[("clock_source", 0)], f[("clock_source", 1)],
                           f[("ring_oscillator", None)], f[("relaxation_oscillator", None)])
    # and by the counted edges of clk
    cnt = {k: s.f_count for k, (m, s) in typical.items()}
    assert math.isclose(cnt[("clock_source", 0)], cnt[("ring_oscillator", None)], rel_tol=0.12)
    assert math.isclose(cnt[("clock_source", 1)], cnt[("relaxation_oscillator", None)], rel_tol=0.12)
