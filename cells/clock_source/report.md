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
