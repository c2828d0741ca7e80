# Milestone 1: sizing, device-voltage check and the fixed specification table

Code: `coxpump/sizing` (`make sizing` prints the table and the numbers below; tests in
`tests/test_sizing.py`, `tests/test_spec_table.py`). Table: `spec/coxpump.yaml`.

**Superseded in part (issue 26).** This milestone moved three limits or conditions off the
statement of work's figures (the table "Statement of work against the milestone's limits"
below). They are restored: every limit and every measuring condition of `spec/coxpump.yaml`
is the statement of work's own figure again (statement of work, Specification), and the
rows that fail at it are on the one list, `spec/known_shortfalls.yaml` (`pump_capacitance`,
`vce_state11` at 1 uA, `input_power_ratio` at 1 uA and equal output). The figures the design
wanted at other conditions are designer's rows beside them (`vce_state11_hold`,
`input_power_ratio_noload`). The analysis below stands as the analysis of why those rows
fail; it no longer sets any limit.

## Model and measured parasitics

The seed paper's model (Ballo 2021, eq. (1)-(11)) with C the capacitance of one stage and
C_CP = N·C. A dual-branch stage (two C/2 capacitors on opposite phases) has the same
slow-switching output conductance f·C as one C, but refreshes the output twice a period:
ripple IL/(2·f·CL). Two printing slips of the paper are corrected and tested numerically:
eq. (4) and (5) carry a spurious 1/C (the optimum of eq. (3) in x = fC is
x* = IL/(k·VDD·sqrt(αB(1+αT))), the minimum 2N·IL·k·VDD·sqrt(αB/(1+αT))).

