"""clock_source: laid out by the shared builder of coxpump.blocks.ring_oscillator (build_flat).

Circuit: cells/clock_source/clock_source.sch, read through its CDL at generation time, so device sizes
follow the schematic. Floorplan as described in coxpump.blocks.ring_oscillator: device
rows routed by coxpump.blocks._pnr, the MIM bank above them on one Metal5 sheet (vss),
the rppd chains as straight kit resistors to the right.

Ports (subcircuit order): vdd vss en sel clk, labelled on their Metal4 spines.

The cell is flat: the instances xring (ring_oscillator) and xrelax
(relaxation_oscillator) of the schematic are expanded in place (their inner nets
renamed ring_<net>, relax_<net>); the LVS deck flattens the schematic's hierarchy to
compare.
"""
from __future__ import annotations

from coxpump.blocks.ring_oscillator import DEFAULT, build_flat, check_params  # noqa: F401

LVS_DEEP = False


def generate(**params):
    p = check_params(params)
    return build_flat("clock_source", float(p["row_um"]))
