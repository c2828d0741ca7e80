# clock_reducer (CKAR)

Switched-capacitor clock-amplitude reducer (Ballo 2021 Sec. III, after Grasso 2018): the
supply `vck` of the pump's clock drivers. Ports `vdd vss vck ck ckar_en`.

- `ckar_en=0` (transparency): MT (sg13_lv_pmos 20u, ng=4) ties vck to vdd; both flying caps
  sit across the supply (S1 and S4 on).
- `ckar_en=1` (reduction): 2:1 series-parallel converter with two 5 pF cap_cmim flying
  capacitors in counter-phase (C_CKAR = C_CP of the active stages, the paper's first
  strategy): phase a: top -> vdd (S1, pmos), bottom -> vck (S2, transmission gate); phase b:
  top -> vck (S3, transmission gate), bottom -> vss (S4, nmos). Each cap refreshes vck once
  per period, the pair twice.
- Phases: a NOR latch with two dlygate4sd3 cells in its feedback makes non-overlapping p1/p2
  from ck so S1/S3 (and S2/S4) never conduct together (no vdd -> vck shoot-through).
  Switch gates from kit standard cells (nor2, or2, and2, nand2).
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