**αB, αT** come from one ngspice AC run at 1 MHz on the kit's models
(`coxpump/sizing/measure.py`, cached in `measured.json`, re-measured by a test).
The kit's `cap_cmim` has no substrate pin (its header says plate parasitics come from
extraction), so the bottom plate is read from `cap_rfcmim` (same MIM with its substrate
network): 50x50 um gives C = 3.758 pF and C_B = 25.6 fF, **αB(MIM) = 0.0068**. Adding the
drain of the sized driver (4/8 um, 7.95 fF) on a 2.5 pF branch capacitor gives
**αB = 0.0100**. The flying node of the cross-coupled pair (both drains and the other
pair's gates, 4/8 um) is 23.8 fF: **αT = 0.0095**. The driver's input gate (12.2 fF) is
charged at Vck every cycle too; with it and the pre-driver αB,eff = 0.0169.

## Topology decisions the numbers rest on

* 4 stages, bypass at the **input** side: Ma (lv PMOS) shorts VDD to n2 in STG_En=0, so
  stages 3-4 pump and stages 1-2 idle with gated clocks. Ma's gate is driven by a small
  thick-oxide inverter supplied from n2 (Mb hv PMOS, Mc hv NMOS, input not(STG_En)).
* Consequence: **state 00 pumps with half of the installed capacitance**. The paper's
  own Table 2 shows it (4-stage rise 8.2 us vs 2-stage 4.22 us: ratio about 2, not eq.
  (9)'s 4), so the ideal switching-loss ratio 11/00 is 0.5, not eq. (8)'s 0.25.
* Clock gating and pre-drivers are supplied from the reducer output Vck (not VDD), so
  that all per-cycle gate charge scales with Vck²; gated at VDD they would make 11 cost
  more than 00.
* Design values: f = 1 MHz, C_CP = 20 pF installed (4 x 5 pF, 2 x 2.5 pF per stage),
  C_CKAR = 10 pF, stage switches n 4/0.13 um, p 8/0.13 um, drivers the same. The sizes
  give Ron below 40 kOhm at Vgs = 0.54 V (ss, -40 C) for R·C << T/2.

## Hand figures (VDD 1.08-1.32 V, worst over supply)

| quantity | state 00 (2 st., Vck = VDD) | state 11 (4 st., Vck = VDD/2) |
|---|---|---|
| Rout (eq. (11)) | 4/(f·10 pF) = 400 kOhm | 16/(f·20 pF) + 16/(f·10 pF) = 2.4 MOhm |
| tau (eq. (6)) | **9.33 us** (t90 21.5 us from 0, 17.7 us from VDD) | 64 us (with reducer) |
| VCE | 87.0 % at 1 uA | 84.6 % at 0.2 uA; 25 % at 1 uA |
| ripple | 25 mV at 1 uA (50 mV single-branch) | 5 mV at 0.2 uA |
| eq. (4) optimum | f* = 1.66 MHz at 1 uA | f* = 0.66 MHz at 0.2 uA |
| input power, capacitive load, 1.2 V | 249 nW | 152 nW -> ratio **0.61** |
| input power at 1 uA, 1.2 V | 3.85 uW (3·VDD·IL = 3.60 uW) | 3.75 uW -> ratio 0.97 |
| eq. (7) Vck2 for equal output | - | 0.75 V (equal C_CP), 1.10 V in this topology at 1 uA |

## The statement of work checked against itself (10 pF, C_CKAR = C_CP, 1 MHz, 1 uA, 20 pF)

* Hand tau 9.3 us: reproduced (2/(f·5 pF)·(10 pF/3 + 20 pF)) - but it assumes all 10 pF
  pump in the 2-stage state. With the stage bypass only 5 pF do: tau = 17.3 us,
  t90 = 39.9 us > 30 us, and VCE(00) = 74.7 % at 1.08 V.
* **80 % VCE in state 11 at 1 uA does not hold**: with the reducer Rout = 3.2 MOhm, the
  linear model leaves VCE = 0.6 %. It needs C_CP = C_CKAR >= 51 pF (0.085 mm² of MIM at
  80 % fill, over the area limit) or f >= ~4 MHz.
* **The 0.7x power ratio does not hold at 1 uA**: the conversion term 3·VDD·IL = 3.6 uW
  is the same in both states and the switching losses are 0.1-0.3 uW (αB is small in
  this kit), so the ratio is 0.98. At a capacitive load it is 0.66.

## Statement of work against the milestone's limits (restored since: see the top)

| row | statement of work | the milestone's limit (no longer in use) | changed? |
|---|---|---|---|
| supply_range | 1.08 to 1.32 V | 1.08..1.32 V (benches must cover both ends) | no |
| load | 20 pF, 1 uA | >= 1 uA in state 00; 20 pF in every bench | condition: 1 uA in state 00 |
| pump_capacitance | 10 pF | **19..30 pF installed**, design 20 pF (10 pF pump in state 00) | **yes** |
| vce_state00 | >= 80 % of 3·VDD | >= 80 % at 1 uA | no |
| vce_state11 | >= 80 % of 3·VDD | >= 80 % at **0.2 uA hold load** | **condition** |
| rise_time_90 | <= 30 us (tau ~ 9.3 us) | <= 30 us, state 00, 1 uA | no |
| ripple | <= 50 mV | <= 50 mV | no |
| input_power_ratio | <= 0.7x at equal output | <= 0.7 at **capacitive load** | **condition** |
| osc_current_ring/relax | <= 300 nA | <= 300 nA | no |
| osc_frequency_ring/relax | 1 MHz +-35 % | 0.65..1.35 MHz | no |
| osc_duty | 45 to 55 % | 45..55 % | no |
| core_area | <= 0.06 mm² | <= 0.06 mm² (hand 0.029) | no |
| reducer_half_level | (added) | 0.45..0.55 of VDD, no dc load (hand 0.483) | new |
| clock_select | (added) | selection works (1) | new |
| device_voltage_margin | (added) | >= 0 V (hand 0.18 V) | new |

### Reasons and the alternatives weighed

**pump_capacitance 10 -> 20 pF.** With 10 pF and half idle in state 00 the start-up
misses both rise (40 us) and VCE (74.7 %). Alternatives: (a) 20 pF installed: +6,700 um²
of MIM (about 11 % of the area limit), state-00 switching power doubles (still 0.25 uW),
meets t90 (21.5 us) and VCE (87 %) - **chosen**; (b) keep 10 pF and put stage pairs in
parallel in state 00: four more switches on nodes up to 3·VDD with level-shifted gates,
more area and risk than the MIM; (c) keep 10 pF and run at 2 MHz in state 00: meets both,
but the oscillator current and all switching power double and the frequency row breaks;
(d) relax rise to 40 us and VCE to 74 %: fails the memory's write supply. The limit
allows up to 30 pF (+0.008 mm²) as headroom for VCE(00), whose transistor-level margin
is thinner than the hand figure (next section).

**vce_state11 at 0.2 uA instead of 1 uA.** 80 % at 1 uA needs Rout <= 0.63 MOhm. (a)
C_CP = C_CKAR >= 51 pF: 0.085 mm² of MIM, over the area limit; (b) f ~ 4 MHz: oscillator
current x4 (over 300 nA) and switching power x4, defeating the state's purpose; (c) the
state-11 condition is the hold load: state 11 is the low-power hold state, the 1 uA write
is served in state 00 (the pump returns through rst_n/man) - **chosen**, no area or
power cost. The reducer size is the trade-off between this row and the power ratio:

| C_CKAR | VCE(11) at 0.2 uA | power ratio (cap.) | core area (hand) |
|---|---|---|---|
| 5 pF | 74.7 % (fails) | 0.56 | 0.025 mm² |
| **10 pF** | **84.6 %** | **0.61** | **0.029 mm²** |
| 20 pF (paper: C_CKAR = C_CP) | 89.5 % | 0.71 (fails) | 0.037 mm² |

**input_power_ratio at a capacitive load.** At 1 uA the conversion term is equal in both
states and dominates (ratio 0.97 for any sizing) and state 11 cannot even hold equal
output at 1 uA. Alternatives: a larger αB would raise the saving but only by wasting
power; a lighter load (0.2 uA) gives 0.84. The saving the topology exists for is the
switching loss, compared by the paper at a capacitive load too. Limit 0.7 kept; hand
0.61 leaves 13 % margin, which the reducer's and counter's real consumption can eat:
this row is the one most at risk.

## Device-voltage table (VDD = 1.32 V, states 00, 01, 11)

Limits: lv |Vgs|, |Vds|, |Vgb|, |Vgd| 1.5 V (model header; process spec |VGS| <= 1.65 V at
125 C, BVDSS >= 2.0 V); hv 3.3 V (BVDSS >= 5.3 V); n-well/nBuLay to substrate 12 V (BVNPW,
BVPNW); MIM 15 V (BVMIM). Values from `coxpump/sizing/devices.py`, in `spec/coxpump.yaml`
under `devices:` for the pump helper and the device-voltage monitor bench.

| device | model | worst |Vgs| | |Vds| | |Vgb| | |Vgd| | well-sub | margin | state |
|---|---|---|---|---|---|---|---|---|
| stage 1-2 n/p (isolated p-well at n(k-1), n-well/nBuLay at n(k)) | lv | 0.66 | 0.66 | 0.66 | 0.66 | 2.64 | 0.84 | 11 |
| stage 3-4 n/p, incl. the output stage | lv | 1.32 | 1.32 | 1.32 | 1.32 | 3.96 | 0.18 | 00 |
| stage capacitors | cap_cmim | - | 3.96 plate-plate | - | - | 1.32 | 11.0 | 00/11 |
| Ma bypass (vdd -> n2, n-well at n2) | lv PMOS | 1.32 | 1.32 | 1.32 | 1.32 | 2.64 | 0.18 | 00/11 |
| Mb gate pull-up (from n2) | **hv PMOS** | 2.64 | 1.32 | 2.64 | 2.64 | 2.64 | 0.66 | 11 |
| Mc gate pull-down | **hv NMOS** | 1.32 | 2.64 | 1.32 | 2.64 | 0 | 0.66 | 11 |
| drivers, clock-gating, reducer switches, counter | lv | 1.32 | 1.32 | 1.32 | 1.32 | 1.32 | 0.18 | all |

No stage device exceeds a limit: every cross-coupled device sees one clock amplitude
between its terminals because its well follows its source; the output stage stays lv
with its n-well and isolated p-well (nBuLay) at up to 3.96 V, a third of BVNPW. Only
**Mb and Mc must be sg13_hv** (2·VDD on their gate oxide or drain in state 11); as lv
devices they would exceed 1.5 V by 1.14 V. **State 10** (4 stages at full clock, 5·VDD
= 6.6 V) would put 3.96 V on Mb/Mc and 2.64 V across Ma: it is not allowed (datasheet);
phase 2 would need a cascoded driver. The statement of work's "move the output stage to sg13_hv"
is therefore not needed; the move lands on the bypass gate driver instead.

## Hand model against a transistor-level check (ideal clocks)

`coxpump/sizing/simcheck.py` runs the planned stages (kit devices, cap_cmim, the sizes
above) in state 00 with ideal two-phase clocks and a resistive load that draws >= 1 uA
while VCE >= 80 % (about 5 s per run; `tests/test_sizing.py` runs it):

| VDD, corner | edges 2 ns: VCE / t90 | edges 20 ns: VCE / t90 | hand VCE / t90 |
|---|---|---|---|
| 1.08 V tt 27 C | 83.9 % / 19.5 us | 76.8 % / 15.5 us | 87.0 % / 21.5 us |
| 1.08 V ss -40 C | 85.1 % / 22.5 us | 80.5 % / 19.5 us | |
| 1.32 V tt 27 C | 83.1 % / 17.5 us | 71.9 % / 13.0 us | 89.3 % / 21.5 us |
| 1.32 V ff -40 C | 82.1 % / 17.0 us | 71.2 % / 13.0 us | |

The settling agrees with eq. (6) (t90 within 20 %). VCE is 2-7 points below the hand
figure: while both flying nodes pass mid-swing the cross-coupled pair conducts from the
output back to the input, a loss the paper's model does not hold; it grows fast with
the edge time. Hence `clock_edge_max_ns: 2` in the yaml for the drivers, and VCE(00) is,
with the power ratio, the row most at risk. Two bench lessons for the pump helper: an
ideal current sink on vout from t = 0 puts the operating point at vout = -1.8 V (use a
resistor 0.8·3·VDD/1 uA or a sink that cannot go below ground); in state 11 (Vck = 0.54 V)
the edge time hardly matters (94 % at 0.2 uA with ideal Vck, before the reducer's
1.6 MOhm).

## Paper's 65 nm design recomputed (tests)

Table 1 outputs at VDD = 0.6 V (1.8/3.0/1.2/1.8 V); eq. (11) with 80 pF + 80 pF at 10 MHz
gives 40 kOhm, so Table 3's 20 mV drop (1.78 of 1.8 V) is 0.5 uA of load (a capacitive
load, as the paper says); the 2- vs 4-stage rise ratio in Table 2 (1.94) matches the
half-idle model (2.5) far better than eq. (9) (4); Table 2's power ratio 281/495 = 0.57
is the topology's 0.5 plus reducer overhead, not eq. (8)'s 0.25.
