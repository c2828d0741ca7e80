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
  device_voltage_margin:
    reason: >-
      Start-up bench, short form: -0.016 V (tt, 1.2 V) and -0.153 V (ff -40C 1.32 V), +0.108 V
      (ss 85C 1.08 V). The worst pair is the reducer's flying-capacitor top plate to ground
      (xckar.t2: 1.52 V at tt, 1.65 V at ff) against the 1.5 V lv limit (drain-bulk of MS3n,
      drain of MS1), at 49.00 us exactly: the clock edge on which reduction starts. In
      transparency each flying cap sits charged to VDD (top at VDD, bottom at 0); the first
      reduction phase ties the bottom to vck (still at VDD), so the top is kicked toward 2 VDD
      until charge sharing with vck pulls it down. Fix in view: precharge the flying caps to
      VDD/2 (or hold the bottom plate at vss for the first phase) when ckar_en rises.
  vce_state11:
    reason: >-
      77.5 % at ss/wcs/wcs 85C 1.08 V (limit 80 %; tt 90.4 %, ff -40C 85.1 %): the state-11
      load line there has Voc 3.02 V (93 % of 3 VDD) and Rout 2.55 MOhm against the hand
      2.4 MOhm, so 0.2 uA costs 0.51 V. At a 0.54 V clock amplitude the slow, hot switches
      of the stages and the reducer no longer settle and leak: the output impedance grows.
      Fix in view: lower-Vt / wider reducer switches or a larger C_CKAR (milestone 1's
      trade-off table: 20 pF gives 89.5 % at hand level, costing the power ratio).
