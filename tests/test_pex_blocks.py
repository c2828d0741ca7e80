"""Extraction of the blocks (kit LVS deck + wiring capacitance) and the pex view re-simulated.

Two checks per simulated block, both at the typical corner, short forms:
* the extracted devices alone (wiring C left out) simulate like the schematic: this holds
  the extraction's device sizes and connectivity (a planted fault, a device removed from
  the extracted netlist, must break it);
* the full pex netlist (with wiring C) is what the spec's pex view measures; its figures
  are printed beside the schematic's, and wiring can only load the circuit (an oscillator
  never gets faster).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from coxpump import env
from coxpump.verify import cache
from coxpump.verify import pex as px
from coxpump.verify.netlist import netlist

BLOCKS = ("pump_stage", "clock_reducer", "charge_pump", "ring_oscillator",
          "relaxation_oscillator", "clock_source")
OSCS = ("ring_oscillator", "relaxation_oscillator")
DEVICES_TOL = 0.05      # devices-only netlist vs schematic: sizes as drawn, AS/AD as drawn


@pytest.fixture(scope="module")
def extracted() -> dict:
    return dict(zip(BLOCKS, env.parallel(lambda c: px.pex_netlist(c, tag=f"test_{c}"), BLOCKS)))


def _scratch(name: str) -> Path:
    d = env.build_dir("pex", "test_scratch")
    return d / name


@pytest.mark.parametrize("cell", BLOCKS)
def test_subckt_name_and_ports(extracted, cell):
    text = extracted[cell].read_text()
    want = px._ports(netlist(cell).read_text(), cell)
    assert px._ports(text, cell) == want
    assert px.wiring_cap_f(extracted[cell]) > 1e-15
    assert re.search(r"^X\S+ .* sg13_lv_[np]mos w=", text, re.M)


def test_same_input_same_netlist(extracted):
    with cache.bypass():          # made anew, not read back from the first run
        again = px.pex_netlist("pump_stage", tag="test_pump_stage_again")
    assert again.read_bytes() == extracted["pump_stage"].read_bytes()


def test_unknown_cell_is_one_line_error():
    with pytest.raises((env.SetupError, ValueError)):
        px.pex_netlist("no_such_cell")


def _drop_first(path: Path, pattern: str, out: Path) -> Path:
    lines = path.read_text().splitlines(True)
    i = next(k for k, l in enumerate(lines) if re.match(pattern, l))
    out.write_text("".join(lines[:i] + lines[i + 1:]))
    return out


def test_oscillators_pex(extracted):
    jobs = []
    for cell in OSCS:
        dev = px.without_wiring(extracted[cell], _scratch(f"{cell}_devices.spice"))
        # planted fault: one stage/timing MIM gone from the extracted devices
        fault = _drop_first(dev, r"X\S+ .* cap_cmim ", _scratch(f"{cell}_fault.spice"))
        jobs += [(cell, "schematic", netlist(cell)), (cell, "devices", dev),
                 (cell, "pex", extracted[cell]), (cell, "fault", fault)]
    res = env.parallel(lambda j: px.osc_frequency(j[0], j[2], f"{j[0]}_{j[1]}"), jobs)
    m = {(j[0], j[1]): r for j, r in zip(jobs, res)}
    for cell in OSCS:
        f = {v: m[(cell, v)]["freq"] for v in ("schematic", "devices", "pex", "fault")}
        i = {v: m[(cell, v)]["current"] for v in ("schematic", "devices", "pex")}
        print(f"{cell}: freq MHz " + ", ".join(f"{k} {v / 1e6:.3f}" for k, v in f.items())
              + "; current nA " + ", ".join(f"{k} {v * 1e9:.0f}" for k, v in i.items()))
        assert px.matches(f["schematic"], f["devices"], DEVICES_TOL), cell
        assert not px.matches(f["schematic"], f["fault"], DEVICES_TOL), f"{cell}: planted fault not caught"
        assert f["pex"] == f["pex"] and f["pex"] <= f["devices"] * 1.01, cell


def test_charge_pump_pex(extracted):
    cp = extracted["charge_pump"]
    dev = px.without_wiring(cp, _scratch("charge_pump_devices.spice"))
    # planted fault: the pull-up of stage 3's branch-a clock driver removed (that stage
    # pumps on one phase only). Stage 3, not stage 1: stages 1-2 idle in state 00.
    fault = _drop_first(dev, r"X\S+ vck \S+ d3a vck sg13_lv_pmos w=8u ", _scratch("charge_pump_fault.spice"))
    jobs = [("schematic", netlist("charge_pump")), ("pex", cp), ("fault", fault)]
    res = dict(zip([j[0] for j in jobs], env.parallel(lambda j: px.pump_state00(j[1], f"cp_{j[0]}"), jobs)))
    print("charge_pump state 00 vout V: " + ", ".join(f"{k} {v['vout']:.4f}" for k, v in res.items())
          + "; supply uA: " + ", ".join(f"{k} {-v['ivdd'] * 1e6:.2f}" for k, v in res.items()))
    assert px.matches(res["schematic"]["vout"], res["pex"]["vout"], 0.03)
    assert not px.matches(res["schematic"]["vout"], res["fault"]["vout"], 0.03), "planted fault not caught"


def test_charge_pump_nodes_named_as_in_schematic(extracted):
    """The pump benches probe internal nodes by their schematic names (pump_bench.monitor)."""
    text = extracted["charge_pump"].read_text()
    top = text[text.index(".subckt charge_pump"):]
    top = top[:top.index(".ends")]
    for k in (1, 2, 3, 4):
        assert re.search(rf"^XS{k} .* pump_stage$", top, re.M)
    assert re.search(r"^XCKAR .* clock_reducer$", top, re.M)
    nets = {n for l in top.splitlines() if l.startswith("X") for n in l.split()[1:]}
    assert {"n1", "n2", "n3", "vck", "g_ma", "lsa", "stg", "stg_n", "ck", "cki"} <= nets
    stage = text[text.index(".subckt pump_stage"):]
    assert {"na", "nb"} <= set(stage[:stage.index(".ends")].split())
