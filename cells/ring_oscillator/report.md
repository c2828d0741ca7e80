# ring_oscillator (schematic level)

Ports `vdd vss en out`. Source: `ring_oscillator.sch`, written by
`cells/clock_source/gen_schematics.py` (one device list for all three clock-source cells;
re-run it after a size change, `tests/test_oscillators.py` fails on a stale .sch).

## Circuit
- Bias (shared design with the relaxation oscillator): threshold-referenced current
  I = Vgs(MNr1)/R, R = 8 x rppd 0.5 x 1100 um (4.6 MOhm), MNr1 0.3/4 um in weak
  inversion (Vgs about 0.23 V at tt) -> I_ref about 50 nA. Two branches (about 100 nA).
  MNr1 was 0.6/4 first: at ff, 85 C its Vgs fell below I*R and the loop died.
  Compensation: 37 fF MIM on the high-gain node nr (on nb, behind R, it rang).
  Start-up: two one-shot charge kicks at enable (Cst from pb, Cst2 into nr); no static
  start-up current. Disabled: nb = vss, pb = vdd, zero bias current.
- Ring: 5 current-starved stages (starving NMOS 0.15/4, PMOS 0.3/4 um: I_ref/2 per stage), stage 1 a NAND
  with en, a 1.5 x 1.5 um MIM on every node so the delay is set by a MIM, not device
  capacitance. Delay per edge ~ C*Vt/I with I ~ Vgs/R: supply drops out.
- Output: starved buffers (b1: NMOS 3x / PMOS 2x, b2: 16x the stage current: each output
  edge faster than its input, the crossing current of a slow ramp stays bounded), then one
  inverter; a PMOS
  holds the buffer input when disabled (the idle oscillator in clock_source draws nothing).

## Hand figures
Dynamic ring current ~ N*C*V*f = 5 x ~5 fF x 1.2 V x 1 MHz = 30 nA; bias 2 x 50 nA;
buffers ~50 nA: about 190 nA at tt. Measured 189 nA.

## Duty cycle: cause found and fixed (session 4)
The earlier diagnosis (skew in the ring itself) was wrong. Probing every node
(scratch deck, 4 ns step, window 3-9 us) showed the ring nodes at 47-49 % at every corner
tried; the skew was made in the first buffer b1 alone (x3 47.2 % -> xb1 59.2 % at
ff/-40 C/1.32 V; b2 and the output inverter only invert it). A starved inverter on a slow
ramp trips near the threshold of the input device that leaves last, and which one that is
depends on which starving current is larger: with PMOS and NMOS both at 4x the stage current,
b1 tripped high. Sweep of b1's multiples (NMOS, PMOS), duty at the ring's output:

| b1 (n, p) | tt | ff/-40/1.32 | fs/-40/1.32 | ss/85/1.08 | ss/-40/1.08 | sf/85/1.08 | tt/85/1.32 | I ff/-40 |
|---|---|---|---|---|---|---|---|---|
| 4, 4 (was) | 54.1 | 58.2 | 56.1 | 51.5 | 48.8 | 52.6 | 59.6 | 273 nA |
| 4, 2 | 46.8 | 49.6 | 49.0 | 48.9 | 48.3 | 47.5 | 53.7 | 307 nA |
| 4, 3 | 50.6 | 54.8 | 53.4 | 50.4 | 48.6 | 50.1 | 56.6 | 286 nA |
| 6, 3 | 47.0 | 49.5 | 49.1 | 49.5 | 48.4 | 46.8 | 53.8 | 300 nA |
| **3, 2 (now)** | 49.3 | 52.4 | 51.7 | 49.8 | 48.5 | 49.9 | 55.8 | 288 nA |

A divide-by-two (ring at 2 MHz, static master-slave toggle) was tried first and dropped:
the ring only reached 1.45x with the smallest MIM (1.14 um, device capacitance dominates),
and at the wider starving devices it needed the supply current at ff/-40 C rose to 338 nA
(> 300 nA); its static latches also flipped numerically under gear at 1-4 ns steps (correct
at 0.2 ns or reltol 1e-4, which costs 4 min a run).

