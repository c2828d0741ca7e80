"""guard_ring: DRC (one batch run for the sweep) + LVS + ring check around three
templates (p+ and n+ rings, the smallest ring), the ring-deleted fault, bad input."""
import pytest

from coxpump import env
from coxpump.faults import primitives as faults
from coxpump.primitives import guard_ring as gr
from coxpump.verify import ring_check

from _primitives_common import cases, drc_lvs, gds_of, sweep_drc

CELL = "guard_ring"
SWEEP = cases(CELL)


@pytest.fixture(scope="module")
def drc_counts():
    """Every case of the sweep checked by one DRC run; each case's test reads its own count."""
    return sweep_drc(CELL, SWEEP)


@pytest.mark.parametrize("tag", list(SWEEP))
def test_drc_lvs_and_ring_check(tag, drc_counts):
    params = SWEEP[tag]
    drc_lvs(CELL, tag, params, drc_counts, cdl=gr.cdl(params))
    p = gr.check_params(params)
    r = ring_check.check(env.BUILD / "test" / CELL / f"{tag}.gds", p["wrap"], kind=p["kind"])
    assert r.ok, r.line()
    assert r.clearance_um >= float(p["margin_um"])


def test_ring_deleted_caught_by_ring_check():
    assert faults.ring_deleted_caught()


def test_ring_too_close_caught(tmp_path):
    """A ring drawn closer than the check's minimum clearance fails it."""
    from coxpump import layout
    inner = layout.build("inverter_driver")
    ly = gr.wrap(inner, "guard_ring", margin_um=0.5)
    path = gds_of(CELL, "close", {})  # a path in the test folder
    from coxpump.tech import gds
    gds.write(ly, path)
    r = ring_check.check(path, "inverter_driver", min_clearance_um=2.0)
    assert not r.ok and "too close" in r.line()


@pytest.mark.parametrize("bad, words", [
    ({"wrap": ""}, "a guard ring around nothing"),
    ({"margin_um": 0.2}, "'margin_um' = 0.2 is below"),
    ({"kind": "n", "margin_um": 1.0}, "'margin_um' = 1.0 is below 2.2 um for a n+ ring"),
    ({"ring_um": 0.2}, "'ring_um' = 0.2 is below"),
    ({"ring_um": 0.485}, "multiple of 0.01"),
    ({"margin_um": 1.0001}, "off the 5 nm grid"),
    ({"kind": "q"}, "'kind' must be"),
    ({"size": 1}, "unknown parameter 'size'"),
])
def test_bad_input(bad, words):
    with pytest.raises(ValueError) as e:
        gr.check_params(bad)
    assert words in str(e.value) and "\n" not in str(e.value)


def test_wrap_refuses_empty_layout():
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.create_cell("nothing")
    with pytest.raises(ValueError, match="around nothing"):
        gr.wrap(ly, "guard_ring")


def test_p_ring_net_must_be_a_port():
    with pytest.raises(ValueError, match="not a port of current_mirror"):
        gr.cdl({"wrap": "current_mirror"})
