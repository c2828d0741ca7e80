"""`python -m coxpump.blocks._png CELL [OUT]`: a PNG of a cell's layout for the datasheet,
drawn by KLayout with the kit's layer properties (sg13g2.lyp). Default output
build/views/<cell>.png (generated, not committed)."""
from __future__ import annotations

import sys
from pathlib import Path

from coxpump import env


def render(cell: str, out: Path | None = None, width_px: int = 1600) -> Path:
    import klayout.db as kdb
    import klayout.lay as klay
    from coxpump import layout as lay
    from coxpump.tech import gds

    gds_path = gds.write(lay.build(cell), env.build_dir("views") / f"{cell}.gds")
    out = Path(out) if out else env.build_dir("views") / f"{cell}.png"
    view = klay.LayoutView()
    view.load_layout(str(gds_path), True)
    view.load_layer_props(str(env.kit_file("libs.tech/klayout/tech/sg13g2.lyp")))
    view.max_hier()
    view.zoom_fit()
    bb = view.active_cellview().cell.bbox()
    height_px = max(200, int(width_px * bb.height() / max(bb.width(), 1)))
    view.save_image(str(out), width_px, height_px)
    return out


def main(argv=None) -> int:
    from coxpump import layout as lay
    # default: the deliverable's top cell, or the pump core while coxpump_top has no generator
    default = "coxpump_top" if "coxpump_top" in lay.generators() else "charge_pump"
    args = [a for a in (argv if argv is not None else sys.argv[1:]) if a] or [default]
    try:
        p = render(args[0], Path(args[1]) if len(args) > 1 else None)
    except (env.SetupError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(p.relative_to(env.REPO) if p.is_relative_to(env.REPO) else p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
