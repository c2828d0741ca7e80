"""pytest's order of the test files: the longest first.

`make test` runs the files on the cores there are (pytest-xdist, `--dist loadfile
--no-loadscope-reorder`: one file per worker at a time, handed out in this order), so a long
file that starts last would run alone at the end while the other cores wait. The files
below start first, longest first (their time on two cores: `make test`'s durations table);
every other file follows in its usual order. Only the order changes: every test runs.
"""
from __future__ import annotations

from pathlib import Path

LONGEST_FIRST = (
    "test_pump_state_crosscheck.py",     # state runs + load line + direct transient at typical
    "test_pump_startup_step.py",         # start-up at 10 ns and at the 5 ns reference step
    "test_pump_crosscheck.py",           # start-up + state-00 load line at typical
    "test_osc_crosscheck.py",            # every oscillator deck at typical
    "test_pex_blocks.py",                # extraction of the blocks, re-simulated
    "test_blocks_coxpump_top.py",        # finished tile DRC with density
    "test_blocks_charge_pump.py",
    "test_primitives_cross_coupled_pair.py",
    "test_inverter_driver.py",
    "test_blocks_oscillators.py",
)


def order_key(path: str) -> tuple:
    name = Path(path).name
    return (0, LONGEST_FIRST.index(name)) if name in LONGEST_FIRST else (1, 0)


def pytest_collection_modifyitems(session, config, items):
    # a stable sort: the files named above first, each file's tests in their own order
    items.sort(key=lambda item: order_key(str(item.fspath)))
