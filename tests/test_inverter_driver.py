"""Inverter driver: DRC (full kit deck bar density, one batch run for the sweep) and LVS
(pins and sizes) at x1, x4, x16 and odd sizes; extraction simulated next to the
schematic in ngspice."""
import subprocess
import sys

import pytest

from coxpump import env, layout
from coxpump.sim import corners, ngspice
from coxpump.verify.lvs import lvs
from coxpump.verify.netlist import netlist
from coxpump.verify.pex import pex

from _primitives_common import cases, drc_lvs, sweep_drc

CELL = "inverter_driver"
SIZES = cases(CELL)


def _gds(tag, params):
    return layout.write(CELL, params, env.build_dir("test", CELL) / f"{tag}.gds")


@pytest.fixture(scope="module")
def drc_counts():
    """Every size checked by one DRC run; each size's test reads its own count."""
    return sweep_drc(CELL, SIZES)


@pytest.mark.parametrize("tag", list(SIZES))
def test_drc_and_lvs(tag, drc_counts):
    drc_lvs(CELL, tag, SIZES[tag], drc_counts)


def test_lvs_sees_sizes():
    """The x4 layout against the x1 schematic must not match (device sizes compared)."""
    gds = _gds("x4", SIZES["x4"])
    assert not lvs(gds, netlist(CELL, cdl=True, params=SIZES["x1"]), CELL, tag=f"test_{CELL}_size")


def test_netlists_follow_parameters():
    sp = netlist(CELL).read_text()
    assert ".subckt inverter_driver in out vdd vss" in sp
    assert "XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=2" in sp
    cdl = netlist(CELL, cdl=True, params={"strength": 4, "wp_um": 1.5}).read_text()
    assert "MM1 out in vss vss sg13_lv_nmos w=4u l=0.13u ng=8" in cdl
    assert "MM2 out in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8" in cdl


def test_cli_lines():
    r = subprocess.run([sys.executable, "-m", "coxpump.verify.lvs", CELL], capture_output=True, text=True,
                       cwd=env.REPO)
    assert r.returncode == 0 and r.stdout.strip() == f"LVS {CELL}: match", r.stdout + r.stderr
    r = subprocess.run([sys.executable, "-m", "coxpump.verify.drc", ""], capture_output=True, text=True,
                       cwd=env.REPO)
    assert r.returncode == 2 and r.stderr.strip().startswith("error: CELL is not given")


def _delays(netlist_path, name):
    deck = (env.CELLS / CELL / "bench_delay.spice").read_text().format(
        corner=corners.Corner().lib_lines(), netlist=netlist_path, vdd=1.2, half=0.6, cl="20f")
    run = ngspice.run(deck, f"{CELL}/{name}")
    return run["tphl"], run["tplh"]


def test_extracted_delay_next_to_schematic():
    params = SIZES["x4"]
    gds = _gds("x4", params)
    cdl = netlist(CELL, cdl=True, params=params)
    ext = pex(gds, cdl, CELL, tag=f"test_{CELL}_x4")
    sch = netlist(CELL, params=params)
    s_hl, s_lh = _delays(sch, "delay_x4_schematic")
    p_hl, p_lh = _delays(ext, "delay_x4_pex")
    print(f"x4 into 20 fF: schematic tphl {s_hl * 1e12:.1f} ps tplh {s_lh * 1e12:.1f} ps; "
          f"extracted tphl {p_hl * 1e12:.1f} ps tplh {p_lh * 1e12:.1f} ps")
    for s, p in ((s_hl, p_hl), (s_lh, p_lh)):
        assert 1e-12 < s < 1e-9
        # Parasitics only add load and series resistance: slower, but by tens of percent
        # at most for a cell this small (a large gap means a broken extraction).
        assert s < p < 1.5 * s
