"""Second measurements of the oscillator bench, from the waveform its deck writes.

The bench (coxpump/sim/benches/oscillators.py) measures with ngspice `meas`: the period
over `nper` periods from the first rise of v(out) through vdd/2 after `tmeas`, the duty as
the first high time over that mean period, the supply current as the charge drawn from
Vdd over those periods (a charge integrator in the deck, read at the two bounding rises). Each deck also writes its waveform (oscillators.WAVE: time, v(out), i(Vdd)); the
functions here measure the same quantities a second way from it, in plain numpy:

- frequency: the rising crossings of vdd/2 counted in a fixed window (tmeas .. end of the
  run) over the window's length. For a periodic signal the count n and f*T differ by less
  than one edge, so the check is |n - f_bench*T| <= EDGE_SLACK (about 11 % of f in the
  short form's 9 us window): a doubled or halved figure is 9 edges off, a miss.
- duty: the summed high time (rise to the next fall) against the summed low time (fall to
  the next rise) over the bench's own nper periods; the bench reads one high time.
- supply current: the mean of -i(Vdd) over two separate windows of nper whole periods
  each, cut in the middle of the low phase (no edge there), ends interpolated; the two
  agree and their mean agrees with the bench's figure. The bench read AVG i(Vdd) until
  issue 15: ngspice 45's AVG does not interpolate the window's ends (its sum runs from the
  first sample after `from` to the last before `to`), drops the sliver of the edge spike
  between those samples and read up to ~3 % low (clock_source sel=1 typical: 231.1 nA,
  whole periods 237.6 nA). The charge integrator is the solver's own charge; the trapezoid
  sum over the time points (these windows) reads 0.5-3 % below it under gear-2 (typical,
  short form: ring 195.8 against 194.9 nA, relaxation 217.3 / 213.1, clock_source sel=0
  232.8 / 228.2, sel=1 246.6 / 239.7; at tt -40 C 1.08 V sel=0: 253.4 / 247.6, AVG 242.4).
- clock_select: clk at sel=0 at the ring's frequency and at sel=1 at the relaxation
  oscillator's, each within SELECT_REL.

Tolerances are set from the typical-corner figures (short form, schematic view;
tests/test_osc_crosscheck.py prints them), wide enough for the two methods' differences
and tight enough that a doubled figure, a swapped edge (fall for rise, low for high) or a
peak for a mean fails. Typical: |n - f*T| 0.09-0.37 edges; duty within 0.075 % (absolute);
current windows within 0.9 % of each other, their mean 0.5-2.9 % below the bench's charge;
clk within 0.012 % of its oscillator. A duty of 50.0 % (relaxation) reads the same with its
edges swapped: that swap is caught only where the duty is off 50 % (ring 49.2 %: the
low time, 50.8 %, is 1.7 % off, the tolerance 0.3 %).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

EDGE_SLACK = 1.0          # counted edges against f*T: the counting bound itself (seen: <= 0.37)
DUTY_ABS = 0.003          # duty (0..1), absolute: bench vs summed high/low time (seen: <= 0.00075)
CURRENT_PAIR_REL = 0.03   # the two current windows against each other (seen: <= 0.9 %)
CURRENT_BENCH_REL = 0.04  # the windows' mean against the bench's charge (seen: <= 2.9 %, the sum reads low)
SELECT_REL = 0.02         # clk against the selected oscillator's own frequency (the project's 2 %)


def read_wave(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """time (s), v(out) (V), i(Vdd) (A) of a wave file (wrdata with wr_singlescale and
    wr_vecnames: one header line, then three columns)."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected time, v(out), i(Vdd)")
    return data[:, 0], data[:, 1], data[:, 2]


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times where v crosses `level` upward (rising) or downward, interpolated linearly
    between the two samples around each crossing."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    k = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def edge_count(t, v, level: float, t0: float, t1: float) -> int:
    """Rising crossings of `level` with t0 <= t < t1."""
    r = crossings(t, v, level)
    return int(np.count_nonzero((r >= t0) & (r < t1)))


def count_frequency(t, v, level: float, t0: float, t1: float) -> float:
    """Counted edges over the window's length (Hz)."""
    return edge_count(t, v, level, t0, t1) / (t1 - t0)


def frequency_agrees(f_bench: float, n_edges: int, window_s: float, slack: float = EDGE_SLACK) -> bool:
    """The counted edges agree with a frequency: |n - f*T| <= slack."""
    return math.isfinite(f_bench) and abs(n_edges - f_bench * window_s) <= slack


