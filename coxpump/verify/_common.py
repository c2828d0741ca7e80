"""Shared helpers of the DRC/LVS/PEX runners: a fresh run folder, the layout and netlist of a cell."""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

from coxpump import env


def run_dir(kind: str, name: str) -> Path:
    d = env.BUILD / kind / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def cell_gds(cell: str) -> Path:
    """Generate build/layout/<cell>.gds from the cell's generator (default parameters)."""
    from coxpump import layout
    return layout.write(cell)


def cli(fn, usage: str):
    """Run fn(cell) for `python -m ...` with one-line errors; fn returns the exit status."""
    args = sys.argv[1:]
    if not args or not args[0]:
        print(f"error: CELL is not given ({usage})", file=sys.stderr)
        return 2
    try:
        return fn(args[0])
    except (env.SetupError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
