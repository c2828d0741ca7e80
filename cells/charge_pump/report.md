# charge_pump (schematic level, issue 5)

Ports `vdd vss vout clk rst_n man stg_en ckar_en` (conventions.md). Schematics:
`charge_pump.sch`, `../pump_stage/pump_stage.sch`, `../clock_reducer/clock_reducer.sch`,
`../counter/counter.sym`, all written by `gen_schematics.py` (sizes = spec/coxpump.yaml
`design.sizes`, milestone 1). No ideal element in any block: kit devices and kit standard
cells only (`sg13g2_stdcell.spice` is referenced from $PDK_ROOT by the benches).

## Topology
- Four dual-branch cross-coupled stages, 5 pF each (2 x 2.5 pF cap_cmim): 20 pF installed,
  10 pF pumping in state 00 (milestone 1, row pump_capacitance).
- Stage bypass: **Ma** (sg13_lv_pmos 10u ng=4, bulk on n2) ties n2 to vdd in the 2-stage
  states; stages 1-2 clocks are held low by NAND gating (`stg`). Its gate swings 0..n2 through
  a cross-coupled level shifter on the n2 domain: **Mb1/Mb2** sg13_hv_pmos pull-ups,
  **Mc1/Mc2** sg13_hv_nmos pull-downs (n2 reaches 2·VDD in state 11). Cross-coupled, not an
  inverter from n2, so no static current flows while the lv input sits at VDD < n2, and no
  00 -> 11 deadlock (n2 = VDD when the shifter first switches).
- Drivers: 8 inverters (lv nmos 4u ng=2 / pmos 8u ng=4) supplied from the reducer output vck.
- Reducer: cells/clock_reducer (report there).
- Control: `stg = man ? stg_en : done`, `ckar = man ? ckar_en : done` (mux2 cells); the counter
  (rtl/counter.v, TC = 48 cycles) is clocked through a nor3 that stops its clock once `done`
  (or `man`) is high: it would otherwise burn ~0.2 µW in state 11.

## Counter (rtl/)
`make counter`: Icarus self-checking bench on the RTL, Yosys `synth; dfflibmap; abc` on the
typ / slow / fast liberty files, the same bench on each mapped netlist (PASS on all), the
mapped netlist converted to a `counter` subcircuit calling the kit cells (port order read
from the kit's SPICE file at run time). TC = 48: **23 cells, 511.7 µm²** (7 dfrbpq_1 + 16
gates) for each liberty. The bench fails on a netlist mapped for TC = 47 (tests/test_counter.py).

## Benches (templates here, filled by coxpump/sim/pump_bench.py)
| deck | what | short form | full form |
|---|---|---|---|
| bench_startup.spice | power-up in state 00 at 1 µA, counter expiry, state 11 at 0.2 µA; rise to 90%, VCE 00, ripple, device-voltage monitor | QUICK corners, TC + 30 µs | trimmed full corner list, TC + 90 µs |
| bench_vce_load.spice | load line: vout held at 75% and 90% of 3·VDD, delivered current -> Thevenin line -> steady VCE at any load | state 11 per corner | + VCE vs 6 loads (0.1-2 µA), both states, 3 points, at typical |
| bench_power.spice | held states 00 and 11 (man=1), no dc load: input power ratio, reducer level, MC | QUICK corners + 3 MC seeds | full list + 30 MC seeds |
| bench_line_step.spice | VDD 1.08 -> 1.32 -> 1.08 V in state 11 | — | typical |

Why the load line: state 11's output settles with Rout·CL ≈ 2 MΩ · 20 pF ≈ 40 µs after the
switch; holding vout and measuring the delivered current settles in ~15 µs and gives the
steady figure instead of one still moving.

Full-form trim (said in coxpump/sim/benches/charge_pump.py FULL_NOTE): 135 combinations x
~4 min of start-up simulation is ~9 h; the full form runs typical plus, for every MOS corner,
{wcs, 85 °C, 1.08 V}, {bcs, -40 °C, 1.32 V}, {typ, 27 °C, 1.08 V}, {wcs, -40 °C, 1.08 V}
(21 corners). The full form was not run to completion in this session.

## Results (schematic)
Measured in this session on a shared, heavily loaded machine (load average 25-40 on 8
cores); partial short-form runs (the other results of the same corners are in the final
`make spec QUICK=1` CSV, build/spec_results.csv).

Held states, no dc load (bench_power, 12-30 µs from the hand-estimate start):

| corner | P00 | vout 00 | P11 | vout 11 | P11/P00 (limit 0.7) | vck/VDD (limit 0.45-0.55) |
|---|---|---|---|---|---|---|
| tt/typ/typ 27 °C 1.2 V | 1.07 µW | 3.43 V | 0.91 µW | 3.53 V | **0.85 FAIL** (-0.15) | 0.497 |
| ss/wcs/wcs 85 °C 1.08 V | 0.51 µW | 3.14 V | 0.69 µW | 3.17 V | **1.35 FAIL** (-0.65) | 0.498 |
| ff/bcs/bcs -40 °C 1.32 V | 1.36 µW | 3.73 V | 1.17 µW | 3.89 V | **0.86 FAIL** (-0.16) | 0.494 |

