"""Write cells/coxpump_top/coxpump_top.sch and .sym: the deliverable's top cell,
clock_source driving charge_pump (ports as in the project conventions, Ports of the blocks:
vdd vss vout en sel rst_n man stg_en ckar_en).

Uses the Sheet writer of cells/charge_pump/gen_schematics.py (every pin of every
instance carries a net label). Run: `python cells/coxpump_top/gen_schematic.py`.
"""
from __future__ import annotations

import importlib.util
from pathlib import Path

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("cp_gen", HERE.parent / "charge_pump" / "gen_schematics.py")
cp_gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cp_gen)


def coxpump_top():
    s = cp_gen.Sheet("coxpump_top",
                     [("vdd", "io"), ("vss", "io"), ("vout", "io"), ("en", "in"), ("sel", "in"),
                      ("rst_n", "in"), ("man", "in"), ("stg_en", "in"), ("ckar_en", "in")],
                     "coxpump_top: the deliverable. clock_source (ring or relaxation oscillator, sel) "
                     "drives the charge pump core.")
    s.add("clock_source/clock_source.sym", "name=XCLK",
          {"vdd": "vdd", "vss": "vss", "en": "en", "sel": "sel", "clk": "clk"})
    s.add("charge_pump/charge_pump.sym", "name=XCP",
          {"vdd": "vdd", "vss": "vss", "vout": "vout", "clk": "clk", "rst_n": "rst_n", "man": "man",
           "stg_en": "stg_en", "ckar_en": "ckar_en"})
    s.write()


if __name__ == "__main__":
    coxpump_top()
    print("coxpump_top schematic written")
