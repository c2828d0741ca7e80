"""`make sizing`: print the specification table (row, limit and wording of the statement of
work, hand figure; a designer's row with its reason), the hand analysis behind it and the
device-voltage verdict.

    python -m coxpump.sizing                 # the table (uses the cached alpha measurement)
    python -m coxpump.sizing --measure       # re-measure alpha_B/alpha_T with ngspice, update the cache
    python -m coxpump.sizing --write-devices # regenerate the devices: section of spec/coxpump.yaml
"""
from __future__ import annotations

import argparse
import re
import sys

from coxpump import env
from coxpump.sizing import analysis, devices, measure, spec_table


def hand_strings(f: dict) -> dict:
    us, pct = 1e6, 100.0
    dv = devices.worst(devices.table(1.32))
    return {
        "supply_range": "1.08 .. 1.32 V (all figures worst over it)",
        "load": "1 uA (state 00)",
        "load_capacitance": "20 pF",
        "pump_capacitance": "20 pF = 4 x 5 pF installed (10 pF pump in 00)",
        "vce_state00": f"{f['vce_00'] * pct:.1f} % @1.08 V, Rout {f['r_out_00'] / 1e3:.0f} k",
        "vce_state11": f"{f['vce_11_at_write'] * pct:.0f} % @1 uA",
        "vce_state11_hold": f"{f['vce_11'] * pct:.1f} % @0.2 uA",
        "rise_time_90": f"{f['t90_00'] * us:.1f} us (tau {f['tau_00'] * us:.2f} us)",
        "ripple": f"{f['ripple_00'] * 1e3:.0f} mV dual-branch ({f['ripple_00_single_branch'] * 1e3:.0f} single)",
        "input_power_ratio": f"{f['power_ratio_write']:.2f} @1 uA (outputs not equal)",
        "power_equal_output": f"{f['equal_output_pct_write']:+.0f} % @1 uA",
        "input_power_ratio_noload": f"{f['power_ratio_cap']:.2f} cap. load",
        "osc_current_ring": "design target 200 nA (issue 6)",
        "osc_current_relax": "design target 200 nA (issue 6)",
        "osc_frequency_ring": "1 MHz nominal (issue 6)",
        "osc_frequency_relax": "1 MHz nominal (issue 6)",
        "osc_duty": "50 % (divide-by-2 output stage)",
        "clock_select": "1",
        "core_area": f"{f['area_mm2']:.3f} mm2 (MIM 20+10 pF, 80 % fill)",
        "reducer_half_level": f"{f['reducer_level_noload']:.3f} no dc load ({f['reducer_level_hold']:.2f} @0.2 uA)",
        "device_voltage_margin": f"{dv.margin:.2f} V ({dv.device}, state {dv.state})",
    }


def analysis_text(f: dict, b: dict) -> str:
    us = 1e6
    lines = [
        "Hand analysis (Ballo 2021 eq. (1)-(11), dual-branch, stage bypass at the input side)",
        f"  alpha_B = {f['alpha_b']:.4f} (MIM bottom plate {f['alpha_b_mim']:.4f} + driver drain), "
        f"alpha_T = {f['alpha_t']:.4f}, alpha_B incl. driver gates = {f['alpha_b_eff']:.4f}",
        f"  Rout: state 00 {f['r_out_00'] / 1e3:.0f} kOhm, state 11 {f['r_out_11'] / 1e3:.0f} kOhm (eq. (11) with C_CKAR)",
        f"  tau: state 00 {f['tau_00'] * us:.2f} us (t90 {f['t90_00'] * us:.1f} us from 0, "
        f"{f['t90_00_from_vdd'] * us:.1f} us from VDD), state 11 {f['tau_11'] * us:.1f} us",
        f"  eq. (4) optimum fC: state 00 {f['fc_opt_00'] * 1e6:.2f} uS (f* = {f['f_opt_00_hz'] / 1e6:.2f} MHz), "
        f"state 11 at 0.2 uA {f['fc_opt_11'] * 1e6:.2f} uS (f* = {f['f_opt_11_hz'] / 1e6:.2f} MHz)",
        f"  eq. (3) losses 00 @1 uA: impedance {f['loss_terms_00_w']['impedance'] * 1e9:.0f} nW, switching "
        f"{f['loss_terms_00_w']['switching'] * 1e9:.0f} nW; eq. (5) minimum {f['loss_min_00_w'] * 1e9:.0f} nW",
        f"  eq. (8) (N1/N2)^2 = {f['loss_ratio_eq8']:.2f}; this topology (half C in 00) {f['loss_ratio_topology']:.2f}; "
        f"eq. (9) settling ratio {f['settling_ratio_eq9']:.0f}; this topology {f['settling_ratio_topology']:.1f}",
        f"  eq. (7) Vck2 for equal output @1 uA: {f['v_ck2_equal_eq7']:.3f} V (equal C_CP); "
        f"this topology {f['v_ck2_equal_topology_write']:.2f} V @1 uA, {f['v_ck2_equal_topology_hold']:.2f} V @0.2 uA",
        f"  input power @1.2 V, cap. load: 00 {f['power_00_cap_w'] * 1e9:.0f} nW, 11 {f['power_11_cap_w'] * 1e9:.0f} nW; "
        f"@1 uA: 00 {f['power_00_write_w']['total'] * 1e6:.2f} uW, 11 {f['power_11_write_w']['total'] * 1e6:.2f} uW "
        f"(conversion 3*VDD*IL = {f['power_00_write_w']['conversion'] * 1e6:.2f} uW in both)",
        "The statement of work checked against itself (10 pF, C_CKAR = C_CP, 1 MHz, 1 uA, 20 pF, VDD 1.08 V):",
        f"  its hand tau {b['sow_tau'] * us:.2f} us assumes all 10 pF pump in state 00; with the bypass only "
        f"5 pF do: tau {b['tau_00_bypass'] * us:.1f} us, t90 {b['t90_00_bypass'] * us:.1f} us",
        f"  VCE state 00 @1 uA {b['vce_00_1uA'] * 100:.1f} %; VCE state 11 @1 uA {b['vce_11_1uA'] * 100:.1f} % "
        f"(Rout {b['r_out_11'] / 1e6:.1f} MOhm incl. reducer) -> 80 % does NOT hold",
        f"  power ratio 11/00 @1 uA {b['power_ratio_1uA']:.2f} -> 0.7x does NOT hold (conversion term equal); "
        f"at a capacitive load {b['power_ratio_cap']:.2f}",
        f"  80 % in state 11 @1 uA needs C_CP = C_CKAR >= {b['c_needed_vce11_1uA_f'] * 1e12:.0f} pF",
    ]
    return "\n".join(lines)