State 11 load line at the 0.2 µA hold load (bench_vce_load): typical delivers 0.57 µA at 75%
and 0.21 µA at 90% of 3·VDD -> VCE11 ≈ 90% (limit 80%); ss/wcs/wcs -40 °C 1.08 V: Voc 3.20 V,
Rout 1.9 MΩ -> **86.8%**. State 00 at 1 µA, typical: load line 84.5% (limit 80%); held-state
run from 3.6 V still falling at 3.09 V (85.7%) after 30 µs.

Reducer level vck/VDD: 0.494-0.498 over the three corners above (limit 0.45-0.55).

### Open defect: the start-up bench does not complete
bench_startup.spice aborts with "Timestep too small ... trouble with node vout" between 7 and
14 µs at typical (ideal 1 µA current-source load on vout; tried: trap and gear, CL with 10 Ω
and 1 kΩ series resistance, rshunt 1e12, gmin 1e-11: each moved the abort, none removed it).
At the end of the session `gmin 1e-10, reltol 2e-3` (start-up deck only) moved the abort to
20.0 µs (still "trouble with node vout"). Not yet tried: a resistive load in place of the
ideal current source (a 3 MΩ load ran 16 µs cleanly), `.option method=gear` with a smaller
`tran` max step, removing the 1 µA ramp corner; the fault lies with the deck, not the circuit
(the same pump runs in every other bench). So **rise_time_90, vce_state00 from the start-up, ripple and
device_voltage_margin have no measured value** in this session; the deck aborts, so the bench module raises on the missing measurement, so
`make spec` fails on it (it does not pass silently). The held-state, load-line and reducer
benches (no current source on vout, or vout forced) run at every corner tried.

### Shortfall: input_power_ratio (diagnosed)
P11/P00 is 0.85 at typical and above 1 at ss/85 °C, against 0.7. The topology saves on the
pump's own switching loss, alpha_B·N·C·f·Vck² — with the kit's MIM (alpha_B about 0.01,
milestone 1) that term is only 0.1-0.3 µW here. What state 11 adds is larger: the reducer's
logic (about twenty standard cells and the non-overlap generator toggling at 1 MHz), the gate
charge of its switches, and four more drivers whose inputs swing the full VDD (8 drivers in
state 11, 4 in state 00); at 85 °C the leakage of the bypass switch Ma (n2 = 2·VDD on its
drain in state 11) and of the upper stages is a further load the pump must supply. A fix
needs the overheads cut below the switching saving: drivers whose input swings only vck
(pre-drivers on vck), a leaner reducer (no delay cells, shared gating), a longer-L or hv Ma
against leakage; or a clock frequency / capacitance point where switching loss dominates.
No limit was moved.

### Run times
Short form of the pump (3 start-up runs of ~61 µs, 3 two-point load lines of 15 µs, 6 held
states of 12 µs) and the reducer (3 MC seeds of 12 µs, corners shared with the pump's
held-state runs): ~420 µs of transistor-level simulation (~450 PSP devices, most in the
counter and the reducer logic). On this loaded machine ngspice ran 0.03-0.1 µs of simulated
time per second per process; the planted fault (two 15 µs load-line runs in parallel) took
8 min 49 s wall (6 min CPU). The CI budget of ~12 minutes on 2 idle cores could NOT be
confirmed here: at the ~0.3-0.5 µs/s seen early in the session (lightly loaded) the short
form is ~15-25 min of CPU, i.e. roughly 8-12 min on 2 cores, at or over the budget.
pytest of this area (tests/test_counter.py, tests/test_pump_benches.py): 6 s.


## Planted fault
`coxpump/faults/pump.py`: MP1/MP2 of pump_stage cut to 0.15 µm (one finger) in a scratch copy
(build/faults/pump_pmos_min/cells), netlisted by xschem, load-line bench in state 11 at the
hold load at ss/wcs/wcs, -40 °C, 1.08 V (least gate drive, a corner of the full form):
the faulted pump delivers 45 nA at 75% of 3·VDD against the 200 nA hold load (the
intact pump: 400 nA there), its load-line VCE at 0.2 µA is far below 80% ->
`FAULT pump_pmos_min_width: caught by spec vce_state11 (ss/wcs/wcs -40C 1.08V)`.
At typical the cut costs only ~2 points (VCE11 88.6% vs 90.3%; in state 00 the smaller
parasitics even help: 87.7% vs 84.5%): at 1 MHz and sub-µA loads even a 0.15 µm PMOS moves
most of the charge when it has a full VDD of gate drive.
