"""The ngspice runner's reading of a log: measurements, RESULT lines, and an aborted run."""
import math

from coxpump.sim import ngspice

LOG_OK = """vavg                =  3.568760e+00 from=  7.000000e-06 to=  1.200000e-05
RESULT t0 1e-06
"""
# what ngspice prints after a time-step collapse: the measures still come, over nothing
LOG_ABORTED = """doAnalyses: TRAN:  Timestep too small; time = 5.0e-06, timestep = 1.25e-20: trouble with node "vout"
tran simulation(s) aborted
vavg                =  0.000000e+00 from=  7.000000e-06 to=  2.500600e-06
RESULT t0 1e-06
"""


def test_measurements_read():
    v = ngspice.parse_log(LOG_OK)
    assert v["vavg"] == 3.56876 and v["t0"] == 1e-6


def test_aborted_run_gives_no_numbers():
    v = ngspice.parse_log(LOG_ABORTED)
    assert set(v) == {"vavg", "t0"} and all(math.isnan(x) for x in v.values())
