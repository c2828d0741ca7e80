# charge_pump (schematic level, issue 5)

Ports `vdd vss vout clk rst_n man stg_en ckar_en` (the project conventions, Ports of the blocks). Schematics:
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
| bench_startup.spice | power-up from a discharged output (VDD ramped from 0 at t = 0, clock from 1 µs) in state 00 at 20 pF + 1 µA, counter expiry, state 11 at 0.2 µA; rise to 90%, VCE 00, ripple, device-voltage monitor, measured load current and capacitance | QUICK corners, TC + 30 µs | trimmed full corner list, TC + 90 µs |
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

Held states, no dc load (bench_power, 12-30 µs from the hand-estimate start; superseded:
these runs measured before the output had settled, see "Session 3" below):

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

### Start-up bench: the abort diagnosed (session 2)
The "timestep too small" abort is a numerical failure of ngspice 45 with the kit's PSP models
on the kit's standard-cell netlists at clock edges, not a fault of the pump:
- The counter alone (7 dfrbpq_1 + 16 gates, ideal 1 MHz clock, no pump) reproduces it in
  10-20 s, at a clock edge, at gear, trap, gear+gmin/rshunt, KLU, pivot and tolerance changes,
  cshunt 0.1-1 fF, 0.1-20 ns clock edges (trial decks were run outside the repo).
- Under gear-2 a single toggling dfrbpq_1 changes state on *falling* clock edges at a 10 ns
  or 1 ns max step; trap at 10 ns, or any method at 0.1 ns (828 s for 20 us of the counter),
  toggles it on rising edges. Backward Euler at 10 ns counted right in some runs and aborted
  in others.
- In the pump, the run completes when the counter's `done` no longer reaches the state
  muxes (man = 1, or done cut in a scratch netlist) and aborts at random clock edges otherwise;
  held in state 00 by the pins, the ss and ff corners still aborted under gear (44 us).

What the bench does now (bench_startup.spice, coxpump/sim/pump_bench.py):
- The state change 00 -> 11 is made by the pins (man = 1; stg_en and ckar_en rise at
  TC = 48 clock cycles): the bypass switch, level shifter, reducer and drivers all switch at
  transistor level; the counter's expiry itself is checked by Icarus at RTL and gate level
  (make counter). A transistor-level run of the counter that completes reliably was not found.
- Numerics tried in turn, the next only when a run aborts: trap, backward Euler, gear-2, each
  with cshunt = 1 fF on every node (extraction finds 5-9 fF of wiring per pump node). The
  setting used is printed with each corner.
- Load: 20 pF with a 10 ohm series resistance (was 1 kOhm, which added I x 1 kOhm spikes to
  vout); ripple is read on the capacitor voltage.

Short form, schematic (this session, 8-core machine shared with CI):

| corner | VCE 00 (>= 80 %) | t90 (<= 30 us) | ripple 00 / 11 (<= 50 mV) | device margin (>= 0) | numerics | run |
|---|---|---|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 85.0 % | 14.0 us | 32.4 / 9.4 mV | **-0.016 V** (xckar.t2) | euler (trap aborted) | 203 s |
| ss/wcs/wcs 85 C 1.08 V | 86.6 % | 14.0 us | 31.3 / 10.1 mV | 0.108 V | trap | 110 s |
| ff/bcs/bcs -40 C 1.32 V | 86.2 % | 18.0 us | 39.1 / 13.9 mV | **-0.153 V** (xckar.t2) | trap | 86 s |

The device-voltage shortfall is real: at the clock edge where reduction starts (49.00 us) the
reducer's flying-capacitor top plate reaches 1.52 V (tt) / 1.65 V (ff) against the 1.5 V lv
limit, because each flying cap enters reduction still charged to VDD (spec/known_shortfalls.yaml).

## Session 3: input power measured at steady state, reducer reworked

### The power bench measured a moving output
The held-state power was read 7-12 µs after starting from the hand estimate. With 20 pF on
vout the output settles with Rout·CL (8 µs in state 00, 30-50 µs in state 11), and while it
moves the charge of CL enters or leaves the input power: typical P00 read 458 nW at 12 µs and
948 nW at 60 µs. The ratios of session 2 (1.47 tt / 1.89 ss / 1.29 ff) were this artefact.
Now (pump_bench.run_state): step 1 settles with 1 pF on vout (30 µs in the 4-stage states,
15 µs in the 2-stage ones) and reads every capacitor node with the clock low; step 2 starts
each node there, with vout at its average, loads the specified 20 pF and measures over its
last 5 µs. The drift left is printed (at most 2.0 mV per 5 µs in the short form). After 20 µs
of settling ss state 11 still drifted 5.7 mV per 5 µs and read 679 nW instead of 618: hence 30.

### Numerics of the held-state benches
The state-00 driver currents (crossing and reversion spikes at 1.2 V) are under-resolved at
the default reltol. Typical, 1 pF load, 40 µs (scratch runs, same netlist):

