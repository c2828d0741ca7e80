"""Charge-pump bench machinery without long simulations: schematics netlist with the fixed
ports, templates fill completely, the device-voltage monitor covers every class and its
margin goes negative on an over-voltage, the installed capacitance is read from the
netlist (and changes when a cap is cut), the fault is planted in a scratch copy only,
bad input is one clear error."""
import math
import re

import pytest

from coxpump import env
from coxpump.sim import corners as cn
from coxpump.sim import pump_bench as pb
from coxpump.sim.benches import charge_pump as cp
from coxpump.sim.ngspice import Run


@pytest.fixture(scope="module")
def nets():
    return pb.netlists("schematic")


def test_netlist_ports_and_hierarchy(nets):
    text = nets[0].read_text()
    assert ".subckt charge_pump vdd vss vout clk rst_n man stg_en ckar_en" in text
    for sub in ("pump_stage", "clock_reducer"):
        assert f".subckt {sub}" in text
    assert len(re.findall(r"^XS\d .* pump_stage$", text, re.M)) == 4
    # no ideal element inside the blocks: only kit devices and subcircuit calls
    body = [l for l in text.splitlines() if l and l[0] not in "*.+"]
    assert all(l[0] in "X" for l in body), [l for l in body if l[0] != "X"][:3]
    assert "sg13_hv_nmos" in text and "sg13_hv_pmos" in text   # Mb/Mc per milestone 1


def test_templates_fill(nets):
    deck, classes = pb.startup_deck(cn.TYPICAL, True, *nets)
    assert "$" not in re.sub(r"\$&(v90|t90abs)\b", "", deck)
    assert {"lv", "hv", "well"} <= set(classes.values())
    # the device-voltage peaks on the state-change edge need reltol 1e-4 (2e-3 read them
    # 58 mV high at ff, report session 5): no start-up setting may be looser
    for _, opts in pb.STARTUP_NUMERICS:
        assert float(re.search(r"reltol=([\d.e+-]+)", opts).group(1)) <= 1e-4, opts
    assert "reltol=1e-4" in deck
    deck = pb.state_deck(cn.Corner(mc="mismatch"), "11", 0.2e-6, *nets, 20e-6, seed=1003)
    assert "setseed 1003\nreset" in deck and "cap_typ_mismatch" in deck and "mos_tt_mismatch" in deck
    with pytest.raises(ValueError, match="state"):
        pb.state_deck(cn.TYPICAL, "12", 0.0, *nets, 20e-6)


def test_unfilled_field_is_an_error():
    with pytest.raises(ValueError, match="unfilled fields vdd_v"):
        pb._fill(".param vd=$vdd_v\n", {})


def test_margin_goes_negative_on_overvoltage(tmp_path):
    _, classes = pb.monitor()
    ok = {k: 1.0 for k in classes}
    run = Run(folder=tmp_path, log=tmp_path / "log", seconds=0, values=dict(ok))
    m, _ = pb.margin(run, classes)
    assert m == pytest.approx(0.5)
    bad = dict(ok, dv_s4_nain=1.7)                 # a stage device over the 1.5 V lv limit
    m, who = pb.margin(Run(tmp_path, tmp_path / "log", 0, bad), classes)
    assert m < 0 and who == "s4_nain"
    del bad["dv_ma_gs"]
    with pytest.raises(RuntimeError, match="dv_ma_gs"):
        pb.margin(Run(tmp_path, tmp_path / "log", 0, bad), classes)


def test_pump_capacitance_read_and_catches_a_cut(nets, tmp_path):
    c = cp.pump_capacitance_pf(nets[0])
    assert 19.0 < c < 21.0
    cut = tmp_path / "cut.spice"
    cut.write_text(nets[0].read_text().replace("XC1 na clka cap_cmim w=40.8u l=40.8u",
                                               "XC1 na clka cap_cmim w=20.4u l=40.8u"))
    assert cp.pump_capacitance_pf(cut) < 0.8 * c


def test_pex_view_is_the_extracted_pump():
    pump, _ = pb.netlists("pex")
    assert "build/pex" in str(pump) and ".subckt charge_pump vdd vss vout clk" in pump.read_text()
    with pytest.raises(ValueError, match="view"):
        pb.netlists("layout")


