"""Shared by tests/test_blocks_*.py: a block's GDS under build/test/, kit DRC and LVS.

The blocks that are cells, not finished tiles (BATCHED), take their DRC from one kit deck run
over all of them side by side (coxpump.verify.drc_batch: each marker counted for the block
that holds it); each block's test still asserts its own count. Every process that asks
(pytest's workers) assembles the same batch, so it runs once and is read back after."""
import functools

from coxpump import env, layout
from coxpump.verify.drc import drc
from coxpump.verify.drc_batch import drc_batch, variant_summary
from coxpump.verify.lvs import lvs, lvs_netlist

BATCHED = ("counter", "clock_reducer", "pump_stage", "ring_oscillator", "relaxation_oscillator", "clock_source")
BATCH_TAG = "test_blocks_default"


def gds_of(cell: str, tag: str = "default", params: dict | None = None):
    return layout.write(cell, params or {}, env.build_dir("test", cell) / f"{tag}.gds")


@functools.lru_cache(maxsize=None)
def batch_counts() -> dict:
    """{block: violations} of the default layouts of BATCHED, one deck run for them all."""
    return drc_batch({c: (gds_of(c), c) for c in BATCHED}, "blocks", BATCH_TAG)


def drc_clean_batched(cell: str) -> None:
    n = batch_counts()[cell]
    assert n == 0, f"DRC {cell}: {n} errors: {variant_summary(BATCH_TAG, cell).read_text()}"


def drc_clean(cell: str, gds, tag: str = "default", density: bool = False) -> None:
    run = f"test_{cell}_{tag}"
    n = drc(gds, cell, tag=run, density=density)
    summary = (env.BUILD / "drc" / run / "summary.txt").read_text()
    assert n == 0, f"DRC {cell} {tag}: {n} errors: {summary}"


def lvs_match(cell: str, gds, tag: str = "default") -> None:
    assert lvs(gds, lvs_netlist(cell), cell, tag=f"test_{cell}_{tag}"), \
        f"LVS {cell} {tag}: mismatch (build/lvs/test_{cell}_{tag})"
