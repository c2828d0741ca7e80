"""relaxation_oscillator: laid out by the shared builder of coxpump.blocks.ring_oscillator (build_flat).

Circuit: cells/relaxation_oscillator/relaxation_oscillator.sch, read through its CDL at generation time, so device sizes
follow the schematic. Floorplan as described in coxpump.blocks.ring_oscillator: device
rows routed by coxpump.blocks._pnr, the MIM bank above them on one Metal5 sheet (vss),
the rppd chains as straight kit resistors to the right.

Ports (subcircuit order): vdd vss en out, labelled on their Metal4 spines.
"""
from __future__ import annotations

from coxpump.blocks.ring_oscillator import DEFAULT, build_flat, check_params  # noqa: F401

LVS_DEEP = False


def generate(**params):
    p = check_params(params)
    return build_flat("relaxation_oscillator", float(p["row_um"]))