def test_fault_is_planted_in_a_copy_only(tmp_path):
    from coxpump.faults import pump as fp
    net = fp.plant(tmp_path)
    text = net.read_text()
    stage = re.search(r"\.subckt pump_stage.*?\.ends", text, re.S).group(0)
    assert re.search(r"XMP1 .* w=0.15u", stage) and re.search(r"XMP2 .* w=0.15u", stage)
    orig = (env.CELLS / "pump_stage" / "pump_stage.sch").read_text()
    assert "w=0.15u" not in orig


def test_corner_sets():
    # every bench runs its rows' short-form corners (spec/coxpump.yaml quick_corners: the
    # table's quick set and each row's worst corners of the full run)
    assert cp.corners(True) == cn.union(*(cn.row_quick(r) for r in cp.POWER_ROWS))
    assert cp.line_corners(True) == cn.union(*(cn.row_quick(r) for r in cp.LINE_ROWS))
    assert set(cn.QUICK) <= set(cp.corners(True))
    # the short start-up form carries the device-voltage stress corner (the row's own
    # quick_corners in spec/coxpump.yaml); the full form holds every short-form corner
    assert cp.startup_corners(True)[:len(cn.QUICK)] == list(cn.QUICK) and cp.STRESS in cp.startup_corners(True)
    assert cp.STRESS == cn.from_text("ss/bcs/bcs -40C 1.32V")
    full = cp.corners(False)
    assert cp.STRESS in full and cp.startup_corners(False) == full
    assert all(c in full for c in cp.startup_corners(True) + cp.line_corners(True))
    assert {c.mos for c in full} == set(cn.MOS) and {c.vdd_v for c in full} == set(cn.SUPPLY)


def test_load_line_fit():
    ll = pb.fit_line([(2.7, 1.0e-6), (3.24, 0.4e-6)])
    assert ll.rout == pytest.approx(0.9e6) and ll.voc == pytest.approx(3.6)
    assert ll.vout_at(0.2e-6) == pytest.approx(3.42)
    with pytest.raises(RuntimeError, match="equal currents"):
        pb.fit_line([(2.7, 1e-6), (3.2, 1e-6)])


def test_startup_deck_pins_the_state_change_and_reads_ripple_on_the_cap(nets):
    deck, _ = pb.startup_deck(cn.TYPICAL, True, *nets, pb.STARTUP_NUMERICS[1])
    assert "Vman man 0 PWL(0 0 100n {vd})" in deck and "Vstg stg_en 0 PWL(" in deck
    assert ".option " + pb.STARTUP_NUMERICS[1][1] in deck
    assert "meas tran vmax00 max vcap" in deck and "RCL vcl 0 10\n" in deck


def test_startup_falls_back_only_on_an_abort(nets, tmp_path, monkeypatch):
    """An aborted run (NaN) moves to the next numerical setting; a run that completes ends
    the list; when every setting aborts the bench raises (the rows come out NaN)."""
    _, classes = pb.monitor()
    good = {k: 1.0 for k in classes} | {"v00": 3.1, "v11": 3.0, "v11early": 3.0, "t90abs": 14e-6,
                                         "tdone": 49e-6, "vmax00": 3.12, "vmin00": 3.09,
                                         "vmax11": 3.01, "vmin11": 3.0, "iload00": 1e-6,
                                         "vstart": 0.5, "qcl": 40e-12, "vcl0": 0.5, "vcl90": 2.5}
    nan = {k: float("nan") for k in good}
    calls = []

    def fake(results):
        def run(deck, name):
            calls.append(name)
            return Run(tmp_path, tmp_path / "log", 0, results[len(calls) - 1])
        return run
    monkeypatch.setattr(pb, "ng_run", fake([nan, good, good]))
    res = pb.run_startup(cn.TYPICAL, True, *nets)
    assert res.numerics == pb.STARTUP_NUMERICS[1][0] and res.aborted_before == 1
    assert len(calls) == 2 and res.ripple00_mv == pytest.approx(30.0)
    assert res.load_ua == pytest.approx(1.0) and res.load_cap_charge_pf == pytest.approx(20.0)
    # the row's figure comes from the run's waveforms: none here, so NaN (the row fails)
    assert math.isnan(res.load_cap_pf)
    rows = cp.startup_rows(res, "schematic")
    assert math.isnan({r.parameter: r.measured for r in rows}["load_capacitance"])
    assert all(r.decks == (res.run.deck,) for r in rows)
    calls.clear()
    monkeypatch.setattr(pb, "ng_run", fake([nan] * len(pb.STARTUP_NUMERICS)))
    with pytest.raises(RuntimeError, match="every numerical setting aborted") as err:
        pb.run_startup(cn.TYPICAL, True, *nets)
    # the NaN rows of an aborted run name the decks that aborted
    rows = cp.aborted_startup_rows(cn.TYPICAL, "schematic", err.value)
    assert {r.parameter for r in rows} == {p for p, _ in cp.STARTUP_FIGURES}
    assert all(r.measured != r.measured and len(r.decks) == len(pb.STARTUP_NUMERICS) for r in rows)


