"""Cross-checks of the start-up bench (coxpump.sim.crosscheck): each figure of the typical
start-up run measured a second, independent way.

The comparisons are pure functions, tested first without a simulation: a figure doubled or
halved, read with the wrong sign or on the wrong edge, or a minimum taken for a maximum must
fail each. The simulation test then reuses the very deck `make spec QUICK=1` runs at typical
(pump_bench.run_startup(cn.TYPICAL, True, ...)) plus a two-point state-00 load line (two
15 us held-state runs). The load rows are read again from the run's waveforms: the sink's
current by its law on v(vout) over the bench's window; the load capacitance row (a
current-against-slope fit on the waveforms) against the deck's charge over voltage."""
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from coxpump import env
from coxpump.sim import corners as cn
from coxpump.sim import crosscheck as xc
from coxpump.sim import pump_bench as pb

D = pb.design()
N00 = int(D["stages_startup"])
C_STAGE = float(D["stage_capacitance_f"])
CL = float(D["load_capacitance_f"])
F = float(D["clock_frequency_hz"])

# typical start-up run of session 8 (cells/charge_pump/report.md): the unit tests below hold
# the comparisons against these figures and their corrupted versions
T90 = 21.0e-6
V0 = 0.093
VF = 3.048
RIPPLE00 = 33.7e-3
RIPPLE11 = 15.1e-3
VCE_STARTUP, VCE_LOADLINE = 84.66, 85.85


def _t90(t90, v0=V0, vf=VF):
    return xc.check_t90(t90, v0, vf, N00, C_STAGE, CL, F)


def test_eq6_hand_figures():
    # eq. (6) with N = 2, C = 5 pF, CL = 20 pF, f = 1 MHz: the statement of work's hand tau of 9.3 us
    assert xc.tau_eq6(N00, C_STAGE, CL, F) == pytest.approx(9.333e-6, rel=1e-3)
    assert xc.t90_first_order(10e-6, 0.0, 3.0) == pytest.approx(10e-6 * math.log(10))
    assert math.isnan(xc.t90_first_order(10e-6, 2.8, 3.0))      # already above 90 %
    assert xc.ripple_hand(1e-6, 1e6, 20e-12) == pytest.approx(25e-3)


def test_t90_check_fails_a_doubled_halved_or_inverted_rise():
    assert _t90(T90).ok, _t90(T90)
    assert not _t90(2 * T90).ok and not _t90(T90 / 2).ok
    assert not _t90(-T90).ok                                    # sign
    assert not _t90(T90, v0=VF, vf=V0).ok                       # start and final levels swapped
    assert not _t90(float("nan")).ok


def test_ripple_check_fails_doubled_halved_min_for_max_and_swapped_states():
    ok00 = xc.check_ripple(RIPPLE00, pb.IL_WRITE, F, CL)
    ok11 = xc.check_ripple(RIPPLE11, pb.IL_HOLD, F / 2, CL)
    assert ok00.ok and ok11.ok, (ok00, ok11)
    for r, il, f in ((RIPPLE00, pb.IL_WRITE, F), (RIPPLE11, pb.IL_HOLD, F / 2)):
        assert not xc.check_ripple(2 * r, il, f, CL).ok
        assert not xc.check_ripple(r / 2, il, f, CL).ok
        assert not xc.check_ripple(-r, il, f, CL).ok            # min - max
    # each state's ripple against the other state's hand figure (load or clock swapped)
    assert not xc.check_ripple(RIPPLE00, pb.IL_HOLD, F / 2, CL).ok
    assert not xc.check_ripple(RIPPLE11, pb.IL_WRITE, F, CL).ok


def test_vce_check_fails_doubled_or_complemented():
    assert xc.check_vce(VCE_STARTUP, VCE_LOADLINE).ok
    assert not xc.check_vce(2 * VCE_STARTUP, VCE_LOADLINE).ok
    assert not xc.check_vce(VCE_STARTUP / 2, VCE_LOADLINE).ok
    assert not xc.check_vce(100 - VCE_STARTUP, VCE_LOADLINE).ok
    assert not xc.check_vce(VCE_LOADLINE + 2.1, VCE_LOADLINE).ok


