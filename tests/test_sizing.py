"""Unit tests of the sizing model (coxpump.sizing): every formula against independent
numbers (the statement of work's hand tau, the paper's eq. (8)/(9) examples and Table 1, its 65 nm
design values) and against numeric optimisation; the device-voltage table; the cached
alpha measurement re-measured with ngspice."""
import math

import pytest

from coxpump import env
from coxpump.sizing import analysis, devices, measure, model, spec_table

US = 1e-6


# --- eq. (6), rise time: the statement of work's own hand tau ---------------------------------------
def test_sow_hand_tau_is_9p3_us():
    # statement of work: 2 stages, 10 pF total pumping capacitance, 1 MHz, 20 pF load -> tau ~ 9.3 us
    tau = model.tau_s(2, 1e6, 10e-12 / 2, 20e-12)
    assert tau == pytest.approx(9.333e-6, rel=1e-3)
    # by hand: 2/(1e6*5e-12) = 400 kOhm; 2*5 pF/3 + 20 pF = 23.33 pF
    assert tau == pytest.approx(400e3 * (10e-12 / 3 + 20e-12), rel=1e-9)


def test_rise_time_to_90_percent():
    assert model.rise_time(1.0) == pytest.approx(math.log(10), rel=1e-12)
    # from VDD of a 3*VDD final value: ln((1-1/3)/0.1)
    assert model.rise_time(1.0, 0.9, 1 / 3) == pytest.approx(math.log(20 / 3), rel=1e-12)
    with pytest.raises(ValueError, match="fraction"):
        model.rise_time(1.0, 1.2)


# --- ripple ----------------------------------------------------------------------------
def test_ripple_single_and_dual_branch():
    assert model.ripple(1e-6, 1e6, 20e-12) == pytest.approx(0.050)
    assert model.ripple(1e-6, 1e6, 20e-12, dual_branch=True) == pytest.approx(0.025)


# --- eq. (7), (8), (9) -------------------------------------------------------------------
def test_switching_loss_ratio_eq8_is_quarter_for_double_stages():
    assert model.switching_loss_ratio(2, 4) == pytest.approx(0.25)
    assert model.switching_loss_ratio(3, 6) == pytest.approx(0.25)


def test_settling_ratio_eq9_is_four_and_independent_of_load():
    assert model.settling_ratio(2, 4) == pytest.approx(4.0)
    # eq. (9) built from eq. (6) with equal C_CP: the ratio must not depend on CL
    for cl in (1e-12, 20e-12, 1e-9):
        t1 = model.tau_s(2, 1e6, 20e-12 / 2, cl)
        t2 = model.tau_s(4, 1e6, 20e-12 / 4, cl)
        assert t2 / t1 == pytest.approx(4.0, rel=1e-9)


def test_equal_output_eq7():
    # zero load, zero threshold: N1 Vck1 = N2 Vck2 -> half clock for double stages
    assert model.v_ck2_for_equal_output(2, 1.2, 4, 0.0, 1e6, 20e-12) == pytest.approx(0.6)
    v2 = model.v_ck2_for_equal_output(2, 1.2, 4, 1e-6, 1e6, 20e-12)
    assert model.equal_output_residual(2, 1.2, 4, v2, 1e-6, 1e6, 20e-12) == pytest.approx(0.0, abs=1e-12)
    # by hand: (2*1.2 + 2*6*1e-6/(1e6*20e-12)) / 4 = (2.4 + 0.6)/4
    assert v2 == pytest.approx(0.75)
    # the same equality from first principles: N Vck - N^2 IL/(f C_CP) equal for both pumps
    v_a = 2 * 1.2 - 2 ** 2 * 1e-6 / (1e6 * 20e-12)
    v_b = 4 * v2 - 4 ** 2 * 1e-6 / (1e6 * 20e-12)
    assert v_a == pytest.approx(v_b)


# --- eq. (3)-(5) against numeric minimisation ---------------------------------------------
def test_optimum_fc_and_min_loss_match_numeric_minimum():
    n, il, k, vdd, ab, at = 4, 1e-6, 0.5, 1.2, 0.01, 0.02
    def loss(x):  # eq. (3) with x = f*C
        return model.loss_terms(n, il, x, 1.0, k, vdd, ab, at)["total"]
    xs = [1e-7 * 1.001 ** i for i in range(20000)]
    x_num = min(xs, key=loss)
    x_star = model.optimum_fc(il, 5e-12, k, vdd, ab, at)
    assert x_star == pytest.approx(x_num, rel=2e-3)
    assert model.min_loss(n, il, k, vdd, ab, at) == pytest.approx(loss(x_star), rel=1e-9)
    assert loss(x_star) <= min(loss(x_star * 0.9), loss(x_star * 1.1))


def test_loss_terms_by_hand():
    t = model.loss_terms(2, 1e-6, 1e6, 5e-12, 1.0, 1.2, 0.01, 0.0, v_th=0.1)
    assert t["threshold"] == pytest.approx(3 * 0.1 * 1e-6)
    assert t["impedance"] == pytest.approx(2 * 1e-12 / 5e-6)
    assert t["switching"] == pytest.approx(0.01 * 2 * 5e-6 * 1.44)


