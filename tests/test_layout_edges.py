"""Layout gates at their edge (coxpump/faults/layout_edges.py): each case one least step
past its limit is caught, its twin at the limit passes. Also the device check that holds
what the kit's LVS deck does not compare (finger counts)."""
import pytest

from coxpump import env
from coxpump.faults import layout_edges as E
from coxpump.verify import lvs as lvsmod


@pytest.mark.parametrize("fault", E.FAULTS, ids=lambda f: f.name)
def test_past_the_limit_is_caught(fault):
    assert fault.check(), f"{fault.name}: one step past the limit was not caught by {fault.caught_by}"


@pytest.mark.parametrize("fault", E.FAULTS, ids=lambda f: f.name)
def test_twin_at_the_limit_passes(fault):
    assert fault.twin(), f"{fault.name}: the twin at the limit failed {fault.caught_by}"


def test_finger_count_is_ours_not_the_decks():
    """The kit deck passes ng=1 against ng=2 at the same W; the device check is what fails it."""
    assert E.finger_count_caught()
    folder = env.BUILD / "lvs" / "fault_finger_count"
    assert "Comparison mode: PASS" in (folder / "run.log").read_text()
    lines = (folder / "devices.txt").read_text().splitlines()
    assert sorted(lines) == ["CROSS_COUPLED_PAIR/MN1: fingers layout 1 schematic 2 (ng x m)",
                             "CROSS_COUPLED_PAIR/MN2: fingers layout 1 schematic 2 (ng x m)"]


def test_schematic_fingers_sum_parallel_devices(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".subckt x a b g vss\n"
                   "MM1 a g b vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1\n"
                   "MM2 b g a vss sg13_lv_nmos\n+ w=1u l=0.13u ng=1 m=3\n"       # parallel to M1 (D/S swapped)
                   "MM3 a g b vss sg13_lv_nmos w=1u l=0.5u ng=4 m=1\n"           # another L: its own
                   ".ends\n")
    f = lvsmod._schematic_fingers(lvsmod._cdl_devices(cdl)["X"])
    assert f == {"M1": 5, "M2": 5, "M3": 4}
