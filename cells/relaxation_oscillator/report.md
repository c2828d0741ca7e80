# relaxation_oscillator (schematic level)

Ports `vdd vss en out`. Source: `relaxation_oscillator.sch`, written by
`cells/clock_source/gen_schematics.py`.

## Circuit
- Same threshold-referenced bias as ring_oscillator (I_ref = Vgs/R, about 50 nA).
- Two 3 x 3 um MIM capacitors (~14 fF each) charged in turn by an I_ref/2 PMOS source.
  The capacitor not charging is held at vss, so each half period starts from zero.
- Comparator per capacitor: a starved inverter whose input devices are as long as the
  reference's MNr1 (4 um), so its trip voltage tracks the Vgs that sets the current
  (period ~ 2*C*Vtrip/I ~ 2*R*C); then 4x and 16x starved sharpeners.
- NAND SR latch; en low forces q=1, qb=0 (latch inputs held high while disabled). The
  switches are driven through two inverters: a latch output part-way must not discharge
  the capacitor before the latch regenerates (it found a DC balance at ff, -40 C).
- Output duty ~50 % by symmetry of the two halves.

## Measured (schematic; bench `bench_freq.spice`)
| corner | f (MHz) | I (nA) | duty at clk (sel=1) |
|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 0.848 | 212 | 49.8 % |
| ss/wcs/wcs 85 C 1.08 V | 0.831 | 169 | 48.0 % |
| ff/bcs/bcs -40 C 1.32 V | 1.154 | 276 | 50.0 % |
| ss/wcs/wcs -40 C 1.08 V (dev run) | 1.204 | 212 | (50.1 % at out) |
| ff/bcs/bcs 85 C 1.32 V (dev run) | **0.637 (FAIL, -0.013)** | **305 (FAIL, +5)** | (50.8 % at out) |

Limits 0.65-1.35 MHz, <= 300 nA: current margin at ff/-40/1.32 is 24 nA.
Monte Carlo (tt, seeds 6000-6004, short form): mean 0.838 MHz, **sigma 0.101 MHz**, min
0.759, max 0.983. The spread is the comparators' trip mismatch: 0.15/4 um input devices in
weak inversion (sigma Vt of tens of mV against a ~0.3 V trip). Larger input devices (more
gate area on the capacitor node, so a smaller MIM) are the fix; not done.

## Known shortfalls
- ff, 85 C: 0.637 MHz and 305 nA (bias near its limit, leakage; see the ring's report).
- Monte Carlo sigma 12 % of the mean: 30 seeds may reach below 0.65 MHz.
- Before the idle states of the comparator chains were preset, both comparators fired
  together at enable (their starved nodes float while disabled) and left the latch
  metastable at ff/-40; fixed by MPf/MPfx/MNfy.
- Layout not done.
