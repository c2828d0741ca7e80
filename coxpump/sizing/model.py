"""The seed paper's charge-pump model (Ballo et al., IEEE Access 2021, eq. (1)-(11)),
adapted to the dual-branch cross-coupled stage and to coxpump's stage-bypass topology.

Symbols follow the paper. `c_stage_f` is the pumping capacitance of ONE stage (both
branches together); the total pumping capacitance of an N-stage pump is C_CP = N*C.
A dual-branch stage holds two capacitors of C/2 that transfer charge on opposite clock
phases: in the slow-switching limit its output conductance equals that of one C
transferring once a period (so eq. (3)-(6) hold with C per stage), but the output is
refreshed twice a period, which halves the ripple.

Everything is SI (V, A, F, Hz, s, W, Ohm) unless the name says otherwise.
"""
from __future__ import annotations

import math


def _positive(name: str, value: float) -> float:
    if not (isinstance(value, (int, float)) and value > 0 and math.isfinite(value)):
        raise ValueError(f"{name} must be a positive number (got {value!r})")
    return float(value)


def _non_negative(name: str, value: float) -> float:
    if not (isinstance(value, (int, float)) and value >= 0 and math.isfinite(value)):
        raise ValueError(f"{name} must be >= 0 (got {value!r})")
    return float(value)


def _stages(n: int) -> int:
    if not (isinstance(n, int) and n >= 1):
        raise ValueError(f"n_stages must be an integer >= 1 (got {n!r})")
    return n


# --- eq. (1), (2), (10) ---------------------------------------------------------------
def input_conductance(alpha_b: float, n_stages: int, c_stage_f: float, f_hz: float,
                      k: float, vdd_v: float) -> float:
    """Eq. (1) as printed: G_in * f = alpha_B N C f k^2 VDD, returned as the current
    alpha_B N C f k^2 VDD (A) the stray bottom plates draw; P = VDD times this."""
    return (_non_negative("alpha_b", alpha_b) * _stages(n_stages) * _positive("c_stage_f", c_stage_f)
            * _positive("f_hz", f_hz) * k * k * _positive("vdd_v", vdd_v))


def n_eff(n_stages: int, alpha_t: float) -> float:
    """Eq. (2): effective stage count with top-plate parasitic alpha_T."""
    return _stages(n_stages) / (1.0 + _non_negative("alpha_t", alpha_t))


def vout_ideal(n_stages: int, v_ck: float, vdd_v: float, alpha_t: float = 0.0) -> float:
    """Eq. (10): open-circuit output N_eff*V_CK + VDD."""
    return n_eff(n_stages, alpha_t) * _non_negative("v_ck", v_ck) + _positive("vdd_v", vdd_v)


# --- eq. (3), (4), (5) ---------------------------------------------------------------
def loss_terms(n_stages: int, i_load_a: float, f_hz: float, c_stage_f: float, k: float,
               vdd_v: float, alpha_b: float, alpha_t: float, v_th: float = 0.0) -> dict:
    """Eq. (3): the three loss terms (W): threshold/conduction, output impedance,
    bottom-plate switching. Cross-coupled switches have v_th ~ 0 (paper Sec. II-B)."""
    n = _stages(n_stages)
    il = _non_negative("i_load_a", i_load_a)
    fc = _positive("f_hz", f_hz) * _positive("c_stage_f", c_stage_f)
    at = _non_negative("alpha_t", alpha_t)
    threshold = (n + 1) * _non_negative("v_th", v_th) * il
    impedance = n * il * il / (fc * (1.0 + at))
    switching = _non_negative("alpha_b", alpha_b) * n * fc * (k * _positive("vdd_v", vdd_v)) ** 2
    return {"threshold": threshold, "impedance": impedance, "switching": switching,
            "total": threshold + impedance + switching}


def optimum_fc(i_load_a: float, c_stage_f: float, k: float, vdd_v: float,
               alpha_b: float, alpha_t: float) -> float:
    """Eq. (4): the stage admittance x = fC (S) that minimises eq. (3).
    The paper prints IL/(C k VDD) sqrt(1/(alpha_B (1+alpha_T))); its extra 1/C does not
    survive differentiating eq. (3) in x = fC, whose stationary point is
    x* = IL/(k VDD sqrt(alpha_B (1+alpha_T))). Tests check this against a numeric minimum."""
    il = _positive("i_load_a", i_load_a)
    ab = _positive("alpha_b", alpha_b)
    return il / (k * _positive("vdd_v", vdd_v) * math.sqrt(ab * (1.0 + _non_negative("alpha_t", alpha_t))))


def min_loss(n_stages: int, i_load_a: float, k: float, vdd_v: float, alpha_b: float,
             alpha_t: float, v_th: float = 0.0) -> float:
    """Eq. (5) at the stationary point of eq. (3): (N+1) VTH IL + 2 N IL k VDD sqrt(aB/(1+aT)).
    (The paper prints an extra 1/C in the second term; with x = fC as the variable the
    minimum carries no C, as the tests confirm numerically.)"""
    n = _stages(n_stages)
    il = _non_negative("i_load_a", i_load_a)
    return ((n + 1) * _non_negative("v_th", v_th) * il
            + 2 * n * il * k * _positive("vdd_v", vdd_v)
            * math.sqrt(_positive("alpha_b", alpha_b) / (1.0 + _non_negative("alpha_t", alpha_t))))


