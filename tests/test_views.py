"""The Verilog-A hand-over model compiles with OpenVAF and equals its closed form in ngspice."""
from coxpump import env, views


def test_model_matches_closed_form():
    assert views.check_model() == []


def test_model_check_catches_a_wrong_model(tmp_path):
    # Planted fault: the CKAR term of the output impedance dropped from the model.
    text = views.MODEL_VA.read_text()
    broken = text.replace("rout = rout + n * n / (c_ckar * f_clk);", "rout = rout;")
    assert broken != text
    va = tmp_path / "charge_pump_model_fault.va"
    va.write_text(broken)
    bad = views.check_model(va)
    assert len(bad) == 1 and bad[0].startswith("state 11")


def test_closed_form_state00():
    # 2 stages, full clock, 10 pF at 1 MHz: Rout = 4/(10p*1M) = 400 kOhm, Voc = 3*VDD.
    vout, i_in = views.model_closed_form(1.2, False, False, 1e-6, alpha_b=0.0)
    assert abs(vout - (3.6 - 0.4)) < 1e-12
    assert abs(i_in - 3e-6) < 1e-15


def _lef_pins(text: str) -> set[str]:
    return {line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")}


def _cdl_ports(cell: str) -> set[str]:
    from coxpump.verify.netlist import netlist
    for line in netlist(cell, cdl=True).read_text().splitlines():
        if line.lower().startswith(".subckt") and line.split()[1] == cell:
            return {p.lower() for p in line.split()[2:] if "=" not in p}
    raise AssertionError(f"no .subckt {cell}")


def test_lef_of_inverter_has_every_port_and_is_current(tmp_path):
    from coxpump import layout
    gds = layout.write("inverter_driver")
    fresh = views.write_lef(gds, "inverter_driver", tmp_path / "inverter_driver.lef").read_text()
    committed = (env.REPO / "views" / "lef" / "inverter_driver.lef").read_text()
    assert fresh == committed, "views/lef/inverter_driver.lef is stale: run make views"
    assert {p.lower() for p in _lef_pins(fresh)} == _cdl_ports("inverter_driver")


def test_lef_loses_a_pin_whose_label_is_gone(tmp_path):
    # Planted fault: the 'out' label removed from the layout; the LEF must then lack the pin.
    import klayout.db as kdb
    from coxpump import layout
    ly = kdb.Layout()
    ly.read(str(layout.write("inverter_driver")))
    top = ly.cell("inverter_driver")
    for li in ly.layer_indexes():
        for sh in list(top.shapes(li).each()):
            if sh.is_text() and sh.text.string == "out":
                top.shapes(li).erase(sh)
    gds = tmp_path / "inverter_driver.gds"
    ly.write(str(gds))
    pins = _lef_pins(views.write_lef(gds, "inverter_driver", tmp_path / "x.lef").read_text())
    assert "out" not in pins and "in" in pins
