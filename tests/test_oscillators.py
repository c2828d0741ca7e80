"""Clock sources: schematics, netlists, bench plumbing, Monte Carlo reproducibility, fault.

The figures themselves (frequency, current, duty) are held against the spec table by
`make spec` (coxpump/sim/benches/oscillators.py); here only what that run relies on.
About 3 short simulations (~10-30 s on 2 cores).
"""
from __future__ import annotations

import importlib.util
import math
import re
from dataclasses import replace

import pytest

from coxpump import env
from coxpump.sim import corners
from coxpump.sim.benches import oscillators as osc

CELLS = ("ring_oscillator", "relaxation_oscillator", "clock_source")
PORTS = {"ring_oscillator": "vdd vss en out", "relaxation_oscillator": "vdd vss en out",
         "clock_source": "vdd vss en sel clk"}


def _gen():
    spec = importlib.util.spec_from_file_location("gen_schematics", env.CELLS / "clock_source" / "gen_schematics.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_committed_schematics_match_generator(tmp_path):
    _gen().main(tmp_path)
    for cell in CELLS:
        for ext in ("sch", "sym"):
            made = (tmp_path / cell / f"{cell}.{ext}").read_text()
            assert made == (env.CELLS / cell / f"{cell}.{ext}").read_text(), \
                f"cells/{cell}/{cell}.{ext} is stale: run cells/clock_source/gen_schematics.py"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_ports_and_kit_devices_only(cell):
    text = osc.cell_netlist(cell, "schematic").read_text()
    body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    assert f".subckt {cell} {PORTS[cell]}\n" in text
    for line in body.splitlines()[1:]:
        if not line.strip() or line.startswith(("*", "+")):
            continue
        # every element is a kit device (X subcircuit call) or one of our cells: no ideal part
        assert line[0] in "xX", f"{cell}: non-subcircuit element in the block: {line}"
        assert re.search(r"\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim|dpantenna|ring_oscillator|relaxation_oscillator)"
                         r"(\s|$)", line), f"{cell}: not a kit device: {line}"


def test_bad_inputs_are_one_line_errors():
    with pytest.raises(ValueError, match="view"):
        osc.cell_netlist("ring_oscillator", "layout")
    with pytest.raises(ValueError, match="@vdd@"):
        osc.fill("V1 a 0 @vdd@", libs="")
    with pytest.raises(ValueError, match="mismatch"):
        osc.measure("ring_oscillator", corners.TYPICAL, env.REPO / "x.spice", osc.SHORT, seed=1)
    with pytest.raises(ValueError, match="MOS corner"):
        corners.parse("xx")


@pytest.mark.parametrize("cell", CELLS)
def test_input_ports_carry_an_antenna_diode(cell):
    """Each input port that reaches only gates in the cell has the kit's antenna diode
    (dpantenna, anode on the port, cathode on vdd), the smallest the PCell draws."""
    text = osc.cell_netlist(cell, "schematic").read_text()
    body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    diodes = re.findall(r"^X\S+ (\S+) (\S+) dpantenna l=(\S+) w=(\S+)$", body, re.M)
    inputs = {"ring_oscillator": ["en"], "relaxation_oscillator": ["en"], "clock_source": ["en", "sel"]}[cell]
    assert sorted(d[0] for d in diodes) == sorted(inputs)
    assert all(d[1] == "vdd" and d[2] == d[3] == "0.48u" for d in diodes), diodes


def test_aborted_run_is_retried_at_half_step(tmp_path):
    assert osc.half_step("4n") == "2n" and osc.half_step("2n") == "1n" and osc.half_step("5n") == "2.5n"
    with pytest.raises(ValueError, match="time step"):
        osc.half_step("fast")
    from coxpump.sim import ngspice
    log = tmp_path / "ngspice.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\nRESULT t_start 3e-07\n")
    assert osc.aborted(ngspice.Run(folder=tmp_path, log=log, seconds=0.0, values={}))
    # an oscillator that stopped runs to the end: no edge measured, but not an abort
    log.write_text("meas tran t_a when v(out)=6.000000e-01 rise=1 td=6u failed!\nRESULT t_start 3e-07\n")
    assert not osc.aborted(ngspice.Run(folder=tmp_path, log=log, seconds=0.0, values={}))


def test_bench_templates_have_every_field():
    kw = dict(libs="", netlist="n", cell="c", vdd="1.2", tstep="1n", tstop="1u", tmeas="0", nper=1,
              nlast=2, sel="0", mc="")
    for cell in CELLS:
        bench = "bench_duty.spice" if cell == "clock_source" else "bench_freq.spice"
        text = osc.fill((env.CELLS / cell / bench).read_text(), **kw)
        assert "RESULT freq" in text and "@" not in text.replace("@name", "")


def test_mismatch_libs_take_cap_and_res_mismatch():
    text = osc.lib_lines(replace(corners.TYPICAL, mc="mismatch"))
    assert "mos_tt_mismatch" in text and "cap_typ_mismatch" in text and "res_typ_mismatch" in text


def test_fault_resizes_only_the_starving_devices():
    from coxpump.faults import oscillator as fault
    from coxpump.verify.netlist import substitute
    text = (env.CELLS / "ring_oscillator" / "ring_oscillator.sch").read_text()
    changes = fault._stage_widths(text)
    assert sorted(changes) == sorted([f"MNs{k}" for k in range(1, 6)] + [f"MPs{k}" for k in range(1, 6)])
    planted = substitute(text, changes)
    assert planted != text
    assert planted.count("\n") == text.count("\n")


