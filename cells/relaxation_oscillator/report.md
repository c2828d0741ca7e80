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
| corner | f (MHz) | I (nA) | duty |
|---|---|---|---|
| tt/typ/typ 27 C 1.2 V | 0.789 | 211 | 49.0 % |
| ss/wcs/wcs 85 C 1.08 V | 0.771 | 159 | 44.4 % |
| ff/bcs/bcs -40 C 1.32 V | 0.941 | 290 | 49.9 % |
| ss/wcs/wcs -40 C 1.08 V (dev run) | 1.188 | 210 | 50.2 % |
| ff/bcs/bcs 85 C 1.32 V (dev run) | **no oscillation (FAIL)** | | |

Limits 0.65-1.35 MHz, <= 300 nA: current margin at ff/-40/1.32 is 10 nA.
Monte Carlo (tt, seeds 6000-6004): mean 0.763 MHz, sigma 0.024 MHz, min 0.732, max 0.795.

## Known shortfalls
- ff, 85 C: the bias collapses as in the ring (see its report); no oscillation.
- Duty 44 % at ss/85/1.08 (clock_source duty row fails there for sel=1).
- Current margin 10 nA at ff/-40/1.32.
- Layout not done.
