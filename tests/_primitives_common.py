"""Shared by tests/test_primitives_*.py: write a primitive's GDS, run the kit DRC and LVS."""
from coxpump import env, layout
from coxpump.verify.drc import drc
from coxpump.verify.lvs import lvs
from coxpump.verify.netlist import netlist


def cases(cell: str) -> dict:
    """The cell's parameter cases from tests/cases/primitive_sweeps.yaml."""
    import yaml
    data = yaml.safe_load((env.REPO / "tests" / "cases" / "primitive_sweeps.yaml").read_text())
    return {name: dict(params or {}) for name, params in data[cell].items()}


def gds_of(cell: str, tag: str, params: dict):
    return layout.write(cell, params, env.build_dir("test", cell) / f"{tag}.gds")


def drc_errors(cell: str, tag: str, gds) -> tuple:
    """(count, summary text) of the full kit deck (bar density)."""
    run = f"test_{cell}_{tag}"
    n = drc(gds, cell, tag=run)
    return n, (env.BUILD / "drc" / run / "summary.txt").read_text()


def drc_lvs(cell: str, tag: str, params: dict, cdl=None) -> None:
    gds = gds_of(cell, tag, params)
    n, summary = drc_errors(cell, tag, gds)
    assert n == 0, f"DRC {cell} {tag}: {n} errors: {summary}"
    cdl = cdl or netlist(cell, cdl=True, params=params or None)
    assert lvs(gds, cdl, cell, tag=f"test_{cell}_{tag}"), f"LVS {cell} {tag}: mismatch (build/lvs/test_{cell}_{tag})"