def test_margin_pair_check_fails_doubled_sign_swapped_and_min_for_max():
    t = np.linspace(0, 1e-6, 2001)
    va = 2.5 + 1.2 * np.sin(2 * np.pi * 3e6 * t) + 0.2 * np.exp(-t / 2e-7)
    vb = 2.4 + 0.1 * np.sin(2 * np.pi * 1e6 * t)
    w = {"a": va, "b": vb}
    ng = float(np.max(np.abs(va - vb)))                  # what ngspice's meas max reads
    assert xc.pair_max(w, "a", "b") == pytest.approx(ng)
    assert xc.pair_max({"a": va}, "a", "0") == pytest.approx(float(np.max(np.abs(va))))
    assert xc.check_margin_pair(ng, xc.pair_max(w, "a", "b")).ok
    assert not xc.check_margin_pair(ng, 2 * xc.pair_max(w, "a", "b")).ok
    assert not xc.check_margin_pair(ng, float(np.max(vb - va))).ok          # sign, no abs
    assert not xc.check_margin_pair(ng, float(np.min(np.abs(va - vb)))).ok  # min for max
    assert not xc.check_margin_pair(ng, ng + 1.1 * xc.MARGIN_TOL_V).ok
    assert xc.check_margin_pair(ng, ng + 0.9 * xc.MARGIN_TOL_V).ok


def test_load_and_load_capacitance_second_readings_catch_their_errors():
    """The sink law on the output waveform and the capacitor's current-slope fit, on a
    synthetic rise into a known capacitor: a doubled figure, a swapped sign and the other
    state's load fail."""
    cl, esr, il = 20e-12, 10.0, 1e-6
    t = np.linspace(0, 30e-6, 6001)
    vcap = 3.0 * (1 - np.exp(-t / 9e-6)) + 0.01 * np.sin(2 * np.pi * 1e6 * t)
    icap = cl * np.gradient(vcap, t)
    vcl = icap * esr
    vout = vcap + vcl
    assert xc.cap_from_slope(t, vout, vcl, esr, 1e-6, 25e-6) == pytest.approx(cl, rel=1e-3)
    q = float(np.sum(0.5 * (icap[1:] + icap[:-1]) * np.diff(t)))       # the bench: charge / dV
    c_bench = q / (vcap[-1] - vcap[0])
    assert xc.check_load_cap(c_bench, xc.cap_from_slope(t, vout, vcl, esr, 1e-6, 25e-6)).ok
    slope = xc.cap_from_slope(t, vout, vcl, esr, 1e-6, 25e-6)
    assert not xc.check_load_cap(2 * c_bench, slope).ok
    assert not xc.check_load_cap(-c_bench, slope).ok
    assert not xc.check_load_cap(c_bench, xc.cap_from_slope(t, vout, vcl, 2 * esr, 1e-6, 25e-6)).ok
    i_wave = xc.load_from_wave(t, vout, il, 20e-6, 27e-6)
    assert i_wave == pytest.approx(il, rel=1e-6)                      # vout >> 50 mV there
    assert xc.check_load(il, i_wave).ok
    assert not xc.check_load(2 * il, i_wave).ok and not xc.check_load(-il, i_wave).ok
    assert not xc.check_load(pb.IL_HOLD, xc.load_from_wave(t, vout, pb.IL_WRITE, 20e-6, 27e-6)).ok
    # near 0 V the sink draws less: the law, not the setting, is what the wave gives
    assert xc.load_from_wave(t, vout, il, 0.0, 0.05e-6) < 0.9 * il
    with pytest.raises(ValueError):
        xc.window_mean(t, vout, 25e-6, 40e-6)