def devices_yaml(vdd_v: float = 1.32, sizes: dict | None = None) -> str:
    rows = devices.table(vdd_v, devices.ALL_STATES, sizes)
    by_dev: dict = {}
    for r in rows:
        by_dev.setdefault(r.device, []).append(r)
    out = ["devices:", f"  vdd_v: {vdd_v}", "  used_states: [\"00\", \"01\", \"11\"]",
           "  forbidden_states: [\"10\"]", f"  hv_required: {devices.hv_required(vdd_v)}", "  table:"]
    for dev, rs in by_dev.items():
        used = [r for r in rs if r.state in devices.USED_STATES]
        w = min(used, key=lambda r: r.margin)
        mx = {q: max(getattr(r, q) for r in used) for q in ("vgs", "vds", "vgb", "vgd", "well_sub")}
        out.append(f"    {dev}: {{model: {rs[0].model}, vgs: {mx['vgs']:.2f}, vds: {mx['vds']:.2f}, "
                   f"vgb: {mx['vgb']:.2f}, vgd: {mx['vgd']:.2f}, well_sub: {mx['well_sub']:.2f}, "
                   f"margin_v: {w.margin:.2f}, worst_state: \"{w.state}\"}}")
    return "\n".join(out) + "\n"


def write_devices(sizes: dict) -> None:
    text = env.SPEC_YAML.read_text()
    new = devices_yaml(1.32, sizes)
    pat = re.compile(r"^devices:.*?(?=^rows:)", re.S | re.M)
    if not pat.search(text):
        raise SystemExit("error: spec/coxpump.yaml has no devices: section before rows:")
    env.SPEC_YAML.write_text(pat.sub(lambda m: new + "\n", text, count=1))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m coxpump.sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--measure", action="store_true", help="re-measure alpha_B/alpha_T (ngspice) and cache")
    ap.add_argument("--write-devices", action="store_true", help="regenerate the devices: section of the yaml")
    args = ap.parse_args(argv)
    try:
        data = spec_table.load()
        sizes = data["design"]["sizes"]
        if args.measure:
            measure.save(measure.measure(sizes, float(data["design"]["branch_capacitance_f"])))
        if args.write_devices:
            write_devices(sizes)
            data = spec_table.load()
        measured = measure.load_cached()
        d = analysis.Design.from_spec(data, measured)
        f = analysis.figures(d)
        b = analysis.sow_check(d.alpha_b, d.alpha_t)
    except (env.SetupError, spec_table.SpecError, ValueError, FileNotFoundError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(spec_table.render(data, hand_strings(f)))
    print()
    print(analysis_text(f, b))
    bad = devices.exceeded(devices.table(1.32, devices.USED_STATES, sizes))
    dv = devices.worst(devices.table(1.32, devices.USED_STATES, sizes))
    print(f"Device voltages @1.32 V: worst margin {dv.margin:.2f} V ({dv.device}, state {dv.state}); "
          f"exceeded: {', '.join(r.device + '/' + r.state for r in bad) or 'none'}; "
          f"must be sg13_hv: {', '.join(devices.hv_required())}")
    problems = spec_table.validate(data)
    for p in problems:
        print(f"SPEC TABLE: {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
