"""The runners catch what they must: planted short/open (LVS), spacing cut (DRC), and
give one-line errors on missing inputs."""
import pytest

from coxpump import env
from coxpump.faults import foundation as F
from coxpump.verify import pex as pexmod
from coxpump.verify.drc import drc
from coxpump.verify.lvs import lvs
from coxpump.verify.netlist import netlist


@pytest.mark.parametrize("fault", F.FAULTS, ids=lambda f: f.name)
def test_planted_fault_caught(fault):
    assert fault.check(), f"{fault.name} was not caught by {fault.caught_by}"


def test_unplanted_copy_passes():
    """The same path as the faults, with nothing planted: LVS matches (the faults' catch is theirs)."""
    gds = F._write("none", F._layout())
    assert lvs(gds, netlist(F.CELL, cdl=True), F.CELL, tag="fault_none")


def test_missing_inputs_one_line(tmp_path):
    with pytest.raises(env.SetupError, match="layout not found"):
        drc(tmp_path / "nope.gds", "x")
    with pytest.raises(env.SetupError, match="LVS input not found"):
        lvs(tmp_path / "nope.gds", tmp_path / "nope.cdl", "x")
    with pytest.raises(env.SetupError, match="no schematic for cell 'nope'"):
        netlist("nope")


def test_missing_pex_venv(monkeypatch, tmp_path):
    monkeypatch.setattr(pexmod, "PEX_VENV", tmp_path / "absent")
    with pytest.raises(env.SetupError, match="make pex-venv"):
        pexmod.kpex_exe()


def test_missing_tool(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(env.SetupError, match="xschem"):
        netlist("inverter_driver")
