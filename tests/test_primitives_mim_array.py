"""mim_array: DRC (one batch run for the sweep and the devices-underneath case) + LVS
over smallest / default / large, devices underneath, the MIM-to-via spacing fault, bad
input, byte-identical GDS."""
import pytest

from coxpump import env
from coxpump.faults import primitives as faults
from coxpump.primitives import mim_array as ma
from coxpump.tech import gds
from coxpump.verify.lvs import lvs
from coxpump.verify.netlist import netlist

from _primitives_common import assert_drc_clean, cases, drc_lvs, gds_of, sweep_drc

CELL = "mim_array"
SWEEP = cases(CELL)
UNDER = {"rows": 2, "cols": 3, "unit_um": 7.0}


def _under_gds():
    ly = ma.with_devices_under(UNDER, "current_mirror", {}, 2.0, 4.0)
    return gds.write(ly, env.build_dir("test", CELL) / "under.gds")


@pytest.fixture(scope="module")
def drc_counts():
    """The sweep and the devices-underneath layout (top cell mim_array_under) checked by
    one DRC run; each case's test reads its own count."""
    return sweep_drc(CELL, SWEEP, extra={"under": (_under_gds(), "mim_array_under")})


@pytest.mark.parametrize("tag", list(SWEEP))
def test_drc_and_lvs(tag, drc_counts):
    drc_lvs(CELL, tag, SWEEP[tag], drc_counts)


def test_current_mirror_underneath(drc_counts):
    """A current mirror placed under a 2 x 3 array: DRC clean, and LVS sees both the
    caps and the transistors (schematic: the two cells' own CDLs side by side)."""
    path = env.BUILD / "test" / CELL / "under.gds"
    assert_drc_clean(drc_counts, CELL, "under")
    caps = netlist(CELL, cdl=True, params=UNDER).read_text()
    mirror = netlist("current_mirror", cdl=True).read_text()
    cdl = env.build_dir("test", CELL) / "under.cdl"
    cdl.write_text(caps + "\n" + mirror + "\n.subckt mim_array_under top bot iref iout rail\n"
                   "x1 top bot mim_array\nx2 iref rail iout current_mirror\n.ends\n")
    assert lvs(path, cdl, "mim_array_under", tag="test_mim_array_under")


def test_underneath_refuses_top_metals():
    with pytest.raises(ValueError, match="uses Metal5"):
        ma.with_devices_under({}, "mim_array", {})


def test_via_space_cut_caught_by_drc():
    assert faults.mim_via_space_cut_caught()


@pytest.mark.parametrize("cell", ["mim_array", "current_mirror", "cross_coupled_pair", "guard_ring"])
def test_byte_identical(cell):
    """Same parameters, same bytes (all four primitives; generation only, no tools)."""
    a = gds_of(cell, "det_a", {}).read_bytes()
    b = gds_of(cell, "det_b", {}).read_bytes()
    assert a == b


@pytest.mark.parametrize("bad, words", [
    ({"unit_um": 2.0}, "'unit_um' = 2.0 is outside"),
    ({"unit_um": 7.001}, "off the 5 nm grid"),
    ({"rows": 0}, "'rows' must be an integer 1..32"),
    ({"pitch": 1}, "unknown parameter 'pitch'"),
])
def test_bad_input(bad, words):
    with pytest.raises(ValueError) as e:
        ma.check_params(bad)
    assert words in str(e.value) and "\n" not in str(e.value)
