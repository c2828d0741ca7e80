# Open shortfalls: measured, diagnosed, not yet fixed. `make test` (spec --known) lets
# exactly these rows fail and nothing else; a row listed here that passes everywhere
# fails the run until it is removed. The limits are untouched (spec/coxpump.yaml) and the
# report still prints FAIL with the margin. Each entry: the cause found and the fix in view.
shortfalls:
  input_power_ratio:
    reason: >-
      0.772 at ss/wcs/wcs 85C 1.08 V (limit 0.7; typical 0.697 and ff -40C 1.32 V 0.664 pass).
      Supply split at ss (nW, bench power_breakdown): state 00 drivers 613, clock logic 121,
      reducer cells 68, counter 4 (total 798); state 11 drivers 186, reducer cells 214, clock
      logic 185, reducer switches 20 (616). State 11 saves 427 nW on the drivers but adds 146 nW
      in the reducer's switch-gate cells, 64 nW of clock gating for stages 1-2 (supplied from VDD)
      and 20 nW of reducer conduction; at ss, hot and 1.08 V the drivers' crossing and reversion
      currents (which grow faster than Vck squared) are small, so this fixed digital overhead
      weighs more. Fix in view: the stage 1-2 clock gating supplied from vck (milestone 1's plan;
      its cells need their own row in the layout), or the reducer clocked at f/2 (halves its
      cells' power, doubles its output resistance: VCE11 at ss has 2.9 points of margin).
  osc_duty:
    reason: >-
      Ring oscillator clock duty 58.3 % at ff -40C 1.32 V (limit 45-55 %): the starved
      stages' NMOS and PMOS trip points differ at that corner and skew the ring itself.
      Fix in view: a divide-by-two duty stage with the ring at 2 MHz, within the current
      budget only after the bias is reworked (cells/ring_oscillator/report.md).