Bench window: the measurement now opens at 6 us after the start of the run (was 3 us).
After enable the bias loop settles over several periods: at ss/85 C/1.08 V the first periods
were 1.42, 1.06, 1.13, 1.17, 1.13, 1.16 us with single-period duties 38-53 % before 5 us and
48 % after; the old window caught one of those (44.1 % read with the new b1, 46.0 % with the
old). Start-up is its own figure (t_start).

## Measured (schematic; bench `bench_freq.spice`, 5 fF load; short form = `make spec QUICK=1`)
| corner | f (MHz) | I (nA) | duty at clk (clock_source, sel=0) |
|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 0.990 | 194 | 49.2 % |
| ss/wcs/wcs 85 C 1.08 V | 0.870 | 154 | 48.7 % |
| ff/bcs/bcs -40 C 1.32 V | 1.317 | 285 | 52.5 % |
| ss/wcs/wcs -40 C 1.08 V (dev run) | 1.227 | 192 | (48.8 % at out) |
| ff/bcs/bcs 85 C 1.32 V (dev run) | **0.603 (FAIL)** | **320 (FAIL)** | (59.7 % at out) |

Limits: 0.65-1.35 MHz (margin at ff/-40/1.32: 0.033 MHz), <= 300 nA (margin 15 nA there),
duty 45-55 % (worst margin 2.5 % at ff/-40/1.32). Short-form MC (seeds 6000-6004, new window):
mean 0.952 MHz, sigma 0.022, min 0.919, max 0.977. The rows above the new table are from
`make spec QUICK=1`'s oscillators bench (session 4); the dev-run rows below are session 2's.
Monte Carlo (MOS+CAP+RES mismatch sections, tt, seeds 6000-6004, short form): mean
0.945 MHz, sigma 0.023 MHz, min 0.911, max 0.971. Full form (seeds 6000-6029, 2 ns step):
21 of 30 seeds finished before the deadline on the loaded machine: mean 0.972 MHz, sigma
0.055 MHz, min 0.894, max 1.079, all inside 0.65-1.35 (worst margin 0.244 MHz). The
relaxation oscillator's 30 seeds were not reached.
The full form (135 corners) was started but could not finish on the shared machine before
the deadline; the two dev-run corners above are the known worst ones.
Run time: short form of the whole oscillators bench (22 runs) 61 s with 2 jobs.

## Known shortfalls (diagnosed, not hidden)
- **ff, 85 C: 0.60 MHz and 320 nA.** The reference there sits close to where the
  Vgs/R loop loses its operating point (low Vth, hot: Vgs(MNr1) near I*R) and the
  leakage of the minimum-length devices (ring inputs, buffers, logic) adds current that
  does not scale with the bias. With MNr1 0.6/4 the bias died outright (0.5 MHz); 0.3/4
  keeps it but not enough. Next steps: MNr1 longer (more Vgs) with the starving mirrors
  re-ratioed, and the ring/buffer input devices at L >= 0.3 um against leakage.
- **Hot corners: the bias collapses.** Seen again in session 4's sweep: at ff/bcs/bcs
  85 C/1.32 V the ring's period grows cycle by cycle (100 ns -> 2.3 us within 5 us) and the
  output stalls mid-rail; tt/85 C/1.32 V runs at 0.64-0.65 MHz (limit 0.65) with duty 55.8 %.
  The threshold-referenced current I = Vgs/R falls with temperature (Vth's -1..-2 mV/K on a
  0.23 V Vgs) and at ff it loses its operating point. The full form will fail these corners;
  the fix is a bias with a flatter temperature law (PTAT + CTAT sum, or a beta multiplier),
  not done.
- Current margin is thin (15 nA at ff/-40/1.32).
- Area: the 4.2 MOhm rppd is 8 mm of 0.5 um poly (~4000 um2 with spacing).