# --- eq. (2), (10), Table 1 and the paper's 65 nm design --------------------------------
def test_table1_outputs_of_the_four_states_paper_vdd_0p6():
    vdd = 0.6
    assert model.vout_ideal(2, vdd, vdd) == pytest.approx(1.8)      # 00
    assert model.vout_ideal(4, vdd, vdd) == pytest.approx(3.0)      # 10 (doubled)
    assert model.vout_ideal(2, vdd / 2, vdd) == pytest.approx(1.2)  # 01 (halved)
    assert model.vout_ideal(4, vdd / 2, vdd) == pytest.approx(1.8)  # 11 = 00
    assert model.n_eff(4, 0.1) == pytest.approx(4 / 1.1)


def test_paper_65nm_design_values():
    # Sec. IV: 20 pF per stage, 4 stages, C_CKAR = 80 pF = C_CP, f = 10 MHz, CL = 40 pF
    r11 = model.r_out(4, 80e-12, 10e6, 80e-12)
    assert r11 == pytest.approx(16 / 80e-5 * 2)              # 40 kOhm
    # Table 3 (27 C) mean vout 1.78 V of the ideal 1.8 V: a drop of 20 mV; with Rout 40 kOhm
    # that is 0.5 uA, i.e. a purely capacitive (leakage) load as the paper says.
    assert (1.8 - 1.78) / r11 == pytest.approx(0.5e-6, rel=1e-6)
    # Table 2: 4-stage rise time about twice the 2-stage one at full clock (8.2 vs 4.22 us),
    # because half the stages (and capacitors) pump in the 2-stage state: the model gives
    # 2.5 with CL = 40 pF (paper ratio 1.94), far from eq. (9)'s 4 at equal C_CP.
    t2 = model.tau_s(2, 10e6, 20e-12, 40e-12)
    t4 = model.tau_s(4, 10e6, 20e-12, 40e-12)
    assert t4 / t2 == pytest.approx(2.5)
    assert abs(t4 / t2 - 8.2 / 4.22) < abs(model.settling_ratio(2, 4) - 8.2 / 4.22)
    # Table 2 power: proposed 4-stage half clock over 2-stage full clock 281.2/494.8 = 0.57,
    # which is the topology's 0.5 (not eq. (8)'s 0.25) plus the CKAR overhead.
    assert 281.2 / 494.8 == pytest.approx(0.568, abs=1e-3)


def test_output_impedance_eq11_and_vce():
    assert model.r_out(2, 10e-12, 1e6) == pytest.approx(400e3)
    assert model.r_out(4, 20e-12, 1e6, 10e-12) == pytest.approx(0.8e6 + 1.6e6)
    v = model.vce(2, 1.2, 1.2, 1e-6, 400e3)
    assert v == pytest.approx((3.6 - 0.4) / 3.6)


def test_input_power_conversion_term_equal_in_both_states():
    p00 = model.input_power(2, 1.2, 1.2, 1e-6, 0.0, 1e6)
    p11 = model.input_power(4, 0.6, 1.2, 1e-6, 0.0, 1e6)
    assert p00["conversion"] == pytest.approx(3 * 1.2 * 1e-6)   # (N+1) VDD IL
    assert p11["conversion"] == pytest.approx(p00["conversion"])


def test_bad_input_is_one_clear_error():
    with pytest.raises(ValueError, match="f_hz"):
        model.tau_s(2, 0.0, 5e-12, 20e-12)
    with pytest.raises(ValueError, match="n_stages"):
        model.tau_s(0, 1e6, 5e-12, 20e-12)
    with pytest.raises(ValueError, match="c_load_f"):
        model.tau_s(2, 1e6, 5e-12, -1.0)
    with pytest.raises(ValueError, match="state"):
        devices.nodes("12", 1.2)


# --- the design and the statement of work checked against itself ---------------------------------------
@pytest.fixture(scope="module")
def design():
    spec = spec_table.load()
    return analysis.Design.from_spec(spec, measure.load_cached())


def test_design_meets_its_limits_by_hand(design):
    f = analysis.figures(design)
    spec = spec_table.load()["rows"]
    assert f["tau_00"] == pytest.approx(9.333e-6, rel=1e-3)      # the statement of work's hand tau, kept
    assert f["t90_00"] * 1e6 <= spec["rise_time_90"]["limit_max"]
    assert f["vce_00"] * 100 >= spec["vce_state00"]["limit_min"]
    assert f["vce_11"] * 100 >= spec["vce_state11"]["limit_min"]
    assert f["ripple_00"] * 1e3 <= spec["ripple"]["limit_max"]
    assert f["power_ratio_cap"] <= spec["input_power_ratio"]["limit_max"]
    assert f["area_mm2"] <= spec["core_area"]["limit_max"]
    lo, hi = spec["reducer_half_level"]["limit_min"], spec["reducer_half_level"]["limit_max"]
    assert lo <= f["reducer_level_noload"] <= hi


