"""`make verify`: every layout cell that has both a generator (coxpump/primitives or
coxpump/blocks) and a schematic (cells/<name>/<name>.sch): generate, DRC, LVS, extraction.

Prints the runners' lines (`DRC name: N errors`, `LVS name: match|mismatch`,
`PEX name: ...`); exit status non-zero if any cell fails any step.
"""
from __future__ import annotations

import sys

from coxpump import env, layout


def cells() -> list[str]:
    """Cells with a schematic, or whose generator gives its own LVS netlist (counter)."""
    return [c for c in layout.generators()
            if (env.CELLS / c / f"{c}.sch").exists() or hasattr(layout.find_generator(c), "lvs_netlist")]


def main() -> int:
    from coxpump.verify.drc import _finished_tile, drc
    from coxpump.verify.lvs import lvs, lvs_netlist
    from coxpump.verify.pex import pex_netlist, summary

    failed = 0
    found = cells()
    if not found:
        print("no layout cell with both a generator and a schematic")
        return 1
    for cell in found:
        try:
            gds = layout.write(cell)
            tile = _finished_tile(cell)      # a finished tile: full deck with density
            n = drc(tile, cell, density=True) if tile is not None else drc(gds, cell)
            print(f"DRC {cell}: {n} errors", flush=True)
            cdl = lvs_netlist(cell)
            ok = lvs(gds, cdl, cell)
            print(f"LVS {cell}: {'match' if ok else 'mismatch'}", flush=True)
            guarded = getattr(layout.find_generator(cell), "RING_CHECK", "")
            if guarded:                  # a cell that must sit inside a guard ring
                from coxpump.verify import ring_check
                res = ring_check.check(gds, guarded, top=cell)
                print(f"RING {guarded} in {cell}: {'ok' if res.ok else 'FAIL: ' + '; '.join(res.reasons)}",
                      flush=True)
                failed += not res.ok
            p = pex_netlist(cell, gds=gds)
            print(f"PEX {cell}: {p.relative_to(env.REPO)} ({summary(p)})", flush=True)
            failed += (n > 0) + (not ok)
        except (env.SetupError, ValueError) as e:
            print(f"VERIFY {cell}: error: {e}", flush=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
