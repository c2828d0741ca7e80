"""counter: the start-up counter (rtl/counter.v) mapped by Yosys to sg13g2_stdcell, placed and routed.

The netlist is the Yosys mapping of coxpump.sim.counter (typ liberty, terminal count
`tc`); its cells are the kit's standard cells, copied from $PDK_ROOT at run time and kept
as instances (LVS against the kit's standard-cell CDL). Rows are filled in netlist
order up to `row_um`, then routed by coxpump.blocks._pnr.

Ports (subcircuit order): clk rst_n done vdd vss, labelled on Metal4 spines.
"""
from __future__ import annotations

from coxpump import env
from coxpump.blocks import _pnr

DEFAULT = {"tc": 48, "row_um": 40.0}
LVS_DEEP = True
PORTS = ["clk", "rst_n", "done", "vdd", "vss"]


def check_params(params: dict) -> dict:
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(DEFAULT))})")
    p = {**DEFAULT, **params}
    if not isinstance(p["tc"], int) or isinstance(p["tc"], bool) or not 2 <= p["tc"] <= 1 << 16:
        raise ValueError(f"parameter 'tc' must be an integer 2..65536, not {p['tc']!r}")
    if not 10.0 <= float(p["row_um"]) <= 500.0:
        raise ValueError(f"parameter 'row_um' = {p['row_um']} is outside 10..500 um")
    return p


def spice(tc: int = DEFAULT["tc"]):
    from coxpump.sim import counter as flow
    return flow.spice_netlist("typ", tc)


def cells(tc: int = DEFAULT["tc"]) -> list:
    """[(instance, std cell, {pin: net})] of the mapped counter."""
    ports = _pnr.std_ports()
    out = []
    for line in spice(tc).read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Xx":
            if f[-1] not in ports:
                raise env.SetupError(f"counter: {f[-1]} is not a kit standard cell")
            out.append((f[0], f[-1], dict(zip(ports[f[-1]], f[1:-1]))))
    return out


def build(block: _pnr.Block, tc: int, row_um: float):
    """Place the counter's cells into `block` (rows only; the caller routes)."""
    rows, row, width = [], [], 0
    for name, cell, conns in cells(tc):
        block.std(name, cell, conns)
        w = block.insts[name].extent.width()
        if row and width + w > row_um * 1000:
            rows.append(row)
            row, width = [], 0
        row.append(name)
        width += w
    if row:
        rows.append(row)
    return rows


def generate(**params):
    p = check_params(params)
    blk = _pnr.Block("counter")
    rows = build(blk, p["tc"], float(p["row_um"]))
    blk.place_and_route(rows, ports=set(PORTS))
    blk.finish_spines()
    for net in PORTS:
        blk.label(net)
    return blk.ly


def lvs_netlist(tc: int = DEFAULT["tc"]):
    """The counter's CDL (the Yosys netlist, X calls of kit cells) plus the kit's cells."""
    out = env.build_dir("netlist") / "counter_lvs.cdl"
    out.write_text(spice(tc).read_text() + "\n" + _pnr.std_cdl_text())
    return out
