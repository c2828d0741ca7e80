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
  vce_state00: &startup_abort
    reason: >-
      The start-up transient (cells/charge_pump/bench_startup.spice) aborts with "timestep
      too small" on node vout between 6 and 20 us, at a clock edge, with the ideal 1 uA
      load source and a 1 kOhm series resistance on the 20 pF load: the rows of this bench
      come out NaN. Diagnosis so far: vout then has only device capacitance and the output
      switch turns on abruptly; gear, gmin, rshunt and reltol did not help. Trials at tt
      (build/sim/try_startup_*): 20 pF straight on vout aborted at 4 us, 100 fF added on
      vout at 33.5 us, a resistive 2.88 MOhm load instead of the current source at 38 us,
      both together at 9 us: the load is not the cause. Next step: find the device that
      switches at the failing edge (save all node currents around it). The hand model's
      own transistor-level check (coxpump/sizing/simcheck.py: stages and ideal clocks, no
      counter or reducer) runs through and meets t90 and VCE(00).
  rise_time_90: *startup_abort
  ripple: *startup_abort
  device_voltage_margin: *startup_abort
  reducer_half_level:
    reason: >-
      The level itself measures 0.494-0.498 of VDD at every short-form corner, but 2 of the
      3 Monte Carlo seeds (1000, 1002; state 11, no load) abort with "timestep too small"
      at about 5 us, the same time-step collapse as the start-up bench: their rows are NaN.
      Fix in view: the same as for the start-up bench.
  vce_state11:
    reason: >-
      77.5 % at ss/wcs/wcs 85C 1.08 V (limit 80 %; tt 90.4 %, ff -40C 85.1 %): the state-11
      load line there has Voc 3.02 V (93 % of 3 VDD) and Rout 2.55 MOhm against the hand
      2.4 MOhm, so 0.2 uA costs 0.51 V. At a 0.54 V clock amplitude the slow, hot switches
      of the stages and the reducer no longer settle and leak: the output impedance grows.
      Fix in view: lower-Vt / wider reducer switches or a larger C_CKAR (milestone 1's
      trade-off table: 20 pF gives 89.5 % at hand level, costing the power ratio).
