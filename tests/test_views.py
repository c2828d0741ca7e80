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