def test_startup_deck_is_the_statement_of_works_power_up(nets):
    """Power-up from a discharged output: supply ramped from 0 at t = 0, clock from T_CLK0
    with the period of design.clock_frequency_hz, the design's load capacitance and currents,
    a sink that cannot pull vout below ground; the deck names its template on its first line."""
    d = pb.design()
    deck, _ = pb.startup_deck(cn.TYPICAL, True, *nets)
    assert deck.splitlines()[0] == "* bench: cells/charge_pump/bench_startup.spice"
    assert re.search(r"^VDD vdd 0 PWL\(0 0 100n \{vd\}\)$", deck, re.M)
    assert re.search(r"^Vman man 0 PWL\(0 0 100n \{vd\}\)$", deck, re.M)
    per = float(re.search(r"^Vclk clk 0 PULSE\(0 \{vd\} (\S+) 2n 2n \S+ (\S+)\)$", deck, re.M).group(2))
    assert per == pytest.approx(1 / float(d["clock_frequency_hz"]))
    assert float(re.search(r"^CL vout vcl (\S+)$", deck, re.M).group(1)) == pytest.approx(float(d["load_capacitance_f"]))
    pwl = [float(x) for x in re.search(r"^Vil vil 0 PWL\((.*)\)$", deck, re.M).group(1).split()]
    assert pwl[1] == pwl[3] == 0 and pwl[2] == pytest.approx(pb.T_CLK0)
    assert pwl[5] == pytest.approx(float(d["load_current_write_a"]))
    assert pwl[-1] == pytest.approx(float(d["load_current_hold_a"]))
    assert "BIL vsnk 0 I = v(vil) * (1 - exp(-v(vsnk) / 50m))" in deck
    assert (pb.IL_WRITE, pb.IL_HOLD, pb.CL_F, pb.F_CLK) == tuple(float(d[k]) for k in (
        "load_current_write_a", "load_current_hold_a", "load_capacitance_f", "clock_frequency_hz"))


def test_state_bench_falls_back_only_on_an_abort(nets, tmp_path, monkeypatch):
    """The held-state bench (power, reducer level, its Monte Carlo) keeps its own setting and
    runs the next one only when the transient aborted (NaN); the seed stays the same, and the
    measuring step starts under the setting that completed the settling step."""
    decks = []

    def run(deck, name):
        decks.append(deck)
        v = float("nan") if len(decks) == 1 else 0.6
        snaps = {pb._snap_name(n): v for n in pb.SNAP_NODES}
        return Run(tmp_path, tmp_path / "log", 0, {**{k: v for k in pb.STATE_KEYS}, **snaps})
    monkeypatch.setattr(pb, "ng_run", run)
    pb._STATE_CACHE.clear()
    r = pb.run_state(cn.Corner(mc="mismatch"), "11", 0.0, *nets, 12e-6, seed=1002)
    assert r.numerics == pb.STATE_NUMERICS[1][0] and r["vckavg"] == 0.6 and r.aborted_before == 1
    assert len(decks) == 3 and all("setseed 1002\nreset" in d for d in decks)
    assert ".option " + pb.STATE_NUMERICS[0][1] in decks[0]
    assert ".option " + pb.STATE_NUMERICS[1][1] in decks[1]
    assert ".option " + pb.STATE_NUMERICS[1][1] in decks[2]
    pb._STATE_CACHE.clear()
    decks.clear()
    monkeypatch.setattr(pb, "ng_run", lambda d, n: Run(
        tmp_path, tmp_path / "log", 0, {k: float("nan") for k in pb.STATE_KEYS}))
    with pytest.raises(RuntimeError, match="every numerical setting aborted"):
        pb.run_state(cn.TYPICAL, "11", 0.0, *nets, 12e-6)
    pb._STATE_CACHE.clear()