def test_monte_carlo_is_reproducible():
    """Same seed, same frequency; another seed, another frequency (mismatch is live)."""
    net = osc.cell_netlist("ring_oscillator", "schematic")
    mc = replace(corners.TYPICAL, mc="mismatch")
    a = osc.measure("ring_oscillator", mc, net, osc.SHORT, seed=osc.SEED0, tag="test_a")
    b = osc.measure("ring_oscillator", mc, net, osc.SHORT, seed=osc.SEED0, tag="test_b")
    c = osc.measure("ring_oscillator", mc, net, osc.SHORT, seed=osc.SEED0 + 1, tag="test_c")
    assert math.isfinite(a["freq"]) and a["freq"] > 0
    assert a["freq"] == b["freq"]
    assert c["freq"] != a["freq"]


def test_fault_check_passes_on_the_unplanted_ring():
    """The fault's check must discriminate: the same row passes on the real schematic."""
    from coxpump.faults import oscillator as fault
    from coxpump.sizing import spec_table
    from coxpump.spec.run import judge
    row = fault.frequency_row(osc.cell_netlist("ring_oscillator", "schematic"), tag="fault_unplanted")
    assert judge(row, spec_table.load()["rows"][fault.ROW_ID]), f"unplanted ring: {row.measured} MHz"


def test_clock_select_row_follows_the_selected_source():
    from coxpump.sim.benches import oscillators as o
    from coxpump.sim import corners as cn
    c = cn.TYPICAL
    res = [(("freq", "ring_oscillator", c, None, None), {"freq": 0.98e6}),
           (("freq", "relaxation_oscillator", c, None, None), {"freq": 0.85e6}),
           (("duty", "clock_source", c, None, 0), {"freq": 0.979e6}),
           (("duty", "clock_source", c, None, 1), {"freq": 0.851e6})]
    assert [r.measured for r in o.select_rows(res, "schematic")] == [1.0]
    # planted fault: the selector passes the relaxation clock at sel=0
    res[2] = (("duty", "clock_source", c, None, 0), {"freq": 0.851e6})
    assert [r.measured for r in o.select_rows(res, "schematic")] == [0.0]


def test_every_row_names_the_deck_that_produced_it(monkeypatch, tmp_path):
    """run() gives each row the deck(s) of its runs: one per figure, the four runs of the
    corner for clock_select (ring, relaxation, clk at sel=0 and at sel=1)."""
    def fake_measure(cell, corner, netlist, form, seed=None, sel=None, tag=""):
        deck = tmp_path / f"{cell}_{corner.mos}_{corner.temp_c:g}_{corner.vdd_v:g}_{seed}_{sel}.spice"
        freq = {"ring_oscillator": 0.99e6, "relaxation_oscillator": 0.85e6}.get(cell, 0.99e6 if not sel else 0.85e6)
        return {"freq": freq, "duty": 0.5, "current": 2e-7, "t_start": 1e-7, "deck": deck}
    monkeypatch.setattr(osc, "measure", fake_measure)
    monkeypatch.setattr(osc, "cell_netlist", lambda cell, view: tmp_path / f"{cell}.spice")
    rows = osc.run(True, "schematic")
    assert rows and all(r.decks and all(str(d).endswith(".spice") for d in r.decks) for r in rows)
    sel = [r for r in rows if r.parameter == "clock_select"]
    assert len(sel) == len(corners.row_quick("clock_select")) and all(len(r.decks) == 4 and r.measured == 1.0 for r in sel)
    for r in rows:
        if r.parameter != "clock_select":
            assert len(r.decks) == 1
            name = r.decks[0].name
            assert name.startswith("clock_source" if r.parameter == "osc_duty" else r.block)
            if r.parameter == "osc_duty":
                assert name.endswith(f"_{r.corner.split('sel=')[1]}.spice")


def test_filled_deck_opens_with_its_bench_file(monkeypatch, tmp_path):
    """measure() writes `* bench: cells/<cell>/<file>` as the deck's first line, the deck
    writes its waveform (WAVE), and the returned deck is the one that ran."""
    from coxpump.sim import ngspice
    assert osc.bench_file("clock_source") == "cells/clock_source/bench_duty.spice"
    assert osc.bench_file("ring_oscillator") == "cells/ring_oscillator/bench_freq.spice"
    seen = {}

    def fake_run(deck, name):
        folder = tmp_path / name
        folder.mkdir(parents=True)
        (folder / "deck.spice").write_text(deck)
        (folder / "ngspice.log").write_text("RESULT freq 1e6\n")
        seen[name] = deck
        return ngspice.Run(folder=folder, log=folder / "ngspice.log", seconds=0.0, values={"freq": 1e6})
    monkeypatch.setattr(osc.ngspice, "run", fake_run)
    for cell in CELLS:
        m = osc.measure(cell, corners.TYPICAL, tmp_path / "n.spice", osc.SHORT, sel=0 if cell == "clock_source" else None)
        text = m["deck"].read_text()
        assert text.splitlines()[0] == f"* bench: {osc.bench_file(cell)}"
        assert text == seen[str(m["deck"].parent.relative_to(tmp_path))]
        assert f"wrdata {osc.WAVE} v(out) i(Vdd)" in text
        assert m["freq"] == 1e6 and math.isnan(m["current"])
