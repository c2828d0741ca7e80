"""The ngspice runner's reading of a log: measurements, RESULT lines, and an aborted run."""
import math

from coxpump import env
from coxpump.sim import ngspice

FIXTURES = env.REPO / "tests" / "fixtures"
# lines of ngspice 45 logs (tests/fixtures/README.md): a .measure line and a RESULT echo
LOG_OK = (FIXTURES / "ngspice45_measure.out").read_text()
# after a time-step collapse the measures still come, over nothing
LOG_ABORTED = (FIXTURES / "ngspice45_aborted.out").read_text()


def test_measurements_read():
    v = ngspice.parse_log(LOG_OK)
    assert v["vavg"] == 3.56876 and v["t0"] == 1e-6


def test_aborted_run_gives_no_numbers():
    v = ngspice.parse_log(LOG_ABORTED)
    assert set(v) == {"vavg", "t0"} and all(math.isnan(x) for x in v.values())
