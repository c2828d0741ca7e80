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
- Output: starved buffers (4x, 16x the stage current: each output edge 4x faster than its
  input, the crossing current of a slow ramp stays bounded), then one inverter; a PMOS
  holds the buffer input when disabled (the idle oscillator in clock_source draws nothing).

## Hand figures
Dynamic ring current ~ N*C*V*f = 5 x ~5 fF x 1.2 V x 1 MHz = 30 nA; bias 2 x 50 nA;
buffers ~50 nA: about 190 nA at tt. Measured 189 nA.

## Measured (schematic; bench `bench_freq.spice`, 5 fF load; short form = `make spec QUICK=1`)
| corner | f (MHz) | I (nA) | duty at clk (clock_source, sel=0) |
|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 0.984 | 192 | 53.9 % |
| ss/wcs/wcs 85 C 1.08 V | 0.876 | 155 | 46.0 % |
| ff/bcs/bcs -40 C 1.32 V | 1.312 | 271 | **58.3 % (FAIL)** |
| ss/wcs/wcs -40 C 1.08 V (dev run) | 1.227 | 192 | (48.8 % at out) |
| ff/bcs/bcs 85 C 1.32 V (dev run) | **0.603 (FAIL)** | **320 (FAIL)** | (59.7 % at out) |

Limits: 0.65-1.35 MHz (margin at ff/-40/1.32: 0.038 MHz), <= 300 nA (margin 29 nA there).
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
- **Duty at ff, -40 C: 58 %** (tt 54 %): the high time of the output is longer than the
  low time; shifting b1's PMOS input trip did not move it, so the skew comes from the ring
  itself (NMOS vs PMOS trip of the starved stages). Not solved. A divide-by-two would fix
  the duty but halve the pump clock (or double the oscillator's dynamic current).
- Current margin is thin (29 nA at ff/-40/1.32).
- Layout (issue item 6): not done.
- Area: the 4.2 MOhm rppd is 8 mm of 0.5 um poly (~4000 um2 with spacing).
