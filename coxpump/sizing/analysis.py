"""Hand analysis of the coxpump charge pump: the figures behind spec/coxpump.yaml.

Topology facts the model needs (coxpump.sizing.devices has the full description):
state 00 pumps with stages 3-4 only (stages 1-2 bypassed), so the pumping capacitance in
state 00 is half the installed one; state 11 pumps with all four stages at Vck = VDD/2
supplied by the reducer (CKAR), whose output resistance 1/(f C_CKAR) adds
N^2/(f C_CKAR) at the output (eq. (11)).

Power at a purely capacitive load (IL = 0) is the sum of what is charged and discharged
each clock period: per active branch the MIM bottom plate plus driver drain (alpha_B C)
and the driver's input gate, all swung at Vck; the pre-driver and clock-gating gate are
supplied from Vck as well (a design choice this analysis makes: gated at VDD they would
not scale with Vck^2 and would eat the saving); the reducer adds its own bottom plates
(at VDD/2 swing, state 11 only) and its switch gates (VDD swing, both states).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from coxpump.sizing import model

SUPPLIES_V = (1.08, 1.2, 1.32)


@dataclass
class Design:
    f_hz: float = 1.0e6
    n_total: int = 4
    n_startup: int = 2
    c_total_f: float = 20e-12          # installed pumping capacitance (4 stages)
    c_ckar_f: float = 10e-12
    c_load_f: float = 20e-12
    i_write_a: float = 1.0e-6
    i_hold_a: float = 0.2e-6
    alpha_b: float = 0.01              # MIM bottom plate + driver drain, over C_branch
    alpha_b_mim: float = 0.0068
    alpha_t: float = 0.0095
    c_driver_gate_f: float = 12e-15    # per branch, charged at Vck
    c_predriver_f: float = 5e-15       # per branch: gate + pre-driver (1/4 scale), at Vck
    c_ckar_switch_gates_f: float = 4e-15   # reducer switch gates, at VDD, both states

    def __post_init__(self):
        for name in ("f_hz", "c_total_f", "c_ckar_f", "c_load_f"):
            if not getattr(self, name) > 0:
                raise ValueError(f"design {name} must be > 0 (got {getattr(self, name)!r})")
        if self.n_total != 2 * self.n_startup:
            raise ValueError(f"design n_total must be 2*n_startup (got {self.n_total}, {self.n_startup})")

    @property
    def c_stage_f(self) -> float:
        return self.c_total_f / self.n_total

    @property
    def c_branch_f(self) -> float:
        return self.c_stage_f / 2

    @classmethod
    def from_spec(cls, spec: dict, measured: dict | None = None) -> "Design":
        d = spec["design"]
        kw = dict(f_hz=float(d["clock_frequency_hz"]), n_total=int(d["stages_total"]),
                  n_startup=int(d["stages_startup"]), c_total_f=float(d["pump_capacitance_total_f"]),
                  c_ckar_f=float(d["reducer_capacitance_f"]), c_load_f=float(d["load_capacitance_f"]),
                  i_write_a=float(d["load_current_write_a"]), i_hold_a=float(d["load_current_hold_a"]))
        if measured:
            kw.update(alpha_b=measured["alpha_b"], alpha_b_mim=measured["alpha_b_mim"],
                      alpha_t=measured["alpha_t"], c_driver_gate_f=measured["c_driver_gate_f"],
                      c_predriver_f=(measured["c_driver_gate_f"] + measured["c_driver_drain_f"]) / 4)
        return cls(**kw)


@dataclass
class State:
    name: str
    n: int
    k: float                 # Vck / VDD
    c_cp_f: float            # pumping capacitance that works in this state
    reducer: bool


def states(d: Design) -> dict:
    return {
        "00": State("00", d.n_startup, 1.0, d.c_stage_f * d.n_startup, False),
        "11": State("11", d.n_total, 0.5, d.c_total_f, True),
    }


def r_out(d: Design, s: State) -> float:
    return model.r_out(s.n, s.c_cp_f, d.f_hz, d.c_ckar_f if s.reducer else None)


def vce(d: Design, s: State, vdd_v: float, i_load_a: float) -> float:
    return model.vce(s.n, s.k * vdd_v, vdd_v, i_load_a, r_out(d, s), d.alpha_t)


def tau(d: Design, s: State) -> float:
    """Eq. (6); with the reducer in series its resistance adds to the N^2/(f C_CP) term."""
    t = model.tau_s(s.n, d.f_hz, s.c_cp_f / s.n, d.c_load_f)
    if s.reducer:
        t *= r_out(d, s) / model.r_out(s.n, s.c_cp_f, d.f_hz)
    return t


def reducer_level(d: Design, vdd_v: float, i_load_a: float) -> float:
    """Vck/VDD in reduction mode: VDD/2 minus (1/(f C_CKAR)) x (N IL + switching current)."""
    s = states(d)["11"]
    r_ckar = 1.0 / (d.f_hz * d.c_ckar_f)
    i_sw = 2 * s.n * switched_cap_per_branch(d) * d.f_hz * 0.5 * vdd_v
    return 0.5 - r_ckar * (s.n * i_load_a + i_sw) / vdd_v


def switched_cap_per_branch(d: Design) -> float:
    return d.alpha_b * d.c_branch_f + d.c_driver_gate_f + d.c_predriver_f


def power(d: Design, s: State, vdd_v: float, i_load_a: float) -> dict:
    vck = s.k * vdd_v
    overhead = d.c_ckar_switch_gates_f * d.f_hz * vdd_v ** 2
    if s.reducer:
        overhead += d.alpha_b_mim * d.c_ckar_f * d.f_hz * vck ** 2
    p = model.input_power(s.n, vck, vdd_v, i_load_a, 2 * switched_cap_per_branch(d), d.f_hz, overhead)
    # The output-impedance loss is inside the conversion term at fixed Vck (vout drops);
    # report it for eq. (3) as well.
    p["impedance"] = r_out(d, s) * i_load_a ** 2
    return p


def power_ratio(d: Design, vdd_v: float, i_load_a: float) -> float:
    st = states(d)
    return power(d, st["11"], vdd_v, i_load_a)["total"] / power(d, st["00"], vdd_v, i_load_a)["total"]


def area_mm2(d: Design, mim_ff_per_um2: float = 1.5, fill: float = 0.8) -> float:
    """MIM area of pump and reducer capacitors at `fill` array efficiency; the devices sit
    under the MIM (paper Fig. 5), the counter and control add ~0.004 mm2 of std cells."""
    mim_um2 = (d.c_total_f + d.c_ckar_f) / (mim_ff_per_um2 * 1e-15) / fill
    return mim_um2 * 1e-6 + 0.004


@dataclass
class Figures:
    design: Design
    values: dict = field(default_factory=dict)


def figures(d: Design) -> dict:
    """Every hand figure, keyed; worst case over the supply range where a row asks for it."""
    st = states(d)
    s00, s11 = st["00"], st["11"]
    f = {}
    f["alpha_b"] = d.alpha_b
    f["alpha_b_mim"] = d.alpha_b_mim
    f["alpha_t"] = d.alpha_t
    f["alpha_b_eff"] = switched_cap_per_branch(d) / d.c_branch_f
    f["r_out_00"] = r_out(d, s00)
    f["r_out_11"] = r_out(d, s11)
    f["tau_00"] = tau(d, s00)
    f["t90_00"] = model.rise_time(f["tau_00"], 0.9)
    f["t90_00_from_vdd"] = model.rise_time(f["tau_00"], 0.9, 1.0 / 3.0)
    f["tau_11"] = tau(d, s11)
    f["vce_00"] = min(vce(d, s00, v, d.i_write_a) for v in SUPPLIES_V)
    f["vce_11"] = min(vce(d, s11, v, d.i_hold_a) for v in SUPPLIES_V)
    f["vce_11_at_write"] = min(vce(d, s11, v, d.i_write_a) for v in SUPPLIES_V)
    # "at equal output" at the Specification's load: state 11's output against state 00's, 1.2 V
    v00, v11 = vce(d, s00, 1.2, d.i_write_a), vce(d, s11, 1.2, d.i_write_a)
    f["equal_output_pct_write"] = 100 * (v11 - v00) / v00
    f["ripple_00"] = model.ripple(d.i_write_a, d.f_hz, d.c_load_f, dual_branch=True)
    f["ripple_00_single_branch"] = model.ripple(d.i_write_a, d.f_hz, d.c_load_f)
    f["ripple_11"] = model.ripple(d.i_hold_a, d.f_hz, d.c_load_f, dual_branch=True)
    f["power_ratio_cap"] = max(power_ratio(d, v, 0.0) for v in SUPPLIES_V)
    f["power_ratio_write"] = power_ratio(d, 1.2, d.i_write_a)
    f["power_00_cap_w"] = power(d, s00, 1.2, 0.0)["total"]
    f["power_11_cap_w"] = power(d, s11, 1.2, 0.0)["total"]
    f["power_00_write_w"] = power(d, s00, 1.2, d.i_write_a)
    f["power_11_write_w"] = power(d, s11, 1.2, d.i_write_a)
    f["loss_ratio_eq8"] = model.switching_loss_ratio(d.n_startup, d.n_total)
    f["loss_ratio_topology"] = (s11.n * s11.c_cp_f / s11.n * s11.k ** 2) / (s00.n * s00.c_cp_f / s00.n * s00.k ** 2)
    f["settling_ratio_eq9"] = model.settling_ratio(d.n_startup, d.n_total)
    f["settling_ratio_topology"] = f["tau_11"] / f["tau_00"]
    f["v_ck2_equal_eq7"] = model.v_ck2_for_equal_output(d.n_startup, 1.2, d.n_total, d.i_write_a, d.f_hz, d.c_total_f)
    # topology form of eq. (7): N1 Vck1 - R1 IL = N2 Vck2 - R2 IL
    f["v_ck2_equal_topology_write"] = (d.n_startup * 1.2 - (f["r_out_00"] - f["r_out_11"]) * d.i_write_a) / d.n_total
    f["v_ck2_equal_topology_hold"] = (d.n_startup * 1.2 - (f["r_out_00"] - f["r_out_11"]) * d.i_hold_a) / d.n_total
    f["fc_opt_00"] = model.optimum_fc(d.i_write_a, d.c_stage_f, 1.0, 1.2, d.alpha_b, d.alpha_t)
    f["f_opt_00_hz"] = f["fc_opt_00"] / d.c_stage_f
    f["fc_opt_11"] = model.optimum_fc(d.i_hold_a, d.c_stage_f, 0.5, 1.2, d.alpha_b, d.alpha_t)
    f["f_opt_11_hz"] = f["fc_opt_11"] / d.c_stage_f
    f["loss_min_00_w"] = model.min_loss(d.n_startup, d.i_write_a, 1.0, 1.2, d.alpha_b, d.alpha_t)
    f["loss_terms_00_w"] = model.loss_terms(d.n_startup, d.i_write_a, d.f_hz, d.c_stage_f, 1.0, 1.2, d.alpha_b, d.alpha_t)
    f["loss_terms_11_w"] = model.loss_terms(d.n_total, d.i_hold_a, d.f_hz, d.c_stage_f, 0.5, 1.2, d.alpha_b, d.alpha_t)
    f["reducer_level_noload"] = min(reducer_level(d, v, 0.0) for v in SUPPLIES_V)
    f["reducer_level_hold"] = min(reducer_level(d, v, d.i_hold_a) for v in SUPPLIES_V)
    f["area_mm2"] = area_mm2(d)
    return f


def sow_check(alpha_b: float, alpha_t: float) -> dict:
    """The statement of work checked against itself, as written: 10 pF total at 1 MHz, 1 uA, 20 pF,
    C_CKAR = C_CP (the paper's first strategy), VDD = 1.08 V (worst)."""
    d = Design(c_total_f=10e-12, c_ckar_f=10e-12, alpha_b=alpha_b, alpha_t=alpha_t)
    st = states(d)
    sow_tau = model.tau_s(2, 1e6, 10e-12 / 2, 20e-12)  # the statement of work's reading: all 10 pF pump in 2 stages
    return {
        "sow_tau": sow_tau,
        "sow_t90": model.rise_time(sow_tau),
        "tau_00_bypass": tau(d, st["00"]),
        "t90_00_bypass": model.rise_time(tau(d, st["00"])),
        "vce_00_1uA": vce(d, st["00"], 1.08, 1e-6),
        "vce_11_1uA": vce(d, st["11"], 1.08, 1e-6),
        "r_out_11": r_out(d, st["11"]),
        "power_ratio_1uA": power_ratio(d, 1.2, 1e-6),
        "power_ratio_cap": power_ratio(d, 1.2, 0.0),
        "c_needed_vce11_1uA_f": c_for_vce11(1e-6, 1.08, alpha_t),
    }


def c_for_vce11(i_load_a: float, vdd_v: float, alpha_t: float, f_hz: float = 1e6, target: float = 0.8) -> float:
    """C_CP = C_CKAR needed for VCE(11) >= target at i_load_a (eq. (10), (11))."""
    v_ideal = model.vout_ideal(4, vdd_v / 2, vdd_v, alpha_t)
    r_max = (v_ideal - target * 3 * vdd_v) / i_load_a
    if r_max <= 0:
        return math.inf
    return 2 * 16 / (f_hz * r_max)
