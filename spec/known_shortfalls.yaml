# Open shortfalls: measured, diagnosed, not yet fixed. `make test` (spec --known) lets
# exactly these rows fail and nothing else; a row listed here that passes everywhere
# fails the run until it is removed. The limits are untouched (spec/coxpump.yaml) and the
# report still prints FAIL with the margin. Each entry: the cause found and the fix in view.
shortfalls:
  input_power_ratio:
    reason: >-
      P11/P00 at no load measures 0.85 (tt), 0.86 (ff -40C), 1.35 (ss 85C) against 0.7.
      The switching loss that state 11 saves is only 0.1-0.3 uW with this kit's small
      MIM bottom-plate ratio (alphaB 0.007-0.010, milestone 1), while state 11 adds the
      reducer's logic and switch gates, twice the driver count and, hot, leakage through
      the bypass switch Ma. Fix in view: reducer logic from Vck, smaller reducer
      switches, longer-L Ma (cells/charge_pump/report.md).
  osc_duty:
    reason: >-
      Ring oscillator clock duty 58.3 % at ff -40C 1.32 V (limit 45-55 %): the starved
      stages' NMOS and PMOS trip points differ at that corner and skew the ring itself.
      Fix in view: a divide-by-two duty stage with the ring at 2 MHz, within the current
      budget only after the bias is reworked (cells/ring_oscillator/report.md).
