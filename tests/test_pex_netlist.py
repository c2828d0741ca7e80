"""Unit checks of the extracted-netlist writer (coxpump.verify.pex.to_spice) on a small
hand-written netlist in the kit LVS deck's output form: no layout, no simulator."""
from __future__ import annotations

import pytest

from coxpump import env
from coxpump.verify import pex as px

EXTRACTED = """* Extracted by KLayout with SG13G2 LVS runset on : today
.SUBCKT top vss vdd a y
X$1 vss \\$5 vdd y sg13g2_inv_1
X$2 \\$5 a blk
M$1 vss a \\$5 vss sg13_lv_nmos L=0.13u W=4u AS=1.06p AD=1.06p PS=7.06u
+ PD=7.06u rfmode=0
C$2 \\$5 vss cap_cmim w=5u l=5u A=25p P=20u m=1
R$3 vss \\$7 vss rppd w=0.5u l=1200u ps=0u b=0 m=1
.ENDS top
.SUBCKT sg13g2_inv_1 VSS A VDD Y
M$1 VSS A Y VSS sg13_lv_nmos L=0.13u W=0.74u
.ENDS sg13g2_inv_1
.SUBCKT blk p q
M$1 p q p p sg13_lv_pmos L=0.13u W=1u AS=0.3p AD=0.3p PS=2u PD=2u
.ENDS blk
"""


def _write(tmp_path, text=EXTRACTED):
    p = tmp_path / "top_extracted.cir"
    p.write_text(text)
    return p


def test_devices_ports_stdcells_and_caps(tmp_path):
    caps = {("top", "$5"): 12.5e-15, ("top", "vss"): 1e-19, ("blk", "p"): 2e-15,
            ("sg13g2_inv_1", "A"): 5e-15}
    out = px.to_spice(_write(tmp_path), caps, "top", ["a", "y", "vdd", "vss", "nc"])
    lines = out.splitlines()
    assert ".subckt top a y vdd vss nc" in lines                    # schematic order, extra port kept
    assert "* port nc: no shape in the layout" in lines
    assert "XDM1 vss a n_5 vss sg13_lv_nmos w=4u l=0.13u as=1.06p ad=1.06p ps=7.06u pd=7.06u ng=1 m=1" in lines
    assert "XDC2 n_5 vss cap_cmim w=5u l=5u m=1" in lines
    # the kit's inverter is `Y A VDD VSS`: pins mapped by name, not by position
    assert "X1 y n_5 vdd vss sg13g2_inv_1" in lines
    assert "X2 n_5 a blk" in lines and ".subckt blk p q" in lines
    assert "Cw1 n_5 0 12.5f" in lines and not any(l.startswith("Cw") and " vss " in l for l in lines)
    assert "Cw1 p 0 2f" in lines                                     # the sub-block's own net
    assert not any("sg13g2_inv_1 VSS" in l or l.startswith(".subckt sg13g2") for l in lines)
    rs = [l for l in lines if " rppd " in l]
    assert len(rs) == 3 and all("l=400u" in l for l in rs)           # 1200 um -> 3 x 400 um
    assert rs[0].split()[1] == "vss" and rs[-1].split()[2] == "n_7"


def test_ntap1_becomes_the_kit_subcircuit(tmp_path):
    """The isolated well's n-ring tie as the deck extracts it (TIE WELL ntap1 A P): the kit's
    ntap1 subcircuit with the resistance of its xschem symbol, 1 / (A/9.8e-10 + P/9.8e-4)."""
    text = EXTRACTED.replace(".ENDS top", "R$4 vdd \\$8 ntap1 A=14.5008p P=50.88u\n.ENDS top", 1)
    out = px.to_spice(_write(tmp_path, text), {}, "top", ["a", "y", "vdd", "vss"]).splitlines()
    [line] = [l for l in out if " ntap1 " in l]
    f = line.split()
    assert f[:4] == ["XDR4", "vdd", "n_8", "ntap1"] and f[4].startswith("R=")
    assert float(f[4][2:]) == pytest.approx(1 / (14.5008e-12 / 9.8e-10 + 50.88e-6 / 9.8e-4), rel=1e-5)


def test_extra_extracted_port_is_an_error(tmp_path):
    with pytest.raises(env.SetupError, match="not in the schematic"):
        px.to_spice(_write(tmp_path), {}, "top", ["a", "y", "vdd"])


def test_unknown_element_is_an_error(tmp_path):
    bad = EXTRACTED.replace("C$2 ", "L$2 ")
    with pytest.raises(env.SetupError, match="L\\$2"):
        px.to_spice(_write(tmp_path, bad), {}, "top", ["a", "y", "vdd", "vss"])


def test_antenna_diode_written_from_its_area_and_perimeter(tmp_path):
    """The deck gives a diode's A and P; the kit's subcircuit takes l and w."""
    text = EXTRACTED.replace(".ENDS top", "D$4 a vdd dpantenna A=0.2304p P=1.92u m=1\n"
                             "D$5 y vdd dpantenna A=0.4608p P=2.88u m=1\n.ENDS top")
    lines = px.to_spice(_write(tmp_path, text), {}, "top", ["a", "y", "vdd", "vss"]).splitlines()
    assert "XDD4 a vdd dpantenna l=0.48u w=0.48u" in lines
    assert "XDD5 y vdd dpantenna l=0.48u w=0.96u" in lines
    # an area and perimeter no rectangle has
    bad = EXTRACTED.replace(".ENDS top", "D$4 a vdd dpantenna A=1p P=1u m=1\n.ENDS top")
    with pytest.raises(env.SetupError, match="no rectangle"):
        px.to_spice(_write(tmp_path, bad), {}, "top", ["a", "y", "vdd", "vss"])


def test_matches():
    assert px.matches(1.0, 1.04, 0.05) and not px.matches(1.0, 1.06, 0.05)
    assert not px.matches(1.0, float("nan"), 0.05)