def test_state_bench_measures_from_the_settled_nodes(nets, tmp_path, monkeypatch):
    """Step 1 settles with 1 pF on vout from the hand estimate and reads every capacitor node
    with the clock low; step 2 loads the specified 20 pF and starts each node there (an output
    still moving would put the charge of CL into the input power)."""
    decks = []
    snaps = {pb._snap_name(n): 1.0 + 0.01 * k for k, n in enumerate(pb.SNAP_NODES)}

    def run(deck, name):
        decks.append(deck)
        return Run(tmp_path, tmp_path / "log", 0, {**{k: 0.6 for k in pb.STATE_KEYS}, **snaps})
    monkeypatch.setattr(pb, "ng_run", run)
    pb._STATE_CACHE.clear()
    pb.run_state(cn.TYPICAL, "11", 0.0, *nets, 12e-6)
    assert len(decks) == 2
    assert re.search(r"^CL vout vcl 1p$", decks[0], re.M)
    assert re.search(r"^\.ic v\(vout\)=3\.6 v\(xdut\.n1\)=1\.8 ", decks[0], re.M)
    t_snap = pb.SETTLE_T - pb.T_SNAP
    assert f"meas tran snap_xs3_na find v(xdut.xs3.na) at={t_snap:.6g}" in decks[0]
    assert f"tran 10n {pb.SETTLE_T:.6g}" in decks[0]
    # the clock is low at the snapshot, as it is at t = 0 of the measuring step
    assert (t_snap % 1e-6) < 0.5e-6
    assert re.search(r"^CL vout vcl 20p$", decks[1], re.M)
    ic = re.search(r"^\.ic (.*)$", decks[1], re.M).group(1)
    assert len(ic.split()) == len(pb.SNAP_NODES) and "v(xdut.xckar.b2)=" in ic and "v(vout)=0.6 " in ic
    assert "snap_" not in decks[1]
    decks.clear()
    pb._STATE_CACHE.clear()
    pb.run_state(cn.TYPICAL, "11", 0.0, *nets, 12e-6, settle_s=0)     # one step: hand estimate, 20 pF
    assert len(decks) == 1 and "v(vout)=3.6 " in decks[0] and re.search(r"^CL vout vcl 20p$", decks[0], re.M)
    pb._STATE_CACHE.clear()


def test_power_split_changes_only_supply_connections(nets):
    text = nets[0].read_text()
    split = pb.split_supply_netlist(text)
    dev = lambda t: sorted(l.split()[0] for l in t.splitlines() if l[:1] == "X")
    assert dev(split) == dev(text)
    for g in pb.SPLIT_GROUPS:
        assert re.search(rf"^Vp_{g} \w+ \w+ 0$", split, re.M)
    assert re.search(r"^XMDP_d1a d1a ga vck_drv vck_drv ", split, re.M)
    assert re.search(r"^XG1 ga ck stg vck_drv vss sg13g2_nand2_1$", split, re.M)
    assert re.search(r"^XD1 p1d p1 vdd_cells vss sg13g2_\w+$", split, re.M)
    with pytest.raises(RuntimeError, match="power split"):
        pb.split_supply_netlist(text.replace(" vdd vss counter", " vdd vss counter_renamed"))


def test_power_pair_runs_both_states_under_one_setting(nets, tmp_path, monkeypatch):
    """State 00 completes under the first setting, state 11 only under the second: 00 is run
    again from the second, so the ratio never compares two integration methods."""
    calls = []

    def run(deck, name):
        calls.append((name, deck))
        first = pb.STATE_NUMERICS[0][1]
        v = float("nan") if ("/11_" in name and first in deck) else 0.6
        snaps = {pb._snap_name(n): 1.0 for n in pb.SNAP_NODES}
        return Run(tmp_path, tmp_path / "log", 0, {**{k: v for k in pb.STATE_KEYS}, **snaps})
    monkeypatch.setattr(pb, "ng_run", run)
    pb._STATE_CACHE.clear()
    runs = pb.run_state_pair(cn.TYPICAL, ("00", "11"), 0.0, *nets, 12e-6)
    second = pb.STATE_NUMERICS[1][0]
    assert runs["00"].numerics == runs["11"].numerics == second
    again = [n for n, _ in calls if "/00_" in n and f"from_{second}" in n]
    assert again and all(pb.STATE_NUMERICS[1][1] in d for n, d in calls if f"from_{second}" in n)
    with pytest.raises(ValueError, match="numerical setting 'rk4' unknown"):
        pb.run_state(cn.TYPICAL, "00", 0.0, *nets, 12e-6, first="rk4")
    pb._STATE_CACHE.clear()
