"""alpha_B and alpha_T measured on the kit's models with one small ngspice AC run.

The kit's cap_cmim carries no substrate terminal ("top/bottom plate parasitic capacitance
is included by parasiticC extraction"), so the MIM's bottom-plate-to-substrate
capacitance is read from cap_rfcmim, the same MIM with its substrate network (Cox in
series with Csub || Rsub). At 1 MHz the current into the substrate terminal when the
bottom plate is driven (top plate at AC ground) gives C_B; the plate current gives C.

alpha_B = (C_B of the MIM scaled to the branch capacitor + the driver's output-drain
capacitance) / C_branch: what the clock driver charges besides the pumping capacitor.
alpha_T = (flying-node capacitance of the cross-coupled pair: both drains and the other
pair's gates) / C_branch; the MIM top plate adds nothing in the kit model.

The values are cached in measured.json beside this file (`make sizing` stays fast);
tests/test_sizing.py re-measures and compares.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

CACHE = Path(__file__).with_name("measured.json")
F_MEAS_HZ = 1.0e6
# The MIM sample: 50 um x 50 um (3.75 pF), inside the rfcmim model's 7-75 um range.
MIM_W_UM = 50.0


def _mos(name, d, g, s, b, size):
    return (f"X{name} {d} {g} {s} {b} {size['model']} w={size['w_um']}u l={size['l_um']}u "
            f"ng={size['ng']} m=1")


def deck(sizes: dict) -> str:
    sn, sp = sizes["stage_nmos"], sizes["stage_pmos"]
    dn, dp = sizes["driver_nmos"], sizes["driver_pmos"]
    w = MIM_W_UM
    return f"""* coxpump sizing: alpha_B and alpha_T at {F_MEAS_HZ:g} Hz
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
* MIM with substrate network: bottom plate driven, top plate and substrate at AC ground
XC1 top bot sub cap_rfcmim w={w}u l={w}u wfeed=2u
Vtop top 0 dc 0
Vbot bot 0 dc 0 ac 1
Vsub sub 0 dc 0
* flying node x of a stage at mid-stress bias (state 00, stage 4 at VDD = 1.2 V)
{_mos('NA', 'x', 'y', 'vin', 'vin', sn)}
{_mos('PA', 'x', 'y', 'vo', 'vo', sp)}
{_mos('NB', 'y', 'x', 'vin', 'vin', sn)}
{_mos('PB', 'y', 'x', 'vo', 'vo', sp)}
Vx x 0 dc 3.0 ac 1
Vy y 0 dc 2.4
Vin vin 0 2.4
Vo vo 0 3.6
* driver output stage supplied at Vck = 0.6 V, output low, driven by AC
{_mos('DN', 'o', 'i', '0', '0', dn)}
{_mos('DP', 'o', 'i', 'vck', 'vck', dp)}
Vo2 o 0 dc 0 ac 1
Vi i 0 0.6
Vck vck 0 0.6
* the same driver's input (gate) capacitance, what its pre-driver charges each cycle
{_mos('GN', 'vck2', 'gi', '0', '0', dn)}
{_mos('GP', 'vck2', 'gi', 'vck2', 'vck2', dp)}
Vgi gi 0 dc 0.3 ac 1
Vck2 vck2 0 0.6
.control
ac lin 1 {F_MEAS_HZ:g} {F_MEAS_HZ:g}
let w = 2*pi*{F_MEAS_HZ:g}
let c_mim = imag(i(Vtop))/w
let c_bottom = imag(i(Vsub))/w
let c_fly = -imag(i(Vx))/w
let c_drain = -imag(i(Vo2))/w
let c_gate = -imag(i(Vgi))/w
echo RESULT c_mim $&c_mim
echo RESULT c_bottom $&c_bottom
echo RESULT c_fly $&c_fly
echo RESULT c_drain $&c_drain
echo RESULT c_gate $&c_gate
.endc
.end
"""


def measure(sizes: dict, branch_capacitance_f: float) -> dict:
    """Run the deck; return the raw capacitances and alpha_B, alpha_T for the branch."""
    from coxpump.sim import ngspice
    text = deck(sizes)
    run = ngspice.run(text, ngspice.by_deck("sizing/parasitics", text))
    c_mim, c_bottom = abs(run["c_mim"]), abs(run["c_bottom"])
    c_fly, c_drain, c_gate = abs(run["c_fly"]), abs(run["c_drain"]), abs(run["c_gate"])
    for name, v in (("c_mim", c_mim), ("c_bottom", c_bottom), ("c_fly", c_fly), ("c_drain", c_drain),
                    ("c_gate", c_gate)):
        if not (v > 0 and math.isfinite(v)):
            raise RuntimeError(f"sizing measurement {name} invalid ({v}); see {run.log}")
    alpha_b_mim = c_bottom / c_mim
    cb = branch_capacitance_f
    return {
        "c_mim_sample_f": c_mim,
        "c_bottom_sample_f": c_bottom,
        "c_fly_node_f": c_fly,
        "c_driver_drain_f": c_drain,
        "c_driver_gate_f": c_gate,
        "alpha_b_mim": alpha_b_mim,
        "alpha_b": alpha_b_mim + c_drain / cb,
        "alpha_t": c_fly / cb,
        "branch_capacitance_f": cb,
        "sizes": sizes,
        "f_meas_hz": F_MEAS_HZ,
    }


def load_cached() -> dict:
    if not CACHE.exists():
        raise FileNotFoundError(f"{CACHE.name} missing: run python -m coxpump.sizing --measure")
    return json.loads(CACHE.read_text())


def save(values: dict) -> None:
    CACHE.write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")
