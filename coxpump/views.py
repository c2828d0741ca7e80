"""`make views`: the hand-over views.

- Verilog-A behavioural model of the pump (cells/charge_pump/charge_pump_model.va),
  compiled with OpenVAF for a generic CPU into build/views/, and checked in ngspice
  against the closed form it implements.
- LEF abstracts (views/lef/, committed) of every cell with a layout generator, at its
  default parameters: the size
  from prBoundary (or the bounding box), a pin per port label with the metal shape
  under the label, and an obstruction per routing metal over the cell.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from coxpump import env

MODEL_VA = env.CELLS / "charge_pump" / "charge_pump_model.va"


def compile_model(va: Path = MODEL_VA) -> Path:
    out = env.build_dir("views") / (va.stem + ".osdi")
    # The default target is the host CPU: generic keeps the object portable.
    proc = subprocess.run([env.tool("openvaf"), "--target_cpu", "generic", "-o", str(out), str(va)],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not out.exists():
        raise env.SetupError(f"openvaf failed on {va.name}: {proc.stderr.strip().splitlines()[-1:]}")
    return out


def model_closed_form(vdd: float, stg_en: bool, ckar_en: bool, i_load: float,
                      n_max=4, c_cp=10e-12, c_ckar=10e-12, f_clk=1e6, alpha_b=0.05, alpha_t=0.0):
    """(vout, i_in) of the model's equations, for checking the compiled model."""
    n = n_max if stg_en else n_max / 2
    k = 0.5 if ckar_en else 1.0
    voc = n / (1 + alpha_t) * k * vdd + vdd
    rout = n * n / (c_cp * f_clk) + (n * n / (c_ckar * f_clk) if ckar_en else 0.0)
    vout = voc - i_load * rout
    i_in = i_load * (1 + n * k) + alpha_b * c_cp * f_clk * k * k * vdd
    return vout, i_in


def simulate_model(vdd: float, stg_en: bool, ckar_en: bool, i_load: float, params: dict | None = None,
                   va: Path = MODEL_VA):
    """Operating point of the compiled model with a DC load: (vout, i_in)."""
    from coxpump.sim import ngspice
    osdi = compile_model(va)
    p = " ".join(f"{k}={v}" for k, v in (params or {}).items())
    deck = f"""* charge_pump_model operating point
N1 vdd 0 out s c cpm
.model cpm charge_pump_model {p}
Vdd vdd 0 {vdd}
Vs s 0 {vdd if stg_en else 0}
Vc c 0 {vdd if ckar_en else 0}
Il out 0 {i_load}
.control
pre_osdi {osdi}
op
let iin = -i(Vdd)
echo RESULT vout $&v(out)
echo RESULT iin $&iin
.endc
.end
"""
    r = ngspice.run(deck, ngspice.by_deck(f"views/{va.stem}_{int(stg_en)}{int(ckar_en)}", deck))
    return r["vout"], r["iin"]


def check_model(va: Path = MODEL_VA, vdd: float = 1.2, i_load: float = 1e-6) -> list[str]:
    """Compare the compiled model with its closed form in the two used states; [] when equal."""
    bad = []
    for stg, ck in ((False, False), (True, True)):
        vout, iin = simulate_model(vdd, stg, ck, i_load, va=va)
        ref, ref_in = model_closed_form(vdd, stg, ck, i_load)
        line = (f"state {int(stg)}{int(ck)}: vout {vout:.4f} V (closed form {ref:.4f}), "
                f"iin {iin * 1e6:.3f} uA (closed form {ref_in * 1e6:.3f})")
        print(f"VIEW model {line}")
        if abs(vout - ref) > 1e-3 or abs(iin - ref_in) > 1e-9:
            bad.append(line)
    return bad


def write_lef(gds: Path, cell: str, out: Path) -> Path:
    import klayout.db as kdb
    from coxpump.tech import layers as tl   # layer numbers read from the kit's .lyp
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"cell: {cell} not in {gds}")
    dbu = ly.dbu
    boundary = kdb.Region(top.begin_shapes_rec(ly.layer(*tl.gds_layer("prBoundary.drawing"))))
    box = boundary.bbox() if not boundary.is_empty() else top.bbox()
    metals = [(m, tl.gds_layer(f"{m}.drawing"), tl.gds_layer(f"{m}.text")) for m in tl.METALS
              if f"{m}.text" in tl.layer_map()]
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             f"MACRO {cell}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;"]
    pins: dict = {}
    for name, drawn, text in metals:
        shapes = kdb.Region(top.begin_shapes_rec(ly.layer(*drawn))).merged()
        # Only the top cell's own labels are ports: sub-cells (std cells) carry their own.
        for sh in top.shapes(ly.layer(*text)).each():
            if sh.is_text():
                pt = sh.text.trans.disp.to_p()
                hit = shapes.interacting(kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
                # Manhattan shapes decompose into rectangles: the pin claims no more than the metal.
                rects = hit.decompose_trapezoids_to_region()
                pins.setdefault(sh.text.string, []).extend((name, p.bbox()) for p in rects.each())
    for pin in sorted(pins):
        lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", "    PORT"]
        for name, b in pins[pin]:
            lines += [f"      LAYER {name} ;",
                      f"        RECT {(b.left - box.left) * dbu:.3f} {(b.bottom - box.bottom) * dbu:.3f} "
                      f"{(b.right - box.left) * dbu:.3f} {(b.top - box.bottom) * dbu:.3f} ;"]
        lines += ["    END", f"  END {pin}"]
    lines += ["  OBS"]
    for name, drawn, _ in metals:
        if not kdb.Region(top.begin_shapes_rec(ly.layer(*drawn))).is_empty():
            lines += [f"    LAYER {name} ;",
                      f"      RECT 0.000 0.000 {box.width() * dbu:.3f} {box.height() * dbu:.3f} ;"]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def main() -> int:
    try:
        osdi = compile_model()
        print(f"VIEW Verilog-A: {osdi.relative_to(env.REPO)}")
        if check_model():
            return 1
        from coxpump import layout
        for cell in layout.generators():
            gds = layout.write(cell)
            lef = write_lef(gds, cell, env.REPO / "views" / "lef" / f"{cell}.lef")
            print(f"VIEW LEF: {lef.relative_to(env.REPO)}")
    except (env.SetupError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
