# ring_oscillator (schematic level)

Ports `vdd vss en out`. Source: `ring_oscillator.sch`, written by
`cells/clock_source/gen_schematics.py` (one device list for all three clock-source cells;
re-run it after a size change, `tests/test_oscillators.py` fails on a stale .sch).

## Circuit
- Bias (shared design with the relaxation oscillator): threshold-referenced current
  I = Vgs(MNr1)/R, R = 8 x rppd 0.5 x 1000 um (4.2 MOhm), MNr1 0.6/4 um in weak
  inversion (Vgs about 0.21 V at tt) -> I_ref about 50 nA. Two branches (about 100 nA).
  Compensation: 37 fF MIM on the high-gain node nr (on nb, behind R, it rang).
  Start-up: two one-shot charge kicks at enable (Cst from pb, Cst2 into nr); no static
  start-up current. Disabled: nb = vss, pb = vdd, zero bias current.
- Ring: 5 current-starved stages (starving 0.3/4 um: I_ref/2 per stage), stage 1 a NAND
  with en, a 1.5 x 1.5 um MIM on every node so the delay is set by a MIM, not device
  capacitance. Delay per edge ~ C*Vt/I with I ~ Vgs/R: supply drops out.
- Output: starved buffers (4x, 16x the stage current: each output edge 4x faster than its
  input, the crossing current of a slow ramp stays bounded), then one inverter; a PMOS
  holds the buffer input when disabled (the idle oscillator in clock_source draws nothing).

## Hand figures
Dynamic ring current ~ N*C*V*f = 5 x ~5 fF x 1.2 V x 1 MHz = 30 nA; bias 2 x 50 nA;
buffers ~50 nA: about 190 nA at tt. Measured 189 nA.

## Measured (schematic, `make spec QUICK=1` corners; bench `bench_freq.spice`)
| corner | f (MHz) | I (nA) | duty at out |
|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 0.905 | 189 | 49.9 % |
| ss/wcs/wcs 85 C 1.08 V | 0.811 | 144 | 33.1 % |
| ff/bcs/bcs -40 C 1.32 V | 1.186 | 275 | 53.6 % |
| ss/wcs/wcs -40 C 1.08 V (dev run) | 1.186 | 190 | 48.5 % |
| ff/bcs/bcs 85 C 1.32 V (dev run) | **0.507 (FAIL)** | 293 | 45.8 % |

Limits: 0.65-1.35 MHz, <= 300 nA. Current margin at ff/-40/1.32: 25 nA.
Monte Carlo (MOS+CAP+RES mismatch, tt, seeds 6000-6004, short form): mean 0.876 MHz,
sigma 0.014 MHz, min 0.856, max 0.894. The 30-seed full form is in `make spec`.

## Known shortfalls (diagnosed, not hidden)
- **ff, 85 C**: the threshold-referenced bias loses its operating point: MNr1's Vgs at
  the design current falls below I*R (low Vth, hot), the loop gain drops below one and nb
  decays towards leakage; the ring slows to 0.5 MHz. A longer/narrower MNr1 (more Vgs)
  with re-ratioed starving mirrors is the fix; a first try (MNr1 0.6/10, starving 0.3/10)
  broke oscillation elsewhere and was backed out for lack of time.
- **Duty at ss, 85 C, 1.08 V: 33 %**: the trip points of the starved buffers (NMOS vs
  PMOS threshold from the rails) differ most there; the clock_source duty row fails for
  sel=0 at that corner.
- Current margin is thin (25 nA at ff/-40/1.32).
- Layout (issue item 6): not done.
- Area: the 4.2 MOhm rppd is 8 mm of 0.5 um poly (~4000 um2 with spacing).