def period_edges(t, v, level: float, t_from: float, nper: int) -> tuple[np.ndarray, np.ndarray]:
    """The nper+1 rises from the first rise after t_from, and the first fall after each of
    the first nper of them (the bench's own periods)."""
    r = crossings(t, v, level, rising=True)
    f = crossings(t, v, level, rising=False)
    r = r[r >= t_from][:nper + 1]
    if len(r) < nper + 1:
        raise ValueError(f"period_edges: {len(r)} rises after {t_from:g} s, need {nper + 1}")
    falls = []
    for a, b in zip(r[:-1], r[1:]):
        fk = f[(f > a) & (f < b)]
        if len(fk) == 0:
            raise ValueError(f"period_edges: no fall between the rises at {a:g} and {b:g} s")
        falls.append(fk[0])
    return r, np.array(falls)


def duty_from_edges(rises: np.ndarray, falls: np.ndarray) -> float:
    """high / (high + low) summed over the periods: high = rise to fall, low = fall to the
    next rise (rises: n+1 times, falls: n times, one in each period)."""
    high = float(np.sum(falls - rises[:-1]))
    low = float(np.sum(rises[1:] - falls))
    return high / (high + low)


def duty_agrees(d_bench: float, d_wave: float, tol: float = DUTY_ABS) -> bool:
    return math.isfinite(d_bench) and abs(d_bench - d_wave) <= tol


def window_mean(t, y, t0: float, t1: float) -> float:
    """Time average of y over [t0, t1] (trapezoids, ends interpolated)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window_mean: [{t0:g}, {t1:g}] s outside the waveform [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def mid_low(rises: np.ndarray, falls: np.ndarray) -> np.ndarray:
    """The middle of each low phase: halfway from each fall to the next rise."""
    return falls + 0.5 * (rises[1:len(falls) + 1] - falls)


def current_windows(t, i_vdd, cuts: np.ndarray, n: int) -> tuple[float, float]:
    """Supply current drawn (-i(Vdd), A) over cuts[0]..cuts[n] and cuts[n]..cuts[2n]
    (cuts one period apart: n whole periods each)."""
    if len(cuts) < 2 * n + 1:
        raise ValueError(f"current_windows: {len(cuts)} cuts, need {2 * n + 1}")
    return (-window_mean(t, i_vdd, cuts[0], cuts[n]), -window_mean(t, i_vdd, cuts[n], cuts[2 * n]))


def current_agrees(i_bench: float, i1: float, i2: float, pair_rel: float = CURRENT_PAIR_REL,
                   bench_rel: float = CURRENT_BENCH_REL) -> bool:
    """The two windows agree with each other, and their mean with the bench's figure."""
    mean = 0.5 * (i1 + i2)
    if not (math.isfinite(i_bench) and i_bench > 0 and mean > 0):
        return False
    return abs(i1 - i2) <= pair_rel * mean and abs(mean - i_bench) <= bench_rel * i_bench


def select_agrees(f_clk0: float, f_clk1: float, f_ring: float, f_relax: float, rel: float = SELECT_REL) -> bool:
    """clk at sel=0 at the ring's frequency and at sel=1 at the relaxation oscillator's."""
    vals = (f_clk0, f_clk1, f_ring, f_relax)
    if not all(math.isfinite(x) and x > 0 for x in vals):
        return False
    return abs(f_clk0 - f_ring) <= rel * f_ring and abs(f_clk1 - f_relax) <= rel * f_relax


@dataclass(frozen=True)
class Second:
    """The second measurements of one run."""
    n_edges: int          # rising crossings in the window
    window_s: float       # window length (tmeas .. end of the run)
    f_count: float        # n_edges / window_s (Hz)
    duty: float           # 0..1, over the bench's periods
    i_w1: float           # A, the first n_cur periods (cut mid-low)
    i_w2: float           # A, the next n_cur periods
    n_cur: int            # periods in each current window (nper, fewer if the run is short)


def second(deck: Path, vdd: float, tmeas_s: float, nper: int) -> Second:
    """All second measurements from the waveform beside `deck` (a run of the bench)."""
    from coxpump.sim.benches.oscillators import WAVE
    t, v, i = read_wave(Path(deck).parent / WAVE)
    level = vdd / 2
    t0, t1 = tmeas_s, float(t[-1])
    n = edge_count(t, v, level, t0, t1)
    rises, falls = period_edges(t, v, level, tmeas_s, nper)
    duty = duty_from_edges(rises, falls)
    # current: 2*n_cur+1 mid-low cuts need 2*n_cur+2 rises after tmeas
    avail = int(np.count_nonzero(crossings(t, v, level) >= tmeas_s))
    n_cur = min(nper, (avail - 2) // 2)
    if n_cur < 1:
        raise ValueError(f"second: {avail} rises after {tmeas_s:g} s, too few for two current windows")
    r2, f2 = period_edges(t, v, level, tmeas_s, 2 * n_cur + 1)
    i1, i2 = current_windows(t, i, mid_low(r2, f2), n_cur)
    return Second(n_edges=n, window_s=t1 - t0, f_count=n / (t1 - t0), duty=duty, i_w1=i1, i_w2=i2,
                  n_cur=n_cur)
