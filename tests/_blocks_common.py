"""Shared by tests/test_blocks_*.py: a block's GDS under build/test/, kit DRC and LVS."""
from coxpump import env, layout
from coxpump.verify.drc import drc
from coxpump.verify.lvs import lvs, lvs_netlist


def gds_of(cell: str, tag: str = "default", params: dict | None = None):
    return layout.write(cell, params or {}, env.build_dir("test", cell) / f"{tag}.gds")


def drc_clean(cell: str, gds, tag: str = "default", density: bool = False) -> None:
    run = f"test_{cell}_{tag}"
    n = drc(gds, cell, tag=run, density=density)
    summary = (env.BUILD / "drc" / run / "summary.txt").read_text()
    assert n == 0, f"DRC {cell} {tag}: {n} errors: {summary}"


def lvs_match(cell: str, gds, tag: str = "default") -> None:
    assert lvs(gds, lvs_netlist(cell), cell, tag=f"test_{cell}_{tag}"), \
        f"LVS {cell} {tag}: mismatch (build/lvs/test_{cell}_{tag})"