# --- eq. (6), settling, ripple ---------------------------------------------------------
def tau_s(n_stages: int, f_hz: float, c_stage_f: float, c_load_f: float) -> float:
    """Eq. (6): tau = N/(fC) (N C/3 + CL), C per stage."""
    n = _stages(n_stages)
    c = _positive("c_stage_f", c_stage_f)
    return n / (_positive("f_hz", f_hz) * c) * (n * c / 3.0 + _non_negative("c_load_f", c_load_f))


def rise_time(tau: float, fraction: float = 0.9, v_start_over_final: float = 0.0) -> float:
    """Time for a first-order rise from v_start to `fraction` of the final value."""
    if not 0 < fraction < 1:
        raise ValueError(f"fraction must be in (0, 1) (got {fraction!r})")
    if not 0 <= v_start_over_final < fraction:
        raise ValueError(f"v_start_over_final must be in [0, fraction) (got {v_start_over_final!r})")
    return _positive("tau", tau) * math.log((1.0 - v_start_over_final) / (1.0 - fraction))


def ripple(i_load_a: float, f_hz: float, c_load_f: float, dual_branch: bool = False) -> float:
    """Peak-to-peak ripple IL/(f CL); a dual-branch stage refreshes the output twice a
    period, so IL/(2 f CL)."""
    r = _non_negative("i_load_a", i_load_a) / (_positive("f_hz", f_hz) * _positive("c_load_f", c_load_f))
    return r / 2.0 if dual_branch else r


# --- eq. (7), (8), (9) -------------------------------------------------------------------
def equal_output_residual(n1: int, v_ck1: float, n2: int, v_ck2: float, i_load_a: float,
                          f_hz: float, c_cp_f: float, v_th: float = 0.0) -> float:
    """Eq. (7): N1 Vck1 - N2 Vck2 - (N1-N2)[VTH + (N1+N2) IL/(f C_CP)]; zero means the two
    pumps (same total C_CP) give equal output."""
    n1, n2 = _stages(n1), _stages(n2)
    return (n1 * v_ck1 - n2 * v_ck2
            - (n1 - n2) * (_non_negative("v_th", v_th)
                           + (n1 + n2) * _non_negative("i_load_a", i_load_a)
                           / (_positive("f_hz", f_hz) * _positive("c_cp_f", c_cp_f))))


def v_ck2_for_equal_output(n1: int, v_ck1: float, n2: int, i_load_a: float, f_hz: float,
                           c_cp_f: float, v_th: float = 0.0) -> float:
    """Eq. (7) solved for Vck2 (the exact equal-output clock amplitude of pump 2)."""
    n1, n2 = _stages(n1), _stages(n2)
    return (n1 * v_ck1 - (n1 - n2) * (v_th + (n1 + n2) * i_load_a / (f_hz * c_cp_f))) / n2


def switching_loss_ratio(n1: int, n2: int) -> float:
    """Eq. (8): P_LOSS,2 / P_LOSS,1 ~ (N1/N2)^2 at equal C_CP and equal output."""
    return (_stages(n1) / _stages(n2)) ** 2


def settling_ratio(n1: int, n2: int) -> float:
    """Eq. (9): T_S,2 / T_S,1 = (N2/N1)^2 at equal C_CP."""
    return (_stages(n2) / _stages(n1)) ** 2


# --- eq. (11) and the state model ------------------------------------------------------
def r_out(n_stages: int, c_cp_f: float, f_hz: float, c_ckar_f: float | None = None) -> float:
    """Eq. (11): N^2/(C_CP f) + N^2/(C_CKAR f); without the reducer only the first term
    (the reducer is transparent in states x0)."""
    n = _stages(n_stages)
    f = _positive("f_hz", f_hz)
    r = n * n / (_positive("c_cp_f", c_cp_f) * f)
    if c_ckar_f is not None:
        r += n * n / (_positive("c_ckar_f", c_ckar_f) * f)
    return r


def vce(n_stages: int, v_ck: float, vdd_v: float, i_load_a: float, r_out_ohm: float,
        alpha_t: float = 0.0, n_ref: int = 3) -> float:
    """VCE as the statement of work defines it: vout over n_ref*VDD (3*VDD), vout = eq.(10) - Rout*IL."""
    v = vout_ideal(n_stages, v_ck, vdd_v, alpha_t) - _non_negative("r_out_ohm", r_out_ohm) * i_load_a
    return v / (n_ref * vdd_v)


def input_power(n_stages: int, v_ck: float, vdd_v: float, i_load_a: float,
                switched_c_per_stage_f: float, f_hz: float, overhead_w: float = 0.0) -> dict:
    """Input power of a state (W): the conversion term (N*Vck + VDD)*IL, which is
    (N+1)*VDD*IL at full clock and 3*VDD*IL in both used states, plus the stray-capacitance
    switching (alpha_B N C f Vck^2 written as switched capacitance per stage) plus any
    overhead (reducer, clock gating, counter). A reducer is assumed ideal 2:1 here: its own
    losses go into overhead_w."""
    n = _stages(n_stages)
    conversion = (n * _non_negative("v_ck", v_ck) + _positive("vdd_v", vdd_v)) * _non_negative("i_load_a", i_load_a)
    switching = n * _non_negative("switched_c_per_stage_f", switched_c_per_stage_f) * _positive("f_hz", f_hz) * v_ck ** 2
    return {"conversion": conversion, "switching": switching, "overhead": overhead_w,
            "total": conversion + switching + overhead_w}