def test_read_raw_reads_a_binary_raw_file(tmp_path):
    t = np.linspace(0, 1e-6, 5)
    v = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    head = ("Title: x\nDate: now\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
            "No. Points: 5\nVariables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\n"
            "\t2\tv(xdut.xs1.na)\tvoltage\nBinary:\n")
    data = np.column_stack([t, v, -v]).astype("<f8").tobytes()
    (tmp_path / "w.raw").write_bytes(head.encode() + data)
    w = xc.read_raw(tmp_path / "w.raw")
    assert set(w) == {"time", "vout", "xdut.xs1.na"}
    assert np.allclose(w["vout"], v) and np.allclose(w["xdut.xs1.na"], -v) and np.allclose(w["time"], t)
    (tmp_path / "cut.raw").write_bytes(head.encode() + data[:-8])
    with pytest.raises(ValueError, match="complete"):
        xc.read_raw(tmp_path / "cut.raw")


@pytest.fixture(scope="module")
def typical():
    """The typical start-up run of `make spec QUICK=1` and its state 00 held at 1 uA (same
    calls, same decks as the spec's), side by side on two cores."""
    pump, cnt = pb.netlists("schematic")

    def one(job):
        if job == "startup":
            return pb.run_startup(cn.TYPICAL, True, pump, cnt)
        return pb.run_at_load(cn.TYPICAL, "00", pb.IL_WRITE, pump, cnt)
    return env.parallel(one, ["startup", "at_load"])


def test_startup_figures_agree_with_their_second_measurement(typical):
    st, held = typical
    vdd = cn.TYPICAL.vdd_v
    checks = [
        _t90(st.rise_us * 1e-6, st.v_start, st.v00),
        xc.check_ripple(st.ripple00_mv * 1e-3, pb.IL_WRITE, F, CL, "ripple, state 00"),
        xc.check_ripple(st.ripple11_mv * 1e-3, pb.IL_HOLD, F / 2, CL, "ripple, state 11"),
        xc.check_vce(100 * st.v00 / (3 * vdd), 100 * held.vout / (3 * vdd)),
    ]
    # the device margin's worst pair, recomputed from the waveforms the deck wrote
    waves = xc.read_raw(st.run.folder / pb.WAVE_FILE)
    pairs = {n: (a, b) for n, a, b, _ in pb.monitor_pairs()}
    a, b = pairs[st.margin_at]
    checks.append(xc.check_margin_pair(st.run[f"dv_{st.margin_at}"], xc.pair_max(waves, a, b)))
    # and the margin over every pair (the worst pair itself found again)
    lim = pb._kit_limits()
    py = {n: lim[cls] - xc.pair_max(waves, a, b) for n, a, b, cls in pb.monitor_pairs()}
    worst = min(py, key=py.get)
    checks.append(xc.difference_check("device margin, waveforms (Python) against the bench",
                                      1e3 * py[worst], 1e3 * st.margin_v, 1e3 * xc.MARGIN_TOL_V, "mV"))
    # the load rows: the sink's current by its law on v(vout) over the bench's own window, the
    # load capacitance by the current-slope fit over the bench's rise (clock start to t90)
    deck = st.run.deck.read_text()
    a, b = (float(x) for x in re.search(r"^meas tran iload00 avg i\(Vsink\) from=(\S+) to=(\S+)$", deck, re.M).groups())
    esr = float(re.search(r"^RCL vcl 0 (\S+)$", deck, re.M).group(1))
    t = waves["time"]
    checks.append(xc.check_load(st.load_ua * 1e-6, xc.load_from_wave(t, waves["vout"], pb.IL_WRITE, a, b)))
    checks.append(xc.check_load_cap(st.load_cap_charge_pf * 1e-12,
                                    xc.cap_from_slope(t, waves["vout"], waves["vcl"], esr, st.run["t0"],
                                                      st.run["t90abs"])))
    assert st.load_cap_pf == pytest.approx(xc.cap_from_slope(t, waves["vout"], waves["vcl"], esr, st.run["t0"],
                                                             st.run["t90abs"]) * 1e12, rel=1e-9)
    print("\n" + "\n".join(str(c) for c in checks) + f"\nworst pair: bench {st.margin_at}, waveforms {worst}")
    assert worst == st.margin_at
    assert all(c.ok for c in checks), [str(c) for c in checks if not c.ok]