def test_sow_against_itself(design):
    b = analysis.sow_check(design.alpha_b, design.alpha_t)
    assert b["sow_tau"] == pytest.approx(9.33e-6, rel=1e-2)
    assert b["t90_00_bypass"] > 30e-6           # 10 pF with half idle misses 30 us
    assert b["vce_00_1uA"] < 0.80
    assert b["vce_11_1uA"] < 0.80               # 80 % in state 11 at 1 uA does not hold
    assert b["power_ratio_1uA"] > 0.7           # 0.7x at 1 uA does not hold
    assert b["c_needed_vce11_1uA_f"] > 40e-12


def test_power_ratio_is_a_real_check(design):
    # A design that gated the clock at VDD (non-scaling overhead) must fail the ratio.
    import dataclasses
    heavy = dataclasses.replace(design, c_ckar_switch_gates_f=200e-15)
    assert analysis.figures(heavy)["power_ratio_cap"] > 0.7


# --- device-voltage table -----------------------------------------------------------------
def test_device_table_within_limits_in_used_states():
    rows = devices.table(1.32, devices.USED_STATES)
    assert devices.exceeded(rows) == []
    w = devices.worst(rows)
    assert w.margin == pytest.approx(0.18, abs=1e-9)        # lv 1.5 V - VDD 1.32 V


def test_device_table_catches_lv_pulldown_and_state_10():
    lv = devices.table(1.32, devices.USED_STATES, {"bypass_gate_pulldown_mc": {"model": "sg13_lv_nmos"},
                                                   "bypass_gate_pullup_mb": {"model": "sg13_lv_pmos"}})
    bad = devices.exceeded(lv)
    assert {(r.device, r.state) for r in bad} == {("Mc_gate_pulldown", "11"), ("Mb_gate_pullup", "11")}
    assert devices.hv_required() == ["Mb_gate_pullup", "Mc_gate_pulldown"]
    all_states = devices.table(1.32, devices.ALL_STATES)
    assert devices.exceeded(all_states, ("10",))   # state 10 is rightly forbidden


def test_device_nodes_state_11():
    n = devices.nodes("11", 1.32)
    assert n["n"][4] == pytest.approx(3.96)
    assert n["n"][2] == pytest.approx(2.64)


def test_devices_section_in_yaml_matches_code():
    spec = spec_table.load()
    dv = spec["devices"]
    assert dv["hv_required"] == devices.hv_required()
    tab = dv["table"]
    for r in devices.table(1.32, devices.USED_STATES, spec["design"]["sizes"]):
        assert r.device in tab
        assert tab[r.device]["model"] == r.model
    for key in ("bypass_gate_pulldown_mc", "bypass_gate_pullup_mb"):
        assert spec["design"]["sizes"][key]["model"].startswith("sg13_hv")


# --- alpha measurement: the cache must match a fresh ngspice run ---------------------------
def _kit_and_ngspice() -> None:
    """A missing kit or ngspice is an error on this project's machines, not a skip."""
    try:
        env.pdk_root()
        env.tool("ngspice")
    except env.SetupError as e:
        pytest.fail(f"this test needs the kit and ngspice: {e}")


def test_cached_alphas_match_a_fresh_measurement():
    _kit_and_ngspice()
    spec = spec_table.load()
    cached = measure.load_cached()
    fresh = measure.measure(spec["design"]["sizes"], float(spec["design"]["branch_capacitance_f"]))
    for key in ("alpha_b", "alpha_b_mim", "alpha_t", "c_driver_gate_f", "c_mim_sample_f"):
        assert fresh[key] == pytest.approx(cached[key], rel=0.01), key
    # physical sanity: the MIM is 1.5 fF/um2 and its bottom plate a small fraction of it
    assert fresh["c_mim_sample_f"] == pytest.approx(1.5e-15 * 50 * 50, rel=0.02)
    assert 0.001 < fresh["alpha_b_mim"] < 0.05
    assert cached["sizes"] == spec["design"]["sizes"]


# --- the hand model against a transistor-level run with ideal clocks ------------------------
def test_hand_model_agrees_with_ideal_clock_simulation(design):
    _kit_and_ngspice()
    from coxpump.sizing import simcheck
    spec = spec_table.load()
    sizes, cb = spec["design"]["sizes"], float(spec["design"]["branch_capacitance_f"])
    hand = analysis.figures(design)
    fast = simcheck.state00(sizes, cb, 1.08, edge_ns=2.0)
    assert fast["i_load"] >= 1e-6
    assert fast["vce"] >= 0.80
    assert abs(fast["vce"] - hand["vce_00"]) < 0.05            # 85.6 % sim vs 87.0 % hand
    assert fast["t90"] == pytest.approx(hand["t90_00"], rel=0.3)  # about 19 us vs 21.5 us
    # slow bottom-plate edges: reversion through the cross-coupled pair, outside the paper's model
    slow = simcheck.state00(sizes, cb, 1.08, edge_ns=20.0)
    assert slow["vce"] < fast["vce"] - 0.03
