"""The full-grid summary of the oscillator bench (coxpump/sim/osc_grid.py), no simulation."""
from __future__ import annotations

import math

from coxpump.sim import osc_grid as g

LIM_F = {"limit_min": 0.65, "limit_max": 1.35}


def _r(param, value, corner="tt/typ/typ", t=27, v=1.2, seed="", unit="MHz"):
    return {"parameter": param, "measured": str(value), "corner": corner, "temp_c": str(t),
            "vdd_v": str(v), "seed": seed, "unit": unit}


def test_min_and_max_carry_their_own_corners_and_fails_count_both_sides():
    rows = [_r("osc_frequency_ring", 0.99), _r("osc_frequency_ring", 0.60, "ss/wcs/wcs", 85, 1.08),
            _r("osc_frequency_ring", 1.40, "ff/bcs/bcs", -40, 1.32), _r("osc_frequency_ring", 1.30, "fs/typ/typ", -40, 1.2),
            _r("osc_frequency_ring", "nan", "sf/wcs/wcs", 85, 1.32),
            _r("osc_frequency_ring", 0.98, "tt/typ/typ mismatch", seed="6000"),
            _r("osc_frequency_ring", 1.00, "tt/typ/typ mismatch", seed="6001")]
    s = g.summarise(rows, LIM_F)
    assert s.n == 5
    assert (s.lo.value, s.lo.corner, s.lo.temp_c, s.lo.vdd_v) == (0.60, "ss/wcs/wcs", 85, 1.08)
    assert (s.hi.value, s.hi.corner, s.hi.temp_c, s.hi.vdd_v) == (1.40, "ff/bcs/bcs", -40, 1.32)
    assert s.lo.value < s.hi.value                      # not min for max
    assert sorted(p.value for p in s.fails if math.isfinite(p.value)) == [0.60, 1.40]
    assert len(s.fails) == 3 and [p.corner for p in s.nan] == ["sf/wcs/wcs"]
    assert s.mc["n"] == 2 and math.isclose(s.mc["mean"], 0.99) and math.isclose(s.mc["sigma"], 0.02 ** 0.5 * 0.1)
    assert s.mc["min"] == 0.98 and s.mc["max"] == 1.00 and s.mc["failing"] == 0


def test_upper_limit_only_and_duty_split_by_sel():
    cur = [_r("osc_current_ring", 290, unit="nA"), _r("osc_current_ring", 310, "ff/bcs/bcs", -40, 1.32, unit="nA")]
    s = g.summarise(cur, {"limit_min": None, "limit_max": 300.0})
    assert [p.value for p in s.fails] == [310] and s.mc is None
    duty = [_r("osc_duty", 49.2, "tt/typ/typ sel=0", unit="%"), _r("osc_duty", 56.0, "ff/bcs/bcs sel=0", unit="%"),
            _r("osc_duty", 50.0, "tt/typ/typ sel=1", unit="%")]
    spec = {"osc_duty": {"limit_min": 45.0, "limit_max": 55.0}}
    sums = g.summaries(duty, spec)
    assert [x.row for x in sums] == ["osc_duty", "osc_duty (sel=0)", "osc_duty (sel=1)"]
    assert [len(x.fails) for x in sums] == [1, 1, 0] and sums[2].hi.value == 50.0


def test_retries_are_named_and_the_table_lists_failures():
    log = ("oscillators: osc/schematic/relaxation_oscillator/tt_typ_typ_27C_1.2V_seed6003: ngspice aborted "
           "the transient at step 2n; run again at 1n\nother line\n")
    assert g.half_step_retries(log) == ["osc/schematic/relaxation_oscillator/tt_typ_typ_27C_1.2V_seed6003"]
    rows = [_r("osc_frequency_ring", 0.99), _r("osc_frequency_ring", 1.40, "ff/bcs/bcs", -40, 1.32)]
    text = g.table(g.summaries(rows, {"osc_frequency_ring": LIM_F}), 100.0, g.half_step_retries(log), "x.csv")
    assert "| osc_frequency_ring | MHz | 0.65..1.35 | 2 | 0.9900 (tt/typ/typ 27 C 1.2 V) | 1.4000 (ff/bcs/bcs -40 C 1.32 V) | 1 | 0 |" in text
    assert "- osc_frequency_ring (1, MHz): ff/bcs/bcs -40 C 1.32 V: 1.4000" in text
    assert "Run time: 100 s" in text and "seed6003" in text
