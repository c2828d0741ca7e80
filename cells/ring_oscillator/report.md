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

## Session 5: PTAT bias designed, not landed (patch kept: `../clock_source/ptat_bias_not_landed.patch`)
A redesign of the shared bias was made and measured in a separate clone; it is **not** on
main, because it makes `tests/test_pex_blocks.py::test_oscillators_pex` fail and the ring's
duty fails at two hot corners. `git apply` the patch, re-run
`cells/clock_source/gen_schematics.py`, and the figures below come back from the oscillators
bench (`coxpump.sim.benches.oscillators`, short-form settings, scratch corner list).
What was found (scratch decks, each from a simulation):
1. I = Vgs(MNr1)/R halves from -40 C to 85 C (bias alone, 1.32 V): ff/bcs 58.7 -> 28.1 nA,
   tt 66.2 -> 41.8, fs 58.9 -> 33.0, sf 73.5 -> 50.2; rppd moves only +2 %.
2. At a forced current the ring's frequency falls 12-19 % from -40 C to 85 C and falls with
   supply (tt: 0.949/0.813/0.710 MHz at 1.08/1.2/1.32 V): the bias must rise with temperature.
3. The 320 nA at ff/85 C was mostly the unstarved output inverter's crossing current
   (95-130 nA on slow edges), not leakage (the disabled cell leaks 7.5 nA there).
4. Mirror outputs of a different width from the reference (0.3 vs 0.72 um) move their ratio
   with the corner in weak inversion (1.75 at ff/-40 C, 2.5 at ss/-40 C); equal 0.3 um
   fingers hold 2.0.
Change in the patch: a weak-inversion beta multiplier (I = n*Ut*ln6/R, PTAT, same rppd),
all PMOS mirror outputs as 0.3 um fingers, starving NMOS from their own diode, start-up caps
10 x 10 um, ring inputs and the enable inverter at L = 0.3 um, output inverter starved (16x),
b1 NMOS 3x / PMOS 1.5x, relaxation caps 3.15 um.

| corner | ring f / I / duty (patch) | ring f / I (main) | relax f / I / duty (patch) | relax f / I (main) |
|---|---|---|---|---|
| tt 27 C 1.2 V | 1.012 / 166 / 46.6 | 0.990 / 194 | 1.034 / 192 / 49.0 | 0.848 / 211 |
| ff/bcs 85 C 1.32 V | 1.032 / 260 / 49.5 | **0.604** / 291 | 0.974 / 287 / 49.0 | **0.623** / 298 |
| tt 85 C 1.32 V | 0.989 / 208 / **44.5** | **0.644** / 200 | 1.046 / 247 / 48.7 | **0.576** / 201 |
| fs 85 C 1.32 V | 0.960 / 205 / 47.0 | **0.538** / 180 | 1.019 / 232 / 49.1 | **0.614** / 174 |
| sf 85 C 1.32 V | 1.046 / 219 / **43.3** | 0.710 / 217 | 1.063 / 278 / 48.4 | **0.589** / 237 |
| sf 85 C 1.08 V | 1.301 / 196 / 46.1 | - | 1.327 / 232 / 49.4 | - |
| ff/bcs -40 C 1.32 V | 0.804 / 152 / 53.3 | 1.317 / 286 | 0.783 / 178 / 48.5 | 1.153 / 277 |
| ss/wcs 85 C 1.08 V | 1.215 / 159 / 47.2 | 0.870 / 154 | 1.286 / 172 / 49.9 | 0.823 / 168 |
| ss/wcs -40 C 1.08 V | 1.015 / 109 / 49.1 | 1.229 / 192 | 0.967 / 117 / 50.7 | 1.205 / 212 |

(f in MHz, I in nA, duty in % at clock_source's clk.) Patch: DRC 0 / LVS match for
ring_oscillator, relaxation_oscillator, clock_source, coxpump_top; test_oscillators and
test_blocks_oscillators pass; the starving-mirror fault is caught (3.342 MHz). Short-form MC
(seeds 6000-6004): ring 1.046 MHz sigma 0.032, relaxation 1.065 sigma 0.027 (was 0.101).
Why not landed:
- **Extraction merges fingers**: the kit LVS deck reports a 2-finger 0.6 um PMOS as one
  w=0.6u device and `coxpump/verify/pex.py` writes it with ng=1, which brings back the ratio
  error of finding 4: extracted devices run 8 % slow (ring 0.929 against 1.012 MHz; relax
  0.952 against 1.034), over test_oscillators_pex's 5 % tolerance. The fix belongs in the
  extraction (carry the finger count from the LVS cross-reference), not in the test.
- **Ring duty** at tt/85 C/1.32 V 44.5 % and sf/85 C/1.32 V 43.3 % (limit 45): b1's trip point
  follows the process by about 10 % of duty; no b1 ratio of six tried fits every corner.
  Next step: an output stage whose duty does not rest on one inverter's trip.

**Open on main too (pex view, found while checking the patch):** with wiring capacitance the
main design's ring runs at 0.477 MHz at typical (devices only 0.972, schematic 0.990): the
pex view fails the frequency row (limit 0.65 MHz). `make spec VIEW=pex` is not part of CI;
the oscillators need resizing for the extracted node capacitance (issue 6).
