# clock_source (schematic level)

Ports `vdd vss en sel clk` (sel low: ring, high: relaxation). Contains both oscillators
(hierarchical instances of their symbols), an enable split (en & !sel, en & sel: only the
selected oscillator runs and draws current), a NAND-NAND selector and a two-inverter
driver for the pump's clock input. `gen_schematics.py` here writes all three schematics.

Not here: the pump's two non-overlapping phases. The fixed port list has one clock output,
so the phase generator belongs to the pump side (charge_pump's `clk` input).
No divide-by-two: the pump needs about 1 MHz and the oscillators run at about 1 MHz, so
the duty cycle is the oscillators' own (ring: symmetric starving; relaxation: symmetric
halves).

## Measured duty at clk (bench `bench_duty.spice`, 20 fF load)
| corner | sel=0 (ring) | sel=1 (relaxation) |
|---|---|---|
| tt/typ/typ 27 C 1.2 V | 49.2 % | 50.0 % |
| ss/wcs/wcs 85 C 1.08 V | 48.7 % | 50.2 % |
| ff/bcs/bcs -40 C 1.32 V | 52.5 % | 49.8 % |

Limit 45-55 % (worst margin 2.5 %). Session 3's 58.3 % at ff/-40 C came from the ring's
first buffer, now re-ratioed; window opens at 6 us (see ring_oscillator/report.md).
A divide-by-two would make the duty exact but halve the clock, which breaks the pump's
rise-time budget; a 2 MHz core plus divider does not fit 300 nA.

Layout: `coxpump/blocks/clock_source.py` (DRC 0, LVS match, session 4 re-checked).

## Antenna rules (issue 14)
`make drc` now runs the kit's antenna deck on every cell. Before: ring_oscillator 39
(Ant.b_Metal3 3, Metal4..TopMetal2 9 each), relaxation_oscillator 60, clock_source 50,
coxpump_top 50 (inside clock_source); every other cell 0. Every violating gate was a
minimum gate (0.0195 um2) on an input port that reaches only gates, no diffusion
(`has_diode` 0): `en` of the ring (9 gates) and of the relaxation oscillator (12),
`en` and `sel` of clock_source. Their Metal3 channel tracks run to the spine column
right of the rows and the Metal4 spine spans the rows: cumulative Metal1..Metal3/4
201-1191 x the gate area against 200 (one `sel` track alone: 1125 x). The MIM top plates
(TopMetal1) sit on nodes that reach an NMOS and a PMOS drain (about 0.10 um2 each,
0.20 together: more than the 0.16 the deck asks), so they count as protected.

Drawn: the kit's antenna diode `dpantenna`, 0.48 x 0.48 um (0.2304 um2, the PCell's
smallest; Ant.g asks > 0.16), p+ on the port in its own n-well tied to vdd, one per port
(ring, relaxation: `en`; clock_source: `en`, `sel`, plus the two of its oscillators on
`en_ring`, `en_relax`), placed by the row builder next to the enable inverter. About
0.26 fF on a static enable line; none on a ring node. The n+ `dantenna` was tried first:
its ngspice model (darea: transit time with series resistance and soft breakdown)
holds the transient to steps of a few ps from 85 C up (a lone diode on a 1 ns edge:
1 ns of simulated time per minute; the ring's ss/85 C run did not pass its enable edge).
Run time of the kit's DRC (run_drc.py, same GDS, without -> with --antenna): ring 12.7 ->
17.5 s, relaxation 15.0 -> 17.1 s, clock_source 16.7 -> 18.6 s, coxpump_top tile (with
density) 29.8 -> 35.8 s; the antenna deck alone takes 2.2-5.2 s on any cell.
After: DRC 0 and LVS match on all 13 cells; LVS compares the diode (A, P at 1 %): a
0.5 um wide schematic diode or none is a mismatch.

Oscillator bench, short form, schematic view, before -> after:

| row | tt/typ/typ 27 C 1.2 V | ss/wcs/wcs 85 C 1.08 V | ff/bcs/bcs -40 C 1.32 V |
|---|---|---|---|
| ring f (MHz) | 0.9897 -> 0.9897 | 0.8698 -> 0.8699 | 1.3174 -> 1.3174 |
| ring I (nA) | 194.1 -> 194.1 | 153.6 -> 154.2 | 285.5 -> 285.9 |
| relaxation f (MHz) | 0.8482 -> 0.8479 | 0.8235 -> 0.8234 | 1.1528 -> 1.1543 |
| relaxation I (nA) | 210.7 -> 211.7 | 168.2 -> 168.5 | 277.0 -> 284.5 |
| duty sel=0 (%) | 49.17 -> 49.15 | 48.69 -> 48.69 | 52.46 -> 52.45 |
| duty sel=1 (%) | 49.99 -> 50.00 | 50.20 -> 50.18 | 49.80 -> 50.00 |

Monte Carlo (5 seeds): ring within 0.003 %, relaxation within 0.06 %. The relaxation
current at ff (+2.7 %) is the time grid, not the diode: the diode carries 0.02 nA, the
bias nodes move < 0.1 mV, a passive RC probe on `en` instead of the diode moves the same
figure by -0.7 % (4 ns) and +2.0 % (1 ns), and the figure itself reads 277 nA at 4 ns and
297 nA at 0.25 ns without any change. Relaxation seed 6003 aborted in ngspice at the 4 ns
step with the diode in (completes at 2, 3 and 5 ns, 0.979-0.980 MHz): the bench now runs
an aborted transient once more at half the step (0.9794 MHz).

Open: the kit deck counts a protection diode anywhere on the net (`has_diode` is taken
on the full net) while it counts each layer's metal on the net as joined up to that
layer. Read per layer (a diode counts only once joined), Metal3 partial nets that join
their drains or the diode only through the Metal4 spine pass 200 x: 9 gates in the ring,
15 in the relaxation oscillator, 38 in clock_source (analysis script, not the sign-off).
A router change would remove them (joining a net's stubs to its diffusion below Metal4,
or the long horizontal runs on Metal5 over the rows).
