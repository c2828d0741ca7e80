"""Shared by tests/test_primitives_*.py and tests/test_inverter_driver.py: write a
primitive's GDS, run the kit DRC (one batch run per sweep) and LVS (per case)."""
from coxpump import env, layout
from coxpump.verify.drc_batch import drc_batch, variant_summary
from coxpump.verify.lvs import lvs
from coxpump.verify.netlist import netlist


def cases(cell: str) -> dict:
    """The cell's parameter cases from tests/cases/primitive_sweeps.yaml."""
    import yaml
    data = yaml.safe_load((env.REPO / "tests" / "cases" / "primitive_sweeps.yaml").read_text())
    return {name: dict(params or {}) for name, params in data[cell].items()}


def gds_of(cell: str, tag: str, params: dict):
    return layout.write(cell, params, env.build_dir("test", cell) / f"{tag}.gds")


def sweep_tag(cell: str) -> str:
    return f"test_{cell}_sweep"


def sweep_drc(cell: str, sweep: dict, extra: dict | None = None) -> dict:
    """{case: DRC errors} of every case of the sweep (and `extra` variants: {case: (GDS,
    top cell)}), checked by one run of the full kit deck (bar density) with each marker
    attributed to its case (coxpump.verify.drc_batch)."""
    variants = {tag: gds_of(cell, tag, params) for tag, params in sweep.items()}
    variants.update(extra or {})
    return drc_batch(variants, cell, sweep_tag(cell))


def drc_summary(cell: str, tag: str) -> str:
    """The `rule: count` lines of one case of the cell's sweep run."""
    return variant_summary(sweep_tag(cell), tag).read_text()


def assert_drc_clean(counts: dict, cell: str, tag: str) -> None:
    n = counts[tag]
    assert n == 0, (f"DRC {cell} {tag}: {n} errors: {drc_summary(cell, tag)} "
                    f"(build/drc/{sweep_tag(cell)}/markers.txt)")


def drc_lvs(cell: str, tag: str, params: dict, counts: dict, cdl=None) -> None:
    """The case's DRC count from its sweep's run (`counts`), then its own LVS."""
    assert_drc_clean(counts, cell, tag)
    gds = env.BUILD / "test" / cell / f"{tag}.gds"
    cdl = cdl or netlist(cell, cdl=True, params=params or None)
    assert lvs(gds, cdl, cell, tag=f"test_{cell}_{tag}"), f"LVS {cell} {tag}: mismatch (build/lvs/test_{cell}_{tag})"
