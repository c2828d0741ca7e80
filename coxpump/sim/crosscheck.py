"""Second, independent readings of the start-up bench's figures (tests/test_pump_crosscheck.py).

Each comparison is a pure function of numbers (or of saved waveforms), so it can be tested
without a simulation: a figure twice too large or too small, read on the wrong edge or with
the wrong sign, or a minimum taken for a maximum must each fail it.

- t90 against the first-order rise of eq. (6) (Ballo et al., A Memory-Targeted Dynamic
  Reconfigurable Charge Pump..., Sec. II; the statement of work's hand tau) (from the
  measured start level to the measured final level);
- ripple against IL / (2 f CL): the dual-branch pump transfers charge twice per clock period
  (state 00 at the clock f and the write load; state 11 at f/2 and the hold load);
- VCE00 of the start-up run against state 00 held at the write current (pump_bench.run_at_load);
- the device margin's worst pair: max |V(a) - V(b)| recomputed from the saved waveforms
  against ngspice's `meas max`.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coxpump.sim.osc_crosscheck import window_mean


@dataclass(frozen=True)
class Check:
    what: str
    measured: float
    reference: float
    ok: bool
    agreement: str          # how close, in the comparison's own terms

    def __str__(self) -> str:
        return f"{self.what}: {self.measured:.6g} against {self.reference:.6g}: {self.agreement} ({'ok' if self.ok else 'FAIL'})"


def _finite(*xs: float) -> bool:
    return all(isinstance(x, (int, float)) and math.isfinite(x) for x in xs)


def ratio_check(what: str, measured: float, reference: float, band: tuple[float, float]) -> Check:
    """measured / reference within band (lo, hi); a non-finite or non-positive figure fails."""
    lo, hi = band
    if not _finite(measured, reference) or reference <= 0 or measured <= 0:
        return Check(what, measured, reference, False, "not a positive finite figure")
    q = measured / reference
    return Check(what, measured, reference, lo <= q <= hi, f"ratio {q:.3f} (band {lo:g}..{hi:g})")


def difference_check(what: str, measured: float, reference: float, tol: float, unit: str) -> Check:
    """|measured - reference| <= tol; a non-finite figure fails."""
    if not _finite(measured, reference):
        return Check(what, measured, reference, False, "not a finite figure")
    d = measured - reference
    return Check(what, measured, reference, abs(d) <= tol, f"difference {d:+.4g} {unit} (tolerance {tol:g} {unit})")


# ---- t90 against eq. (6) ---------------------------------------------------------------------
def tau_eq6(n: int, c_stage: float, c_load: float, f: float) -> float:
    """Eq. (6) (Ballo et al. 2021, Sec. II; the statement of work's requirement 4): tau = N / (f C) * (N C / 3 + CL) (s)."""
    return n / (f * c_stage) * (n * c_stage / 3 + c_load)


def t90_first_order(tau: float, v0: float, vf: float) -> float:
    """Time of a first-order rise from v0 to vf to reach 0.9 vf: tau ln((vf - v0) / (0.1 vf));
    NaN when the rise is not one (vf <= 0, or v0 already at 90 % or above vf)."""
    if not _finite(tau, v0, vf) or vf <= 0 or v0 >= 0.9 * vf:
        return float("nan")
    return tau * math.log((vf - v0) / (0.1 * vf))


# Measured t90 over the first-order hand figure. Session 8 (cells/charge_pump/report.md),
# typical: 21.0 us against 21.2 us from 0.093 V to 3.048 V, ratio 0.99 (t90 itself is
# quantised by the half clock period, 2.4 %). The band passes the pump and fails a t90
# doubled (1.98) or halved (0.50).
T90_BAND = (0.8, 1.25)


def check_t90(t90_s: float, v0: float, vf: float, n: int, c_stage: float, c_load: float, f: float,
              band: tuple[float, float] = T90_BAND) -> Check:
    hand = t90_first_order(tau_eq6(n, c_stage, c_load, f), v0, vf)
    return ratio_check("t90 / first-order t90 of eq. (6)", t90_s, hand, band)


# ---- ripple against IL / (2 f CL) ----------------------------------------------------------
def ripple_hand(il: float, f: float, c_load: float) -> float:
    """Peak-to-peak ripple of a dual-branch pump (two transfers per clock period): IL / (2 f CL)."""
    return il / (2 * f * c_load)


# Measured ripple (on the capacitor, last clock period of each state) over IL / (2 f CL).
# Session 8, typical: state 00 33.7 mV against 25 mV (1.35), state 11 (short form, 12 us
# after the switch, output still rising) 15.1 mV against 10 mV (1.51). The band passes both
# and fails either doubled (2.70, 3.02) or halved (0.67, 0.75), and each state's ripple
# against the other state's figure (3.37, 0.60).
RIPPLE_BAND = (0.9, 1.7)


def check_ripple(ripple_v: float, il: float, f: float, c_load: float, what: str = "ripple",
                 band: tuple[float, float] = RIPPLE_BAND) -> Check:
    return ratio_check(f"{what} / (IL / (2 f CL))", ripple_v, ripple_hand(il, f, c_load), band)


# ---- VCE00 against the held state ---------------------------------------------------------
# Session 8, typical: 84.66 % (start-up average over 41-48 us) against 85.85 % (load line
# at 1 uA; the start-up average is still rising slightly at the switch). Session 10: against
# state 00 held at 1 uA (forced-point search, then 20 pF and the sink): 86.14 %.
VCE_TOL_POINTS = 2.0


def check_vce(vce_startup_pct: float, vce_held_pct: float, tol: float = VCE_TOL_POINTS) -> Check:
    return difference_check("VCE00 start-up average against state 00 held at 1 uA",
                            vce_startup_pct, vce_held_pct, tol, "points")


# ---- device margin from the saved waveforms -------------------------------------------------
# Session 8: Python reads the same points ngspice's meas max reads (agreement to 10 uV at
# typical, 0.01 mV at the stress corner); 3 mV only allows for a raw file of fewer points.
MARGIN_TOL_V = 3e-3


def pair_max(waves: dict, a: str, b: str) -> float:
    """max over the run of |V(a) - V(b)| (node "0" is the ground), from waveforms {node: array}."""
    va = waves[a] if a != "0" else 0.0
    vb = waves[b] if b != "0" else 0.0
    return float(np.max(np.abs(np.asarray(va) - np.asarray(vb))))


def check_margin_pair(ngspice_max: float, python_max: float, tol: float = MARGIN_TOL_V) -> Check:
    """Python's max |V(a)-V(b)| from the waveforms against ngspice's meas max, in mV."""
    return difference_check("worst pair max |V(a)-V(b)|, waveforms (Python) against meas max (ngspice)",
                            1e3 * python_max, 1e3 * ngspice_max, 1e3 * tol, "mV")


# ---- the load rows: the sink's current and the load capacitance from the waveforms --------
SINK_VT = 0.05              # the bench's sink: I = il * (1 - exp(-V / 50 mV)) (bench_startup.spice)
LOAD_REL_TOL = 0.01         # sink law on the waveform against the bench's avg i(Vsink) (typical: 1e-5)
CAP_REL_TOL = 0.05          # load capacitance, charge over voltage against the slope fit (typical, trap: 0.2 %;
#                             gear-2 fallback: 2.6 %, the trapezoid over its time points reads low)


def load_from_wave(t: np.ndarray, vout: np.ndarray, il: float, a: float, b: float,
                   vt: float = SINK_VT) -> float:
    """The sink's current (A) averaged over [a, b]: its law applied to the output waveform
    (the bench reads the current through the 0 V source in series with it instead)."""
    return window_mean(t, il * (1.0 - np.exp(-vout / vt)), a, b)


def cap_from_slope(t: np.ndarray, vout: np.ndarray, vcl: np.ndarray, esr: float, a: float,
                   b: float) -> float:
    """Load capacitance (F) as the least-squares slope of the capacitor branch's current
    (v(vcl) / esr) against the rate of change of the voltage across it (v(vout) - v(vcl)),
    over the samples in [a, b]: a derivative, where the bench integrates the charge."""
    sel = (t >= a) & (t <= b)
    if sel.sum() < 10:
        raise ValueError(f"cap_from_slope: {int(sel.sum())} samples in {a:g}..{b:g} s")
    vcap = vout - vcl
    dvdt = np.gradient(vcap, t)[sel]
    icap = (vcl / esr)[sel]
    den = float(np.sum(dvdt * dvdt))
    if not den > 0:
        raise ValueError("cap_from_slope: the capacitor's voltage does not move in the window")
    return float(np.sum(icap * dvdt)) / den


def check_load(bench_a: float, wave_a: float, rel: float = LOAD_REL_TOL) -> Check:
    return ratio_check("load (sink current, state 00): bench avg i(Vsink) against the sink law on v(vout)",
                       bench_a, wave_a, (1 - rel, 1 + rel))


def check_load_cap(bench_f: float, slope_f: float, rel: float = CAP_REL_TOL) -> Check:
    return ratio_check("load capacitance: charge over voltage (deck) against the current-slope fit (row)",
                       bench_f, slope_f, (1 - rel, 1 + rel))


def read_raw(path: Path) -> dict:
    """Vectors of a binary ngspice raw file of real data: {name: array}; node voltages are
    named by their node (`v(xdut.n1)` -> `xdut.n1`), lower case."""
    data = Path(path).read_bytes()
    names, n_vars, n_pts, pos = [], 0, 0, 0
    lines = iter(data.split(b"\n"))
    for raw in lines:
        pos += len(raw) + 1
        line = raw.decode("latin-1").strip()
        key = line.split(":", 1)[0].lower()
        if key == "flags" and "real" not in line.lower():
            raise ValueError(f"{path}: only real data is read here ({line})")
        if key == "no. variables":
            n_vars = int(line.split(":", 1)[1])
        elif key == "no. points":
            n_pts = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(n_vars):
                v = next(lines)
                pos += len(v) + 1
                name = v.decode("latin-1").split()[1].lower()
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
        elif key == "values":
            raise ValueError(f"{path}: an ascii raw file (the benches write binary)")
        elif key == "binary":
            break
    if not names or not n_pts or len(data) < pos + 8 * n_vars * n_pts:
        raise ValueError(f"{path}: not a complete binary ngspice raw file")
    arr = np.frombuffer(data, dtype="<f8", count=n_vars * n_pts, offset=pos).reshape(n_pts, n_vars)
    return {n: arr[:, k] for k, n in enumerate(names)}

# ---- held-state cross-checks: state-11 VCE, input power, reducer level (issue 15) --------
# Tolerances are set from the measured agreement at typical (cells/charge_pump/report.md,
# session 8), a few times over it and far below the error each check exists to catch.

# VCE11 at the hold load: the load line (the row) against a direct transient at the hold load
# started from a load-line point at the line's prediction (pump_bench.run_hold_direct).
# Measured at typical: 0.22 points (the 300 us direct transient that settles to 0.01 mV per
# 10 us reads 0.12 points over the row, the chord's curvature); a factor 2 is ~90 points, the
# line's no-load end (its maximum, Voc) 6.5 points, the 84.9 % of issue 15 6.7 points.
VCE11_TOL_POINTS = 0.5
# input power: the row's figure (the power bench's charge integrator) against the average of
# i(VDD) over the same window of the same run. Measured under gear-2: the average reads 2.4 %
# (state 00) and 1.8 % (state 11) lower; under trap they agree to 1e-5 (report, session 8).
# The two states differ by 46 %, a doubled figure by 100 %, a swapped sign by 200 %.
POWER_REL_TOL = 0.05
# reducer level (no dc load, the row) against the load-line bench's vck/VDD at its two points,
# extrapolated linearly to no pump current: measured 0.0012 apart at typical; the hold point
# itself reads 0.018 lower (the reducer's sag under 0.25 uA), a factor 2 is 0.25 away.
REDUCER_LEVEL_TOL = 0.005


@dataclass(frozen=True)
class Agreement:
    """Two readings of one figure and whether they agree within a tolerance."""
    what: str
    value: float
    reference: float
    difference: float       # |value - reference| (absolute) or that over |reference| (relative)
    tolerance: float
    unit: str

    @property
    def ok(self) -> bool:
        return self.difference <= self.tolerance      # False for NaN

    def __str__(self) -> str:
        return (f"{self.what}: {self.value:.6g} against {self.reference:.6g}, differ by "
                f"{self.difference:.3g} {self.unit} (tolerance {self.tolerance:g}) "
                f"{'agree' if self.ok else 'DISAGREE'}")


def agree_abs(what: str, value: float, reference: float, tol: float, unit: str = "") -> Agreement:
    d = abs(value - reference)
    return Agreement(what, value, reference, d if d == d else math.inf, tol, unit)


def agree_rel(what: str, value: float, reference: float, rel_tol: float) -> Agreement:
    """Relative agreement; a reference of zero or of the wrong sign never agrees."""
    if not reference > 0:
        return Agreement(what, value, reference, math.inf, rel_tol, "relative")
    d = abs(value - reference) / reference
    return Agreement(what, value, reference, d if d == d else math.inf, rel_tol, "relative")


def vce_pct(vout: float, vdd: float) -> float:
    """VCE in % of 3 VDD (the rows' definition)."""
    return 100.0 * vout / (3.0 * vdd)


def direct_steady_vout(v_early: float, v_late: float, dt_s: float, tau_s: float) -> float:
    """Steady vout of a direct transient from two window averages dt_s apart, one pole of
    time constant tau_s (Rout * CL) left: v_late + (v_late - v_early) / (exp(dt/tau) - 1)."""
    if not (dt_s > 0 and tau_s > 0):
        raise ValueError("direct_steady_vout: window spacing and time constant must be > 0")
    return v_late + (v_late - v_early) / math.expm1(dt_s / tau_s)


def vce11_check(row_pct: float, direct_pct: float, tol: float = VCE11_TOL_POINTS) -> Agreement:
    """vce_state11 from the row's method (load line) against the direct transient's."""
    return agree_abs("vce_state11 row vs direct transient", row_pct, direct_pct, tol, "points")


def power_from_current(ivdd_avg_a: float, vdd: float) -> float:
    """Input power from ngspice's average of i(VDD) (negative when VDD delivers)."""
    return -ivdd_avg_a * vdd


def power_from_charge(q_a: float, q_b: float, t_a: float, t_b: float, vdd: float,
                      unit_c: float = 1e-9) -> float:
    """Input power from the bench's charge integrator: v(qvdd) is the charge drawn from VDD
    in units of unit_c (1 nC: the bench's 1 nF), read at t_a and t_b."""
    if not t_b > t_a:
        raise ValueError("power_from_charge: the window must end after it starts")
    return vdd * (q_b - q_a) * unit_c / (t_b - t_a)


def power_check(p_row_w: float, p_current_w: float, rel_tol: float = POWER_REL_TOL) -> Agreement:
    """The input power the rows use (charge integrator) against the average supply current."""
    return agree_rel("input power: charge integrator vs avg i(VDD)", p_row_w, p_current_w, rel_tol)


def level_at_no_load(points: list) -> float:
    """vck/VDD at zero pump output current from (iout, vck/VDD) readings at two or more load
    currents (least-squares line; the reducer's level falls linearly with the load)."""
    if len(points) < 2:
        raise ValueError("level_at_no_load: two load points at least")
    n = len(points)
    mi = sum(i for i, _ in points) / n
    ml = sum(l for _, l in points) / n
    sii = sum((i - mi) ** 2 for i, _ in points)
    if not sii > 0:
        raise ValueError("level_at_no_load: the load points carry equal currents")
    slope = sum((i - mi) * (l - ml) for i, l in points) / sii
    return ml - slope * mi


def reducer_level_check(row_level: float, other_level: float,
                        tol: float = REDUCER_LEVEL_TOL) -> Agreement:
    """reducer_half_level (vck/VDD, run_state) against another bench's vck/VDD."""
    return agree_abs("reducer_half_level vs load-line bench at no load", row_level, other_level, tol,
                     "of VDD")


# ---- the states held at the Specification's load (1 uA) -----------------------------------------
# vce_state11 is the direct run's vout (20 pF, 1 uA sink) started from the forced point where
# the pump delivered 1 uA within 2 %; the forced points themselves (the load-line bench) give
# a second reading: vout at 1 uA interpolated between the two points that bracket it. Session
# 10, typical: direct 62.80 %, points 62.18 %. 1.5 points: a doubled or halved
# figure, or state 00's (86 %) in its place, is 20 points or more away.
AT_LOAD_VCE_TOL_POINTS = 1.5
# ripple of state 11 held at 1 uA (peak-to-peak of the capacitor's voltage over the last two
# periods) against IL / (2 f CL) = 25 mV: session 10 read 21.6 mV at typical (0.86), 17.2 mV
# at ss/wcs/wcs 85 C 1.08 V (0.69), 25.9 mV at ff/bcs/bcs -40 C 1.32 V (1.04). The band fails
# each doubled (1.38-2.07) or halved (0.34-0.52).
RIPPLE_AT_LOAD_BAND = (0.6, 1.3)


def vout_at_current(points: list, il: float) -> float:
    """vout at the current il from forced (v, i) points: linear between the two points that
    bracket il (the nearest on each side), else through the two nearest in current."""
    pts = [p for p in points if _finite(*p)]
    below = [p for p in pts if p[1] < il]
    above = [p for p in pts if p[1] >= il]
    if below and above:
        a, b = max(below, key=lambda p: p[1]), min(above, key=lambda p: p[1])
    elif len(pts) >= 2:
        a, b = sorted(pts, key=lambda p: abs(p[1] - il))[:2]
    else:
        return math.nan
    (va, ia), (vb, ib) = a, b
    return math.nan if ia == ib else va + (il - ia) * (vb - va) / (ib - ia)


def at_load_vce_check(row_pct: float, points_pct: float, tol: float = AT_LOAD_VCE_TOL_POINTS) -> Agreement:
    """vce_state11 (the direct run at 1 uA) against the forced points' reading at 1 uA."""
    return agree_abs("vce_state11 direct run vs forced points at 1 uA", row_pct, points_pct, tol, "points")
