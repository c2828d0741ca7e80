# clock_reducer (CKAR)

Switched-capacitor clock-amplitude reducer (Ballo 2021 Sec. III, after Grasso 2018): the
supply `vck` of the pump's clock drivers. Ports `vdd vss vck ck ckar_en`.

- `ckar_en=0` (transparency): MT (sg13_lv_pmos 20u, ng=4) ties vck to vdd; both flying caps
  sit shorted with both plates at vck (S2 and S3 on, S1 and S4 off). Until session 3 they sat
  charged across the supply (S1 and S4 on), and the cap that entered reduction in series
  (bottom to vck, still at VDD) kicked its top plate to 1.52 V (tt) / 1.65 V (ff), over the
  1.5 V lv limit; shorted, it enters at 0 V and the top plate stays at or below vdd
  (standalone: 1.21 V peak at tt, was 1.63 V).
- `ckar_en=1` (reduction): 2:1 series-parallel converter with two 5 pF cap_cmim flying
  capacitors in counter-phase (C_CKAR = C_CP of the active stages, the paper's first
  strategy): phase a: top -> vdd (S1, pmos), bottom -> vck (S2, transmission gate); phase b:
  top -> vck (S3, transmission gate), bottom -> vss (S4, nmos). Each cap refreshes vck once
  per period, the pair twice.
- Phases: a NOR latch with a buf_1 in each feedback path makes non-overlapping p1/p2 from ck
  so S1/S3 (and S2/S4) never conduct together (no vdd -> vck shoot-through). The
  dlygate4sd3 cells used before drew 61 nW each at 1 MHz (their long-L inner stages cross
  slowly), more than the rest of the phase generator.
- Switch gates: per phase p one nand2 (en & p: S1 of the cap it charges, low active) with an
  inverter (S4 of the other cap) and one nor2 (p | !en: the transmission gates' PMOS) with
  an inverter (their NMOS); 8 single-stage cells shared by both caps, where 12 cells (four
  of them two-stage and2/or2) were used before. The gate cells drew 208 nW in state 11 at
  typical (session 3 supply split); the whole reducer's cells now 273 nW including the
  phase generator (was 386 nW).
- NMOS bulks at vss, PMOS bulks at vdd (paper: bodies grounded); transmission gates because
  vck = VDD/2 leaves either device alone with only VDD/2 of gate drive.

Figure held: `reducer_half_level` = vck/VDD in state 11 with the pump as load (limit 0.45-0.55),
over corners and a fixed-seed Monte Carlo of the kit's mismatch sections (MOS lv/hv, CAP,
RES), seeds 1000.. (`setseed N` + `reset`). Bench: cells/charge_pump/bench_power.spice via
coxpump/sim/benches/clock_reducer.py. Results: see cells/charge_pump/report.md.

## Results (schematic, short-form corners; see cells/charge_pump/report.md for the runs)
vck/VDD in state 11 without dc load: 0.497 (tt, 27 °C, 1.2 V), 0.498 (ss/wcs/wcs, 85 °C,
1.08 V), 0.494 (ff/bcs/bcs, -40 °C, 1.32 V): inside 0.45-0.55 with > 0.04 of margin.

Monte Carlo: seeds are reproducible run to run (checked: seed 1000 run twice gives the same
vck to 7 digits, seed 1001 differs), mismatch sections of MOS lv/hv, CAP and RES. The
30-seed full form and the 3-seed short form were not run to completion in this session
(shared machine at load 25-40); no MC statistics are claimed here.

## Monte Carlo seeds that aborted (session 2)
Seeds 1000 and 1002 (state 11 held, no load) aborted with "timestep too small" at a clock
edge: the ngspice 45 failure on the kit's standard-cell netlists diagnosed in
`cells/charge_pump/report.md`. The held-state bench now keeps its own setting (gear-2) and
only after an abort re-runs the same seed under trap, then backward Euler, with 1 fF cshunt
(`pump_bench.STATE_NUMERICS`). Short form, schematic: typical 0.4971, ss/85 C/1.08 V 0.4983,
ff/-40 C/1.32 V 0.4983; seeds 1000-1002: 0.4929, 0.4974, 0.4929 (mean 0.4944, sigma 0.0021;
limit 0.45-0.55). Seeds 1000 and 1002 completed under trap; the 0.45 % lower level of those
two may be partly the change of integration method, not only mismatch: not separated yet.

## Session 3 (schematic, short form)
vck/VDD with the pump as load, settled: 0.4952 (tt), 0.4952 (ss/85 C/1.08 V), 0.4948
(ff/-40 C/1.32 V). Monte Carlo seeds 1000-1002 (one-step runs from the hand estimate, gear-2 at
reltol 1e-5, no fallback needed): 0.4988, 0.4993, 0.4989, sigma 0.0002; the same one-step run
without mismatch gives 0.4990, so the 0.4 % offset from the corner rows is the one-step start,
not mismatch. The earlier 0.4929 of seeds 1000/1002 was the trap fallback at reltol 2e-3.
Power of the reducer's cells in state 11 at typical: 273 nW (was 386 nW); conduction loss of
its switches 23 nW at 0.36 µA delivered to the drivers.
After the stage 1-2 clock gating moved onto vck (it now loads vck too): vck/VDD 0.4928 (tt),
0.4916 (ss), 0.4913 (ff); seeds 1000-1002 0.4988, 0.4995, 0.4991 (sigma 0.0003) against the
one-step reference 0.4992.