| setting | P00 | P11 |
|---|---|---|
| gear-2, reltol 1e-3 | 828 nW | 714 nW |
| gear-2, reltol 1e-4 (1 ns max step) | 1019 (1055) nW | 728 nW |
| gear-2, reltol 1e-5 | 1062 nW | 737 nW |
| trap, reltol 1e-4 / 1e-5 | 1097 / 1084 nW | 744 nW |
| trap, reltol 2e-3, cshunt 1 fF (session 2's fallback) | — | 918 nW |

So the held-state, load-line and line-step benches now run gear-2 with 1 fF cshunt at reltol
1e-5 first (`pump_bench.STATE_NUMERICS`; run time hardly changes), trap at 1e-5 only after an
abort, and the two states of a ratio are forced onto one setting (`run_state_pair`). The load
line at ss moved by numerics from 81.5 % (session 2's setting, new reducer) to 82.9 %.

### Reducer reworked (cells/clock_reducer/report.md)
A supply split of the held states (`pump_bench.power_breakdown`: the pump netlist with 0 V
sources in each supply group, only supply connections changed; full form prints it) showed
the reducer's standard cells at 386 nW in state 11 (phase generator 178, of which the two
dlygate4sd3 cells 122; switch-gate cells 208) against 220 nW for all eight drivers. Changes:
shared single-stage switch gates (8 cells, was 12), buf_1 instead of dlygate4sd3 in the
non-overlap latch, and both flying caps shorted at vck in transparency. The last removed the
device-voltage shortfall of session 2 (top plate kicked to 1.52-1.65 V on the first reduction
edge): the worst device is now stage 4's PMOS (vout to its flying node).
Layout regenerated from the schematic: DRC 0 errors, LVS match (clock_reducer, charge_pump).

### Results, short form, schematic (session 3)

| corner | VCE 00 | t90 | ripple 00/11 | device margin | VCE 11 (0.2 µA) | P00 | P11 | P11/P00 (<= 0.7) | vck/VDD |
|---|---|---|---|---|---|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 86.1 % | 15.5 µs | 28.0/7.3 mV | 0.148 V (s4) | 91.4 % | 1057 nW | 736 nW | 0.697 (+0.003) | 0.495 |
| ss/wcs/wcs 85 C 1.08 V | 86.6 % | 14.0 µs | 31.3/9.4 mV | 0.164 V (s4) | 82.9 % | 801 nW | 618 nW | **0.772 FAIL** (-0.072) | 0.495 |
| ff/bcs/bcs -40 C 1.32 V | 86.1 % | 18.0 µs | 39.3/16.5 mV | 0.046 V (s4) | 91.3 % | 1422 nW | 944 nW | 0.664 (+0.036) | 0.495 |

Start-up runs 276-369 s each (trap completed at every corner), held states under gear-2 at
every corner; the whole short form of charge_pump took 841 s on 8 cores (other jobs light).
Supply split at typical (nW): state 00 drivers 812, clock logic 162, reducer cells 88,
counter 5 (1058); state 11 drivers 191, reducer cells 273, clock logic 245, reducer switches
23, counter 5 (736). At ss: 00 drivers 613, clock logic 121, reducer cells 68 (798); 11
drivers 186, reducer cells 214, clock logic 185, switches 20 (616). The ss shortfall and its
fix in view are in spec/known_shortfalls.yaml.

### Stage 1-2 clock gating supplied from vck (session 3, second step)
Milestone 1 put the clock gating and pre-drivers on vck so that all per-cycle gate charge
scales with Vck²; the schematic had the two gating NANDs (XG1, XG2) on VDD. Moved to vck
(their own standard-cell row in the layout, with a fill cell carrying the row's rail via;
DRC 0 errors and LVS match for charge_pump and coxpump_top). Scratch supply split at ss/85 C,
state 11 (1 pF load, 40 us, gear-2 reltol 1e-5): 611 -> 541 nW.

Short form, schematic, after the move (this is the state committed):

| corner | VCE 00 | t90 | ripple 00/11 | device margin | VCE 11 (0.2 µA) | P00 | P11 | P11/P00 (<= 0.7) | vck/VDD |
|---|---|---|---|---|---|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 86.1 % | 15.5 µs | 28.1/8.4 mV | 0.097 V (s4) | 91.6 % | 1058 nW | 717 nW | 0.677 (+0.023) | 0.493 |
| ss/wcs/wcs 85 C 1.08 V | 85.9 % | 14.0 µs | 30.3/12.4 mV | 0.181 V (s4) | 91.6 % | 798 nW | 540 nW | 0.676 (+0.024) | 0.492 |
| ff/bcs/bcs -40 C 1.32 V | 86.2 % | 18.0 µs | 39.2/15.4 mV | **-0.033 V** (s4) | 91.1 % | 1423 nW | 914 nW | 0.642 (+0.058) | 0.491 |

The state-11 load line at ss moved from Voc 3.161 V / Rout 2.37 MOhm to 3.228 V / 1.30 MOhm.
The device-voltage shortfall at ff is stage 4's PMOS (nb to vout, 1.533 V) on the 00 -> 11 edge
(spec/known_shortfalls.yaml). Start-up at ss needed the backward-Euler fallback (trap aborted).
The charge_pump short form took 1020 s on 8 cores shared with a CI run.

## Session 5: the ff device-voltage shortfall was the start-up bench's tolerance
The last open shortfall (device_voltage_margin -0.033 V at ff/bcs/bcs -40 C 1.32 V: stage 4's
PMOS nb -> vout at 1.533 V on the 00 -> 11 edge) was examined with scratch runs of
`pump_bench.run_startup` (short form) on the committed netlist, the start-up setting (trap)
at reltol 2e-3 and 1e-4:

| corner | reltol | VCE 00 | t90 | ripple 00/11 | device margin (worst pair) |
|---|---|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 2e-3 | 86.06 % | 15.5 µs | 28.1/8.4 mV | 0.097 V (s4 nb-vout) |
| tt/typ/typ 27 C 1.2 V | 1e-4 | 85.03 % | 14.0 µs | 33.1/12.4 mV | 0.102 V (s4 nb-vout) |
| ss/wcs/wcs 85 C 1.08 V | 1e-4 | 85.99 % | 14.0 µs | 30.8/12.7 mV | 0.172 V (s4 nb-vout) |
| ff/bcs/bcs -40 C 1.32 V | 2e-3 | 86.18 % | 18.0 µs | 39.2/15.4 mV | **-0.033 V** (s4 nb-vout 1.533 V) |
| ff/bcs/bcs -40 C 1.32 V | 1e-4 | 83.79 % | 16.0 µs | 35.9/21.2 mV | 0.025 V (s4 nb-vout 1.475 V) |

Converged: at reltol 1e-5 the ff run gives VCE00 83.83 %, t90 16.0 µs, ripple 35.8/21.1 mV and
margin 0.023 V (s4 nb-vout), within 2 mV of 1e-4. At 2e-3 the edge peaks and VCE00 (2.4 points
high at ff) were under-resolved; the start-up
settings now run at reltol 1e-4 (run time +15-20 %: 168 s against 147 s at ff on a quiet
machine). The margin at ff is small (+25 mV) but positive.

The over-voltage itself is real at other corners. Start-up scan (short form, reltol 1e-4,
scratch script calling `run_startup`) of the {bcs, -40 C, 1.32 V} corners of the full form:

| corner | VCE 00 | t90 | ripple 00/11 | device margin (s4 nb-vout) | run |
|---|---|---|---|---|---|
| tt/bcs/bcs -40 C 1.32 V | 83.99 % | 20.0 µs | 35.5/11.9 mV | **-0.041 V** | 104 s |
| ss/bcs/bcs -40 C 1.32 V | 83.98 % | 24.5 µs | 35.4/14.5 mV | **-0.098 V** | 104 s |
| sf/bcs/bcs -40 C 1.32 V | 83.84 % | 21.5 µs | 35.8/16.7 mV | 0.005 V | 107 s |
| fs/bcs/bcs -40 C 1.32 V | 84.02 % | 19.5 µs | 35.3/13.6 mV | **-0.070 V** | 105 s |

The short form's extremes (ss hot/low, ff cold/high) miss it, so the start-up bench's short
form now adds the worst of these, ss/bcs/bcs -40 C 1.32 V (`charge_pump.STRESS`), and the
row is back in spec/known_shortfalls.yaml with this diagnosis: on the 00 -> 11 edge vout holds
its state-00 level on 20 pF while n3 falls toward n2 + VDD/2 (Ma releases n2 from VDD and vck
halves on the same edge), so vout minus stage 4's low flying node passes 1.5 V for a few
periods. Checked at the stress corner (scratch: the start-up deck with per-period measures
added; the pins switch at 49 us; column k covers 48 + k to 49 + k us, so column 0 is the last
period of state 00):

| period k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| n2 min (V) | 1.208 | 1.262 | 1.451 | 1.610 | 1.699 | 1.716 | 1.718 | 1.719 |
| n3 min (V) | 1.968 | 1.723 | 1.620 | 1.590 | 1.655 | 1.722 | 1.773 | 1.813 |
| vout max (V) | 3.356 | 3.324 | 3.220 | 3.204 | 3.180 | 3.158 | 3.147 | 3.136 |
| max vout - s4.nb (V) | 1.133 | 1.563 | 1.586 | **1.598** | 1.513 | 1.428 | 1.367 | 1.318 |

n3 falls by 0.38 V in three periods while vout falls by 0.15 V; the stress is over after
five periods. Fix in view (not done): step vck down over several periods (MT released through a
slow gate ramp) or clamp vout to n3 during the transition, then sweep the stress corners.

Tried and dropped: delaying the reducer's entry into reduction by one to two clock periods
(two dfrbp_1 on ck in the reducer's enable, so stages 1-2 lift n2 at full clock before vck
drops). At reltol 2e-3 it read +0.064 V at ff, at 1e-4 **-0.189 V**: stage 3's flying nodes
(na-nb 1.69 V) at the edge where vck drops, n2 having risen a period ahead of n3. It also
added 51-88 nW to both states (flops clocked in every state). Not committed.

### Fix in view for the 00 -> 11 over-voltage (scratch netlist edits, not landed)
Explored in a scratch clone with edited copies of the schematic netlist, start-up bench
settings (trap, reltol 1e-4), `run_startup` / `run_state`. The cause, refined: vck has almost
no capacitance of its own and collapses within the first period after the edge (0.37 V), so
stage 3's high flying node pulls n3 down while n2 has only just been released.

| candidate (edit) | margin at ss/bcs/bcs -40 C 1.32 V (worst pair) | why not |
|---|---|---|
| none (today) | -0.098 V (s4 nb-vout) | |
| MT released by a slow gate ramp (40 um-long PMOS + 1 pF MIM on its gate) | -0.169 V (reducer cap top plate) | flying caps charged to a high vck kick to 1.67 V; n2 dips |
| stage 3 drivers on vdd for 3.5-6 us after stg | -0.235 V (stage 3) | n2 dips to 1.08 V |
| stages 1-2 on vdd for 1.5-3.5 us | -0.414 / -0.141 V (Ma, stage 2) | n2 overshoots |
| stages 1-3 on vdd for 1.5-3.5 us | -0.211 / -0.238 V (stage 3) | a full-clock stage 3 with n2 floating |
| diode clamps vout -> flying node (dc only) | | 0.75-2 uA leakage at ff, a second load |
| 5 pF cap_cmim on vck | -0.062 V | not enough |
| 20 pF on vck | +0.009 (ss), -0.002 (fs: Ma gate-source in state 00) | reducer kick 1.49 V; n2 ripple |
| **16 pF on vck + Ma 20u ng=8** | **+0.049 V** (reducer cap top) | (recommended) |

Recommended change, measured over the stress corners (bcs/bcs -40 C 1.32 V): margin ss +0.049,
fs +0.044, tt +0.046, sf +0.049, ff +0.050 V (stage 4 itself +0.105..+0.130); VCE00
83.5-83.7 %, t90 16.0-24.5 us, ripple <= 36.5/18.4 mV; ss/wcs/wcs 85 C 1.08 V margin +0.295 V.
Held-state power: tt P00 1120 / P11 676 nW (ratio 0.603, was 0.677), ss 843 / 528 nW (0.626,
was 0.676): P00 rises 6 % (not separated between the cap and Ma). Not yet done: layout of the
16 pF (about 10,700 um2; core area would go from 0.0405 to about 0.052 mm2 of the 0.06 limit),
DRC/LVS, the state-11 load line, the 11 -> 00 edge, the full corner form, the reducer MC.

### Session 5 short form in CI (clean clone of 9a82b18, `make spec QUICK=1`)
Start-up (reltol 1e-4): tt VCE00 85.0 %, t90 14.0 us, ripple 33.1/12.4 mV, margin +0.102 V;
ss/wcs/wcs 85 C 1.08 V 86.0 %, 14.0 us, 30.8/12.7 mV, +0.172 V; ff/bcs/bcs -40 C 1.32 V 83.8 %,
16.0 us, 35.9/21.2 mV, +0.025 V; ss/bcs/bcs -40 C 1.32 V (stress) 84.0 %, 24.5 us,
35.4/14.5 mV, **-0.098 V** (known shortfall). Load line and power unchanged from session 3
(VCE11 91.6/91.6/91.1 %, P11/P00 0.677/0.676/0.642). The start-up runs took 1054-1230 s each
and the whole charge_pump short form 1917 s, on 8 cores shared with two exploration jobs
(quiet: about 170 s per start-up run); `bash .ci/run` took 3389 s in all.

## Session 6: the short form's counter count and time step (issue 13)
Measured in a scratch clone, schematic view, one ngspice thread per run (pinned to three
cores, machine shared), `run_startup(quick=True)` with the counter netlist mapped for each TC.

### A shorter counter count for the short form: measured, not taken
Reading the TC = 48 run at earlier switch times T = 1 + k us (VCE00 over [T-8, T-1] us; drift =
avg[T-4, T-1] - avg[T-8, T-5] in % of 3 VDD), and whole runs at other TC (difference to TC 48):

| corner | TC | VCE00 | t90 | ripple 00 / 11 | v11 | margin | drift at T |
|---|---|---|---|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 24 | -4.43 pt | -2.5 us | +5.4 / +1.5 mV | -36 mV | +52.5 mV | 2.45 % |
| | 32 | -1.38 pt | -0.5 us | +1.8 / +1.1 mV | -21 mV | +17.5 mV | 0.83 % |
| | 40 | -0.35 pt | 0 | +0.5 / +0.3 mV | -5.4 mV | +4.9 mV | 0.28 % |
| | 48 | 85.03 % | 14.0 us | 33.1 / 12.4 mV | 2.865 V | +0.102 V | 0.097 % |
| | 64 | +0.16 pt | +0.5 us | -0.2 / -0.2 mV | +2.6 mV | -2.3 mV | |
| ss/bcs/bcs -40 C 1.32 V | 24 | -17.47 pt | -8.0 us | +48.9 / +4.3 mV | -240 mV | +157 mV | 8.55 % |
| | 32 | -5.94 pt | -3.5 us | +9.8 / -0.5 mV | -126 mV | +94 mV | 3.46 % |
| | 40 | -1.55 pt | -1.0 us | +1.8 / -0.1 mV | -33 mV | +24.7 mV | 1.22 % |
| | 48 | 83.98 % | 24.5 us | 35.4 / 14.5 mV | 3.101 V | -0.098 V | 0.435 % |
| | 64 | +0.76 pt | +0.5 us | -1.0 / +0.05 mV | +16.8 mV | -12.6 mV | 0.059 % |

Every count below 48 moves VCE00, t90 and the device margin well past what the full form
(TC 48) reads, and a less settled output makes the margin look better (the over-voltage
grows with the level vout holds at the switch): TC 24 would have turned the known -0.098 V
shortfall into +0.059 V. A figure from such a run is one the full form would not accept, so
the short form keeps the design's TC = 48. What made the bench slow was not its length:
with one ngspice thread a start-up run takes 95-120 s; CI's 1054-1230 s were OpenMP threads
of eight runs spinning on two cores (now one thread per run, one run per core).

TC = 48 is itself not settled at the cold, high-supply corners (drift 0.435 % at the stress
corner, 0.160 % at ff/bcs/bcs -40 C 1.32 V; 0.097 % at typical, 0.068 % at ss/wcs/wcs 85 C
1.08 V). Against TC = 64 it reads VCE00 0.76 points low and the margin 12.6 mV too mild
(-0.110 V at TC 64). The design switches at 48 cycles, so the margin at 48 is the pump's
own; VCE00 as a steady figure is read slightly low (the safe side). Whether TC should grow
(about 64 cycles) is for the pump issue.

### Time step (the step of `tran`, i.e. its maximum step), TC 48, against 10 ns
| corner | 5 ns | 20 ns | 40 ns | 80 ns |
|---|---|---|---|---|
| stress | <= 0.23 mV, 0.003 pt (189 s) | <= 0.13 mV (138 s) | <= 0.13 mV (118 s) | <= 0.32 mV (114 s) |
| typical | <= 0.96 mV, 0.004 pt, 1 ns (158 s) | <= 1 mV (114 s) | <= 1 mV (106 s) | <= 1 mV (81 s) |
| ff/bcs/bcs -40 C 1.32 V | <= 0.1 mV (163 s) | trap aborted at 59.5 us; euler: margin -5.9 mV (669 s) | <= 3.8 mV v11 (119 s) | trap aborted at 58.5 us; euler: margin -7.3 mV (578 s) |
| ss/wcs/wcs 85 C 1.08 V | | | <= 0.1 mV (104 s) | <= 0.1 mV (77 s) |

10 ns agrees with 5 ns everywhere; larger steps agree where trap completes, but aborted at
ff cold at 20 and 80 ns (and the fallback is 5 times slower), and where they complete they
save little (80 ns: 13.0k to 8.2k accepted points, rejected points stay at about 3k because
the clock edges set the step; 18 % of the run). Both forms keep 10 ns
(`pump_bench.STARTUP_TSTEP`); `tests/test_pump_startup_step.py` runs the typical corner at
10 ns and 5 ns in CI and holds every figure within `pump_bench.STEP_TOLERANCE` (session 6:
0.0006 points, 0.0001 us, 0.007 mV, 0, 0.019 mV, 0.007 mV).

## Session 7 (issue 14): the n-ring tie in the netlist, and what it shows about the start-up bench
pump_stage's schematic now carries R1, the isolated well's n-ring tie (kit ntap1, 12.1 ohm,
vout -> nwell_iso), so that LVS compares the ring (coxpump/faults/well.py). nwell_iso has
nothing else on it in the pump's netlist (the isolbox is not simulated at stage level), so
no current flows in R1 and the circuit is unchanged. The short form nevertheless moved
(CI run of 46602d0 against 1c0de68):

| figure | before | with R1 | scratch copy of the netlist without R1 (stress corner) |
|---|---|---|---|
| device margin, ss/bcs/bcs -40 C 1.32 V | -0.0976 V | -0.0927 V | -0.0976 V |
| t90, ss/bcs/bcs -40 C 1.32 V | 24.5 us | 25.0 us | 24.5 us |
| t90, typical | 14.0 us | 14.5 us | |
| P11/P00, typical | 0.6772 | 0.6766 | |
| VCE00 min / VCE11 min | 83.79 / 91.09 % | 83.78 / 91.11 % | |

Removing R1 again gives the old figures to the digit, so the change is numerical: one more
node changes ngspice's step sequence, and the start-up figures move by about 5 mV on the
margin and one half clock period (0.5 us) on t90, which is quantised by the pump's clock.
The time-step test (10 ns against 5 ns: <= 0.23 mV) does not bound this spread; a margin
read to better than about 5 mV from this bench is not a measurement.

## Session 8 (issue 15): start-up from a discharged output at the statement of work's load
The start-up bench (bench_startup.spice) is now the statement of work's power-up: VDD (and the man pin)
ramp 0 -> VDD in 100 ns from t = 0, so the operating point at t = 0 has every node at 0 V;
the ideal clock starts at T_CLK0 = 1 us with the period of `design.clock_frequency_hz`. Load:
`design.load_capacitance_f` (20 pF, 10 ohm ESR, ripple read on the capacitor) and a sink that
cannot pull vout below ground, I = il(t) (1 - exp(-V(vout)/50 mV)), il(t) the write current
from the clock start and the hold current after the switch (`design.load_current_*`; the
deck's figures are read from spec/coxpump.yaml, not retyped). t90 counts from the clock start.
`load` and `load_capacitance` are now measured in the run: the sink's average current over the
state-00 window (a 0 V ammeter in series), and the charge through the ESR over the rise
(`meas integ`, clock start to t90) over the capacitor's voltage change. Every filled deck
starts with `* bench: cells/charge_pump/bench_startup.spice` and writes the output and every
monitored node to `startup.raw` in its run folder (for the cross-check below).

### Why an independent bench read t90 = 20.5 us against the report's 14.0 us
The old deck had VDD on at t = 0, so ngspice's operating point was the pump's dc solution: with
the clocks low every switch is off, and the floating nodes sit wherever leakage puts them after
infinite time. At typical that is about VDD everywhere (operating point of the old deck, this
session: vout 1.177 V, n1 1.196 V, n3 1.184 V, stage 1-4 flying nodes 1.177-1.198 V), i.e. vout
started the rise at 38 % of its final 3.06 V. ss/wcs/wcs 85 C started at 1.065 V and ff/bcs/bcs
-40 C at 1.134 V, but the stress corner (ss/bcs/bcs -40 C, least leakage) at 0.028 V: that is
why it alone read 24.5-25 us. From a discharged output vout is 0.085-0.095 V at the clock start
(what the 100 ns supply ramp couples onto it) and t90 reads 20.5-24 us; the independent bench's
20.5 us and this bench's 21.0 us at typical differ by one half clock period, the step t90 is
quantised by (the output crosses 90 % at a transfer). Eq. (6) (tau = 9.33 us) gives 21.2 us
from 0.093 V to 3.048 V and 17.0 us from 1.177 V to 3.061 V; the old bench's 14.5 us was
shorter still (its stage 3-4 flying capacitors also started charged to about VDD, which the
first-order figure does not count; not examined further).

### Figures, short form, schematic (old: HEAD 8eb70ea with R1, re-run this session; new: this bench)
One ngspice thread per run, two runs at a time on a shared machine (221-250 s per run; the old
deck 228-246 s).

| corner | vout at clock start | VCE00 | t90 | ripple 00 / 11 | device margin (s4 nb-vout) | load | load cap |
|---|---|---|---|---|---|---|---|
| tt/typ/typ 27 C 1.2 V, old | 1.177 V | 85.03 % | 14.5 us | 33.10 / 12.54 mV | +0.1033 V | (1 uA typed) | (20 pF typed) |
| tt/typ/typ 27 C 1.2 V, new | 0.093 V | 84.66 % | 21.0 us | 33.70 / 15.08 mV | +0.0708 V | 1.0000 uA | 19.997 pF |
| ss/wcs/wcs 85 C 1.08 V, old | 1.065 V | 85.99 % | 14.0 us | 30.86 / 12.67 mV | +0.1732 V | | |
| ss/wcs/wcs 85 C 1.08 V, new | 0.088 V | 85.75 % | 20.5 us | 30.79 / 14.61 mV | +0.1822 V | 1.0000 uA | 19.997 pF |
| ff/bcs/bcs -40 C 1.32 V, old | 1.134 V | 83.78 % | 16.0 us | 35.90 / 21.27 mV | +0.0287 V | | |
| ff/bcs/bcs -40 C 1.32 V, new | 0.095 V | 83.36 % | 22.0 us | 36.55 / 13.18 mV | **-0.0402 V** | 1.0000 uA | 20.001 pF |
| ss/bcs/bcs -40 C 1.32 V (stress), old | 0.028 V | 83.97 % | 25.0 us | 35.40 / 14.48 mV | -0.0927 V | | |
| ss/bcs/bcs -40 C 1.32 V (stress), new | 0.085 V | 83.92 % | 24.0 us | 35.60 / 16.56 mV | **-0.0959 V** | 1.0000 uA | 19.996 pF |

(Session 6's typical figures before R1 were 85.03 %, 14.0 us, 33.1/12.4 mV, +0.102 V.)

The device margin moved with the start, and ff/bcs/bcs -40 C 1.32 V now fails (-0.040 V, same
pair as the stress corner: stage 4's PMOS nb -> vout on the 00 -> 11 edge). Stages 1-2 are idle
in state 00 and keep the charge the power-up left them: at the switch (48.9 us, typical) n1 is
0.37 V and stage 1's flying nodes 0.63 V, against 1.196 V from the old operating point. Stages
1-2 then start pumping from lower levels and n3 is pulled further down on the edge while vout
holds its level on 20 pF (the mechanism of session 5). The old deck's operating point had
pre-charged them through leakage; a real power-up 48 us long does not. The fix in view of
session 5 (16 pF on vck, Ma 20u ng=8) was measured from the old start and should be re-measured
from a discharged output. spec/known_shortfalls.yaml lists only the stress corner: the ff row
of the short form now fails as well.

### Numerical spread of the device margin (stress corner)
| run | margin | VCE00 | t90 | ripple 00 / 11 | run |
|---|---|---|---|---|---|
| trap, 10 ns (the bench) | -0.09585 V | 83.916 % | 24.005 us | 35.60 / 16.56 mV | 226 s |
| trap, 5 ns | -0.09520 V | 83.918 % | 24.005 us | 35.62 / 16.57 mV | 274 s |
| backward Euler (the first fallback), 10 ns | -0.09798 V | 83.927 % | 24.006 us | 35.37 / 16.46 mV | 1029 s |

Step 10 -> 5 ns: 0.65 mV; trap -> Euler: 2.1 mV; session 7: one more node in the netlist (R1,
no current) 4.9 mV. At typical (tests/test_pump_startup_step.py, 213 s and 247 s) 10 ns against
5 ns: 0.005 points of VCE00, 0.00001 us of t90, 0.012 / 0.001 mV of ripple, 0.075 mV of v11,
0.066 mV of the margin, all inside `pump_bench.STEP_TOLERANCE` (unchanged). Noise figure for the margin: about 5 mV (2 mV within one netlist and
method); a change of the margin smaller than that is not a measurement.

### Cross-checks (tests/test_pump_crosscheck.py, coxpump/sim/crosscheck.py), typical
The test reuses the typical deck of `make spec QUICK=1` and adds a two-point state-00 load line
(the three test files of the pump's start-up, with the step test's two runs: 509 s on two cores).

| figure | bench | second measurement | agreement | tolerance |
|---|---|---|---|---|
| t90 | 21.00 us | eq. (6), tau = N/(fC)(NC/3 + CL) = 9.33 us, first-order rise 0.093 -> 3.048 V: 21.20 us | ratio 0.99 | 0.8-1.25 (fails 2x: 1.98, /2: 0.50) |
| ripple, state 00 | 33.70 mV | IL/(2 f CL) = 25.0 mV | ratio 1.35 | 0.9-1.7 (fails 2.70 and 0.67) |
| ripple, state 11 (short form, 12 us after the switch) | 15.08 mV | 0.2 uA/(2 (f/2) CL) = 10.0 mV | ratio 1.51 | 0.9-1.7 (fails 3.02 and 0.75) |
| VCE00 | 84.66 % | state-00 load line at 1 uA (Voc 3.436 V, Rout 0.345 MOhm): 85.85 % | -1.19 points | 2 points |
| worst pair s4_nbout, max abs(V(a)-V(b)) | 1.42921 V (meas max) | Python on startup.raw: 1.42921 V | < 0.01 mV | 3 mV |

The ripple runs 35-50 % above the instantaneous-transfer figure (state 11 is still rising 12 us
after the switch); the margin's worst pair is found again from the waveforms and the margin
over every pair agrees with the bench. Each comparison fails a doubled or halved figure, a
swapped sign or state, and a minimum taken for a maximum (unit tests without simulation).

## Session 8: state 11 VCE, load line against a direct transient
Issue 15: the row vce_state11 (state 11, 0.2 µA hold load, 20 pF) comes from the two-point load
line (vout forced at 0.75 and 0.9 of 3·VDD, iout averaged over 10-15 µs) and read 91.6 % at
typical; a direct transient on the same netlist was reported at 84.9 % after 300 µs, still
rising 1.4 mV per 10 µs. All runs here: typical, schematic, `STATE_NUMERICS` (gear-2, reltol
1e-5), one ngspice thread, scratch decks filled by `state_deck`/`loadline_deck` with extra
10 µs (5 µs) window averages; 8-9 s of run time per simulated µs.

**Direct transients (20 pF + 0.2 µA ideal sink, pins man=1 stg_en=ckar_en=1)**, vout average per
window (V):

| start | 0-10 µs | 40-50 | 90-100 | 140-150 | 190-200 | 240-250 | 290-300 |
|---|---|---|---|---|---|---|---|
| load line's prediction 3.298 V, n1-n3 on the line (2605 s) | 3.3294 | 3.3085 | 3.3026 | 3.3016 | 3.30146 | 3.30142 | 3.30141 |
| from below, 2.95 V, n1-n3 on the line (1354 s) | 3.0317 | 3.2370 | 3.2908 | 3.29955 | | | |

From above the run settles to 3.30141 V = **91.71 %**, moving 0.01 mV per 10 µs over its last
50 µs. From below it passes 84.9 % (3.056 V) between 10 and 20 µs and approaches the same
value: one pole, ratio 0.68-0.70 per 10 µs (τ ≈ 26-28 µs), extrapolated 3.3014 V. A rise of
1.4 mV per 10 µs is reached here at 3.298 V (91.6 %), not at 84.9 %. The pole is the output's
own: the line's Rout (1.17 MΩ) × 20 pF = 23 µs. The first window of the run from above is 31 mV
high: started on the line, the flying caps come from the operating point and dump charge into
vout, which then takes 250 µs to come back; a short direct run started that way says nothing.

**Slow modes: none found.** Over 300 µs every node settles with the output's pole: vck 0.5753 V
(0.479 VDD at the hold load), n1/n2/n3 1.7188/2.2449/2.7732 V; g_ma equals n2 within 0.01 mV
(Ma's gate is held at its source by the level shifter, lsa at -8 nV); the isolated wells are no
node of the schematic netlist (nwell_iso only through R1, the isolbox not simulated: session 7).
Numerics do not explain 6.7 points either: 5 pF from 2.95 V for 60 µs reads 3.3041 V rising to
~3.306 V (91.8 %) under gear-2 at 1e-5 and 3.2845 V (91.2 %) under trap at reltol 1e-3; gear-2
at reltol 1e-3 aborts at 20.5 µs. The 84.9 % is not a steady state of this netlist and was not
reproduced; its deck was not available to diagnose further.

**The load line's window.** iout per 5 µs window, run for 60 µs (0.9 point) and 40 µs (0.75):
0.9: 0.3931 (0-5 µs), 0.2517, **0.2489** (10-15, the row's window), 0.2491 ... 0.2490 µA (55-60);
0.75: 0.7742, 0.7151, **0.7120**, 0.7133 ... 0.7146 µA (35-40). ioutearly/iout = 1.011 and 1.004;
the line from the 40 µs figures gives 91.58 %, the same as from 15 µs to 0.003 points. The
15 µs window misses nothing. The line is slightly curved: a load-line point forced at its own
prediction (3.2971 V) delivers 196.4 nA, not 200; 3.6 nA × 1.17 MΩ = 4 mV = 0.12 points, which is
the row's distance below the settled direct transient (91.58 against 91.71 %): the chord is
conservative by 0.12 points.

**Decision.** The load line's figure is the pump's steady VCE11 (to 0.12 points, on the safe
side); the row keeps the load line, unchanged in cost (2 points × 15 µs per corner; 131-135 s
each on a loaded machine). The direct transient is the cross-check at typical
(`pump_bench.run_hold_direct`, tests/test_pump_state_crosscheck.py): a load-line point forced at
the line's prediction for 10 µs, read with the clock low, then 10 µs with 20 pF and the hold load
from those node voltages, nothing forced; vout then moves +0.45 mV over 5 µs, extrapolated with
Rout·CL to 3.3049 V (91.80 %, 0.22 points from the row; tolerance 0.5 points).

**Input power: the average of i(VDD) under gear-2 reads 2 % low.** The power bench now carries a
charge integrator (Fq copies the current through VDD into 1 nF: v(qvdd) is the charge drawn, in
nC; `.ic` 0). Same runs as `make spec` at typical:

| state | avg i(VDD) × VDD | integrator | same deck under trap: avg / integrator |
|---|---|---|---|
| 00 | 1058.8 nW | 1084.6 nW (+2.4 %) | 1083.94 / 1083.93 nW |
| 11 | 716.4 nW | 729.7 nW (+1.9 %) | 729.70 / 729.67 nW |

Under trap the two readings agree to 1e-5 and equal the integrator's figure under gear-2:
ngspice's `meas avg` integrates the time points with the trapezoid rule, which is the solver's
own rule only under trap; under gear-2 the supply current's spikes at the clock edges are
integrated differently by the solver (the charge it conserves) and by the measurement. This is
the 2 % "gear against trap" difference of session 3 (1062 against 1084 nW): it was the
measurement, not the circuit. The row input_power_ratio now takes both powers from the
integrator (`pump_bench.state_power`): typical 0.6728 (was 0.6766 from avg i(VDD)). The
integrator left every other figure of the run unchanged to the printed digit (vck/VDD 0.4929,
P11/P00 from avg i(VDD) 0.6766 as before). The supply split (full form) still reads the 0 V
sources' average currents: its groups carry the same ~2 % under-reading.

**Reducer level, another bench.** reducer_half_level (settled run, no dc load) 0.4929 at typical;
the load-line bench's vck/VDD at its two points (the row's own runs) is 0.4753 at 0.249 µA and
0.4405 at 0.712 µA: the reducer sags linearly (0.075 of VDD per µA), and the line through them
reads 0.4940 at no pump current, 0.0011 from the row (tolerance 0.005; the hold point itself is
0.018 below, a factor 2 is 0.25 away).

## Session 9: the full corner form run to the end (issue 15)
`make spec` (full form, schematic) ran to the end for the first time: 21 pump corners
(the trimmed grid of FULL_NOTE plus every row's short-form corners), 135 per oscillator
cell, 30 Monte Carlo seeds each; committed as `docs/spec_report_full.md` (its "Worst corner
of each row" table sets the short form's corners) and `docs/osc_full_grid.md`. Compute:
about 80 min for the oscillators on 4 cores and about 2.5 h for the pump on 4-8 cores (the
start-up runs take 450-590 s each at 90 us after the switch; 2500-2700 s under the backward
Euler fallback).

- **State 11 has no operating point at the cold, low-supply corners** (tt/wcs/wcs -40 C
  1.08 V, ss/typ/typ 27 C 1.08 V, sf/bcs/bcs -40 C 1.32 V, sf/wcs/wcs -40 C 1.08 V): gmin and
  source stepping fail under gear-2, trap and backward Euler, with the hand estimate as .ic,
  as .nodeset or without it. vce_state11, input_power_ratio and reducer_half_level have no
  figure there (listed in `spec/known_shortfalls.yaml` as .nan). A uic start was tried and
  dropped: it left the pump elsewhere (a load-line point delivered 3 nA, state 11 drew
  1.5 uW). The start-up bench powers up from 0 V and runs there: 90 us after the switch at
  the hold load it reads v11 = 2.198 V (67.8 % of 3 VDD) at tt/wcs/wcs -40 C 1.08 V, 2.172 V
  at ss/typ/typ 27 C 1.08 V, 2.010 V at sf/wcs/wcs -40 C 1.08 V and 1.908 V at ss/wcs/wcs
  -40 C 1.08 V (typical 3.087 V): state 11 is weak at cold, low supply. At fs/wcs/wcs -40 C
  1.08 V the held state 11 completes but draws 91 nW with vout drifting down 7.7 mV per
  5 us (its power ratio 0.11 passes the limit for the wrong reason). The pump issue sizes
  state 11 for these corners.
- **The long start-up aborts at sf/bcs/bcs -40 C 1.32 V** under all three settings, 24-28 us
  after the switch (time step lost at a clock edge, node xdut.cki or vout); the short form
  (12 us after the switch) completes there and carries the corner.
- **Load capacitance row**: the deck's charge through the ESR over the capacitor's voltage
  change (meas integ, a trapezoid over the time points) is exact under trap (19.997 pF at
  typical) but reads 2.4 % low under the gear-2 fallback (19.52 pF at ss/wcs/wcs -40 C 1.08 V)
  and 3 % high under backward Euler (20.59 pF): the same time-point bias as avg i(VDD). The
  row now takes a least-squares fit of the branch current against dV/dt on the waveforms
  (20.03-20.06 pF at every corner); the charge reading is its cross-check.
- Full-form figures (finite extremes over the 21 corners): VCE00 83.38 % (ff/bcs/bcs -40 C
  1.32 V) to 86.03 %; t90 18.5-24.0 us (ss/bcs/bcs -40 C 1.32 V); ripple up to 36.3 mV
  (ff/bcs/bcs -40 C 1.32 V); device margin -0.096 V (ss/bcs/bcs -40 C 1.32 V), -0.075 V
  (fs/bcs), -0.063 V (tt/bcs), -0.042 V (ff/bcs) at -40 C 1.32 V, positive elsewhere. The VDD
  line-step diagnostic aborted at 1 us under every setting (printed, no row rests on it).

## Session 10 (issue 26): the Specification's load restored; the held-state bench corrected

### Which input power is right (issue 26, item 2)
An independent bench (the schematic netlist powered up from 0 V, pins forcing state 00, no
dc load, supply charge per 10 us window after 100 us) read P00 = 1380 nW at vout 3.383 V
with 5 ns clock edges and 1264 nW with 2 ns edges, against this bench's 1085 nW at 3.438 V
(typical). Runs made for this session in a helper's clone of a677961 (one thread per run,
gear-2 reltol 1e-5, typical, state 00, no dc load); the scripts are in `session10/`:
`indep.py NAME edge=2n rser=10` for the power-up rows, `held_long.py NAME 152 rcl=1k` and
`proj_state.py 00 typ 1k` for the held-bench rows (see its README):

| bench | series R of CL | clock edge | P00 | vout |
|---|---|---|---|---|
| held bench as it was (1 pF settle, 12 us at 20 pF) | 1 kohm | 2 ns | 1084.6 nW | 3.4377 V |
| the same measuring deck run to 152 us | 1 kohm | 2 ns | 1092.2 nW | 3.4369 V |
| power-up from 0 V, 250 us | 1 kohm | 2 ns | 1105.4 nW | 3.4354 V |
| power-up from 0 V, 250 us | 10 ohm | 2 ns | 1310.1 nW | 3.3994 V |
| power-up from 0 V, 250 us | 10 ohm | 5 ns | 1426.3 nW | 3.3777 V |
| power-up from 0 V, 111 us | 10 ohm | 0.15 ns | 1238.1 nW | 3.4157 V |
| held bench with 10 ohm, 12 us at 20 pF | 10 ohm | 2 ns | 1252.4 nW (drifting -4 mV / 5 us) | 3.4053 V |
| that deck run to 82 us | 10 ohm | 2 ns | 1298.3 nW | 3.4007 V |

- **The independent bench is right; this bench was not.** The held bench (and the line-step
  bench) had 1 kohm in series with the 20 pF, there only to keep ngspice's time step: the
  pump's edge currents through it swing vout by 0.5 V each cycle and choke the reversion
  current of stage 4, which read P00 17 % low and vout 36 mV high. The start-up bench had
  already gone to 10 ohm (session 2). With 10 ohm and the same 2 ns edges the power-up bench
  and the held bench agree within 0.9 % and 1.3 mV once settled.
- **The rest of the 55 mV is the clock edge**: 5 ns edges read 1426 nW at 3.378 V against
  1310 nW at 3.399 V with 2 ns (the independent bench's 5 ns figure is within 3 % and 5 mV of
  this). The benches keep 2 ns edges (spec/coxpump.yaml design.clock_edge_max_ns, the slowest
  edge the design allows); the clock source itself delivers 0.15 ns (1238 nW at 3.416 V).
  Not changed here: noted for the clock issue.
- **Fixed**: 10 ohm in series with CL in bench_power.spice and bench_line_step.spice, and in
  series with the forcing source of bench_vce_load.spice. With 10 ohm the 1 pF settling step
  is no longer the 20 pF state (3.414 against 3.401 V; the measuring step would need 40-50 us
  more), so the held states are now reached another way (next section).
- Not re-run: ff/bcs/bcs -40 C 1.32 V (1887 against 1423 nW); the new figures there are in the
  table below.


### The Specification's load restored (issue 26, items 1-3)
The statement of work measures every pump figure at its load, 20 pF and 1 uA, in both
states (statement of work, Specification). Milestone 1 had measured state 11 (VCE, the
state-11 half of the ripple) at the 0.2 uA hold load and the power ratio with no dc load;
those rows are at 1 uA again, and the hold-load and no-load figures are designer's rows beside
them (`vce_state11_hold`, `input_power_ratio_noload`). "At equal output" is measured too
(`power_equal_output`: the outputs of the two states at 1 uA; `input_power_ratio` passes
only where it passes).

**How a state is held at a load** (`pump_bench.run_at_load`). A held run from the hand
estimate still drifts after 40 us (typical state 11 at 1 uA, 30 us with 1 pF then 12 us with
20 pF: 2.465 V, moving -19 mV per 5 us), because the output settles with Rout CL (8 us in state
00, 50-60 us in state 11 at 1 uA), and with the 10 ohm ESR the 1 pF settling step no longer
gives the 20 pF state either. Instead vout is forced (the load-line bench, through 10 ohm,
10 us per point) and the forcing level moved by the secant rule until the pump delivers the
load current (1 uA within 2 %; no current within 5 nA); from that point's capacitor nodes
(clock low) a direct run with the 20 pF (10 ohm ESR) and the load on from t = 0
(bench_power.spice, 10 us) gives vout (last 5 us), the input power (the charge integrator),
the reducer's level and the ripple (peak-to-peak of the capacitor's own voltage over the last
two clock periods). State 11's searches start from its load line's two points, state 00's at
no load from its 1 uA points; they took 1-5 points. The direct runs drift by at most 9 mV per
5 us. The load line itself now runs 10 us per point (was 15 us; typical hold VCE 91.57 against
91.6 %).

Short form (`make spec QUICK=1` on the uncommitted tree of this session over a677961, 6
cores; the figures of the CSV it wrote):

| corner | state 00 at 1 uA | state 11 at 1 uA | P00 / P11 at 1 uA | P11/P00 | equal output | ripple 11 | no dc load: P00 / P11 (ratio) |
|---|---|---|---|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 3.062 V (85.0 %) | 2.261 V (62.8 %) | 4711 / 4101 nW | 0.871 | -26.2 % | 21.6 mV | 1294 / 730 nW (0.564) |
| ss/wcs/wcs 85 C 1.08 V | 2.784 V (85.9 %) | 1.045 V (32.2 %) | 4041 / 3628 nW | 0.898 | -62.5 % | 17.2 mV | 991 / 584 nW (0.589) |
| ff/bcs/bcs -40 C 1.32 V | 3.322 V (83.9 %) | 2.515 V (63.5 %) | 5510 / 4773 nW | 0.866 | -24.3 % | 25.9 mV | 1713 / 961 nW (0.561) |
| tt/wcs/wcs -40 C 1.08 V | no operating point | no operating point | | | | | |

So at 1 uA, VCE in state 11 fails (32-64 % against 80 %), equal output does not hold, and the
ratio is 0.87-0.90 against 0.7: all on `spec/known_shortfalls.yaml`, with the pump issue to
resize. The state-00 VCE at 1 uA (85.0 % at typical) agrees with the start-up bench's
vce_state00 (84.7 %) within 0.3 points. With no dc load P00 is 1294 nW at 3.401 V at typical
(the power-up bench above: 1310 nW at 3.399 V), and the designer's ratio falls from 0.673 to
about 0.56: the 1 kohm had choked state 00's edge currents more than state 11's.

Numerical spread of the 1 uA figures (typical, trap against gear-2, `run_at_load(first="trap")`;
`.venv/bin/python cells/charge_pump/session10/noise_trap.py`):
VCE11 63.30 against 62.80 %, P11/P00 0.8712 against 0.8706, equal output -25.64 against
-26.16 %; the list's noise is twice that (spec/known_shortfalls.yaml).

Planted fault `pump_pmos_min_width` (state 11 at the hold load, ss/wcs/wcs -40 C 1.08 V, now
10 us load-line points through 10 ohm): the planted pump delivers 40 nA at 75 % of 3 VDD and
its line reads far below 80 %: caught by vce_state11_hold; its twin, the intact pump through
the same check, delivers 432 nA there and reads 90.1 %: passes (`python -m
coxpump.verify.faults pump_pmos`, session 10). At ss/wcs/wcs 85 C 1.08 V, a corner of the short
form, the planted pump reads 85.1 % (passes, so not caught there: measured with the 15 us,
1 kohm load line before this session's change).

The restored rows at the last full run's worst corners (docs/spec_report_full.md, session 9;
not in the short form), with the spec's own chains (`state11_chain`, `state00_chain`, full form;
session 10, 4 cores; `.venv/bin/python cells/charge_pump/session10/worst_full.py "sf/typ/typ
27C 1.08V" "fs/typ/typ 27C 1.08V" "fs/wcs/wcs 85C 1.08V" "ss/typ/typ 27C 1.08V" "sf/bcs/bcs
-40C 1.32V" "sf/wcs/wcs -40C 1.08V"`):

| corner | hold VCE11 (0.2 uA) | VCE11 at 1 uA | P11/P00 at 1 uA | equal output | P11/P00, no dc load |
|---|---|---|---|---|---|
| sf/typ/typ 27 C 1.08 V | 73.2 % | 22.7 % | 0.810 | -73.1 % | 0.728 |
| fs/typ/typ 27 C 1.08 V | 78.1 % | search aborted | | | 0.622 |
| fs/wcs/wcs 85 C 1.08 V | 87.5 % | 51.7 % | 0.959 | -39.5 % | state 11 aborted |
| ss/typ/typ 27 C 1.08 V, sf/bcs/bcs -40 C 1.32 V, sf/wcs/wcs -40 C 1.08 V | no state-11 operating point | | | | |

State 00 runs at all six (VCE00 at 1 uA 84.2-85.8 %). These corners are outside the short form
until a full run has been made with the restored rows (`spec/known_shortfalls.yaml`,
full_form_since_restored); the failing figures are in the list's causes.
