# The one list of what is not met or not built (format: coxpump/spec/shortfalls.py): every
# figure that fails (kind fails), every item of the statement of work not yet built (kind
# not_built; spec/sow_items.yaml maps each item to what shows it or to its entry here) and
# what analysis and three recorded attempts show out of reach (kind out_of_reach). It is
# empty only when everything is built and met; `make release-check` fails while it holds an
# entry that is not out of reach.
# `make test` (spec --known) lets a listed row fail only at a listed corner of the listed
# view, and no worse than the listed value by more than `noise`; anything else fails, and so
# does a listed corner that passes now (remove it). The limits are the statement of work's
# (spec/coxpump.yaml) and the report still prints FAIL with the margin. `make test` prints
# this list at its end on every run (python -m coxpump.spec.shortfalls).
shortfalls:
  device_voltage_margin:
    kind: fails
    view: schematic
    corners:
      "ss/bcs/bcs -40C 1.32V": -0.0959
      "sf/bcs/bcs -40C 1.32V": -0.0617
      "ff/bcs/bcs -40C 1.32V": -0.0402
    noise: 0.005
    noise_source: >-
      start-up bench at the stress corner (session 8): 10 ns against 5 ns steps 0.65 mV, trap
      against the backward-Euler fallback 2.1 mV, the same circuit netlisted with and without
      R1 (an ntap1 to an open node, session 7) 4.9 mV; short form against full form at
      ff/bcs/bcs -40C 1.32V 2.2 mV (session 9)
    cause: >-
      Stage 4's cross-coupled PMOS (nb to vout) sees more than 1.5 V on the 00 -> 11 edge at
      cold, high supply. vout holds the state-00 level on 20 pF while n3 drops toward
      n2 + VDD/2 (n2 released from VDD by the bypass switch, vck halved on the same edge), so
      vout minus stage 4's low flying node exceeds the lv limit for a few periods. Since
      session 8 the start-up bench powers up from a discharged output (the statement of work's start-up):
      stages 1-2, idle in state 00, keep what the power-up left them (n1 0.37 V instead of
      1.2 V at the switch), which deepens the edge: ff -40 C 1.32 V went from +0.029 to
      -0.040 V, the stress corner from -0.093 to -0.096 V (cells/charge_pump/report.md,
      session 8). Scan of the {bcs, -40 C, 1.32 V} corners from the old start: ss -0.098,
      fs -0.070, tt -0.041, sf +0.005, ff +0.025 V; the full form of session 9 (from the
      discharged start): ss -0.096, fs -0.075, tt -0.063, ff -0.042 V, sf no figure (its long
      start-up aborts; the short form reads -0.062 V). Tried and dropped: entering reduction one
      to two periods late (stage 3 then saw 1.69 V at ff); a slow release of the reducer's MT
      (-0.169 V); stages 1-3 kept on vdd for a few periods (-0.21 to -0.41 V); diode clamps
      (leak 0.75-2 uA at ff). Fix in view (session 5, scratch netlist, measured from the old
      start, to be re-measured): 16 pF cap_cmim from vck to vss (vck falls over two periods)
      and Ma doubled (20u ng=8): +0.044 to +0.050 V over ss/fs/tt/sf/ff bcs -40 C 1.32 V,
      power ratio 0.603 tt / 0.626 ss; needs its layout (about 10,700 um2 of MIM), DRC/LVS and
      the full corner form (the pump issue).
  vce_state11_hold:
    kind: fails
    view: schematic
    corners:
      "tt/wcs/wcs -40C 1.08V": .nan
    noise: 0
    noise_source: >-
      no figure to spread: the operating point fails at once under each of the three settings,
      in the short form as in the full form (session 9)
    cause: >-
      No figure: at the cold, low-supply corners of the full form (tt/wcs/wcs -40 C 1.08 V,
      ss/typ/typ 27 C 1.08 V, sf/bcs/bcs -40 C 1.32 V, sf/wcs/wcs -40 C 1.08 V) the DC operating
      point of state 11 (pins set, clock low) does not converge under any numerical setting
      (gear-2, trap, backward Euler; with the hand estimate as .ic, as .nodeset or without it;
      rshunt in place), so neither the held-state runs nor the load-line points start. A uic
      start was tried and dropped: it left the pump in another state (3 nA at a load-line
      point, 1.5 uW in state 11). The start-up bench, which powers up from 0 V, runs at these
      corners and reads state 11 low at the hold load 90 us after the switch: v11 2.198 V
      (67.8 % of 3 VDD) at tt/wcs/wcs -40 C 1.08 V, 2.172 V at ss/typ/typ 27 C 1.08 V, 2.010 V at
      sf/wcs/wcs -40 C 1.08 V (typical 3.087 V); at fs/wcs/wcs -40 C 1.08 V the held state 11
      draws 91 nW with vout drifting down: the halved clock does not drive the stage switches
      at cold, low supply. The full form of session 9 (docs/spec_report_full.md, where this
      figure was the row vce_state11) also read 79.1 % at sf/typ/typ 27 C 1.08 V, a corner
      outside the short form (entry full_form_since_restored); with 10 us load-line points
      through 10 ohm (session 10): 73.2 % at sf/typ/typ 27 C 1.08 V and 78.1 % at fs/typ/typ
      27 C 1.08 V (both fail), 87.5 % at fs/wcs/wcs 85 C 1.08 V. The pump issue (18) sizes state
      11 for every corner.
  input_power_ratio_noload:
    kind: fails
    view: schematic
    corners:
      "tt/wcs/wcs -40C 1.08V": .nan
    noise: 0
    noise_source: >-
      no figure to spread: the operating point fails at once under each of the three settings,
      in the short form as in the full form (session 9)
    cause: >-
      No figure at tt/wcs/wcs -40C 1.08V: state 11's operating point does not converge there
      (see vce_state11_hold), so its power has no settled run; state 00 runs. Same four cold,
      low-supply corners in the full form (cells/charge_pump/report.md, session 9). The full
      form of session 9 (docs/spec_report_full.md, where this figure was the row
      input_power_ratio) also read 0.724 at fs/wcs/wcs 85 C 1.08 V, 0.711 at fs/bcs/bcs -40 C
      1.32 V and 0.755 at fs/typ/typ 27 C 1.08 V, corners outside the short form (entry
      full_form_since_restored), with the 1 kohm bench. With the 10 ohm bench and the forced-point
      search (session 10): 0.728 at sf/typ/typ 27 C 1.08 V (fails), 0.622 at fs/typ/typ 27 C
      1.08 V; no figure at fs/wcs/wcs 85 C 1.08 V (state 11's no-load search aborted).
  reducer_half_level:
    kind: fails
    view: schematic
    corners:
      "tt/wcs/wcs -40C 1.08V": .nan
    noise: 0
    noise_source: >-
      no figure to spread: the operating point fails at once under each of the three settings,
      in the short form as in the full form (session 9)
    cause: >-
      No figure at tt/wcs/wcs -40C 1.08V: the reducer is read in state 11's settled run, whose
      operating point does not converge there (see vce_state11_hold).
  osc_frequency_ring:
    kind: fails
    view: schematic
    corners:
      "ff/wcs/wcs 85C 1.32V": 0.3652
      "sf/bcs/bcs -40C 1.08V": 1.8936
      "tt/typ/typ -40C 1.08V": 1.4869
    noise: 0.015
    noise_source: >-
      short form (4 ns step, 3 periods) against full form (2 ns, 5 periods) at the listed
      corners: 0.0106 MHz at ff/wcs/wcs 85C 1.32V (the ring is unsteady there), 0.0037 and
      0.0016 MHz at the others (session 9)
    cause: >-
      The ring's current comes from a threshold-referenced bias (I = Vgs/R): it falls with
      temperature (Vth's -1..-2 mV/K on a 0.23 V Vgs) and rises as the supply falls, so the
      ring runs slow hot (ff 85 C, where the Vgs/R loop nears its operating-point limit and the
      period grows cycle by cycle) and fast cold at low supply (1.49-1.90 MHz at -40 C 1.08 V).
      Full grid: 39 of 135 corners outside 0.65-1.35 MHz (docs/osc_full_grid.md). Fix in view,
      issue 17: a bias whose current holds over temperature and process (the beta multiplier
      of cells/clock_source/ptat_bias_not_landed.patch held 0.96-1.05 MHz at the hot corners).
  osc_current_ring:
    kind: fails
    view: schematic
    corners:
      "ff/bcs/bcs 27C 1.32V": 302.7
    noise: 5.0
    noise_source: >-
      short form against full form at ff/bcs/bcs 27C 1.32V: 302.7 against 299.5 nA, 3.2 nA
      (session 9); the full form passes there by 0.5 nA
    cause: >-
      The Vgs/R bias current and the ring's crossover current peak at a fast corner and high
      supply; since issue 15 the bench reads the charge drawn over whole periods (AVG i(Vdd)
      read up to 4 % low), which puts the fast, high-supply corner at the limit (299.5 nA in
      the full form, 302.7 in the short). Fix: the bias of issue 17, sized with margin.
  osc_frequency_relax:
    kind: fails
    view: schematic
    corners:
      "ff/wcs/wcs 85C 1.32V": 0.4233
      "ss/bcs/bcs -40C 1.08V": 1.7239
    noise: 0.01
    noise_source: >-
      short form against full form at the listed corners: 0.0036 and 0.0056 MHz (session 9)
    cause: >-
      The relaxation oscillator's timing current comes from the same kind of Vgs/R bias: slow
      hot with a fast NMOS (0.42 MHz at ff/wcs/wcs 85 C 1.32 V), fast cold at low supply
      (1.72 MHz at ss/bcs/bcs -40 C 1.08 V). Full grid: 29 of 135 corners outside. Fix: the
      shared bias of issue 17.
  osc_current_relax:
    kind: fails
    view: schematic
    corners:
      "sf/bcs/bcs -40C 1.32V": 335.1
    noise: 3.0
    noise_source: >-
      short form against full form at sf/bcs/bcs -40C 1.32V: 335.0 against 333.3 nA (session 9)
    cause: >-
      The bias current rises with Vgs at cold, high supply and the comparators' crossover
      current grows with the supply: 7 of 135 corners of the full grid above 300 nA, the worst
      333 nA at sf/bcs/bcs -40 C 1.32 V (the bench's current is the charge drawn over whole
      periods since issue 15). Fix: the bias of issue 17, sized for the cold, high-supply corner.
  osc_duty:
    kind: fails
    view: schematic
    corners:
      "ff/bcs/bcs sel=0 85C 1.2V": 24.43
      "ff/wcs/wcs sel=0 85C 1.2V": 89.28
    noise: 10.0
    noise_source: >-
      short form against full form at the listed corners: 0.05 points at ff/bcs/bcs, 7.4 points
      at ff/wcs/wcs (89.3 against 96.6 %: the ring's period wanders cycle to cycle there), session 9
    cause: >-
      clk at sel=0 is the ring's output: its duty rests on one inverter's trip point, and at
      85 C with a fast NMOS the ring itself is unsteady (its bias loop nears its operating-point
      limit and the period grows cycle by cycle), so single periods read 24-97 %. 24 of 270
      runs of the full grid outside 45-55 % (22 at sel=0). Fix: issue 17 item 2 (a duty that
      holds by construction, e.g. a divide-by-two) and its bias.
  vce_state11:
    kind: fails
    view: schematic
    corners:
      "tt/typ/typ 27C 1.2V": 62.8045
      "ss/wcs/wcs 85C 1.08V": 32.2416
      "ff/bcs/bcs -40C 1.32V": 63.506
      "tt/wcs/wcs -40C 1.08V": .nan
    noise: 1.0
    noise_source: >-
      typical under trap against gear-2 (the bench's first setting; pump_bench.run_at_load with
      first=trap, session 10): 63.30 against 62.80 %, 0.50 points, the two searches stopping
      at different points within their 2 % of 1 uA; twice that
    cause: >-
      State 11 at the Specification's 1 uA: the pump's output impedance in state 11 (4 stages
      at half the clock amplitude, plus the reducer's 1/(f C_CKAR)) is far too high for 1 uA.
      Hand analysis (docs/milestone1.md, "The statement of work checked against itself"):
      80 % at 1 uA needs C_CP = C_CKAR >= 51 pF (about 0.085 mm2 of MIM, over the area limit)
      or f >= about 4 MHz. Measured (make spec QUICK=1, session 10): vout 2.261 V at typical,
      1.045 V at ss/wcs/wcs 85 C 1.08 V, 2.515 V at ff/bcs/bcs -40 C 1.32 V; no operating point
      for state 11 at tt/wcs/wcs -40 C 1.08 V (see vce_state11_hold). The design sized state 11
      for the 0.2 uA hold load (vce_state11_hold, 91.6 % at typical). Resizing is the pump
      issue's work: not changed here, no attempt recorded, so not out of reach. At the last
      full run's worst corners (session 10, pump_bench.run_at_load, not in the short form):
      22.7 % at sf/typ/typ 27 C 1.08 V, 51.7 % at fs/wcs/wcs 85 C 1.08 V; no figure at fs/typ/typ
      27 C 1.08 V (the 1 uA search aborted) nor, with no state-11 operating point, at
      ss/typ/typ 27 C 1.08 V, sf/bcs/bcs -40 C 1.32 V and sf/wcs/wcs -40 C 1.08 V.
  power_equal_output:
    kind: fails
    view: schematic
    corners:
      "tt/typ/typ 27C 1.2V": -26.1551
      "ss/wcs/wcs 85C 1.08V": -62.4727
      "ff/bcs/bcs -40C 1.32V": -24.3073
      "tt/wcs/wcs -40C 1.08V": .nan
    noise: 1.0
    noise_source: >-
      typical under trap against gear-2 (session 10): -25.64 against -26.16 %, 0.52; twice that
    cause: >-
      "At equal output" does not hold at 1 uA: state 11 gives 2.261 V against state 00's
      3.062 V at typical (-26.2 %), 1.045 against 2.784 V at ss/wcs/wcs 85 C 1.08 V, 2.515
      against 3.322 V at ff/bcs/bcs -40 C 1.32 V: the same cause as vce_state11 (state 11's
      output impedance). Equal output at 1 uA would need state 11's clock amplitude near
      1.1 V instead of VDD/2 (eq. (7), docs/milestone1.md) or the capacitance of vce_state11.
      At the last full run's worst corners (session 10, not in the short form): -73.1 % at
      sf/typ/typ 27 C 1.08 V, -39.5 % at fs/wcs/wcs 85 C 1.08 V.
  input_power_ratio:
    kind: fails
    view: schematic
    corners:
      "tt/typ/typ 27C 1.2V": 0.870606
      "ss/wcs/wcs 85C 1.08V": 0.897745
      "ff/bcs/bcs -40C 1.32V": 0.866173
      "tt/wcs/wcs -40C 1.08V": .nan
    noise: 0.005
    noise_source: >-
      typical under trap against gear-2 (session 10): 0.8712 against 0.8706, 0.0006; 0.005
      allows for the searches' 2 % tolerance in current, which can move each state's power by
      up to about 2 % (not measured separately)
    cause: >-
      Fails twice at 1 uA: its condition, equal output, does not hold (power_equal_output),
      and the ratio itself is 0.87-0.90 (P11 4101 against P00 4711 nW at typical): at 1 uA the
      conversion term 3 VDD IL (3.6 uW at 1.2 V) is drawn in both states and dwarfs the
      switching loss the 4-stage half-clock state saves (hand 0.97, docs/milestone1.md). With
      no dc load the same benches give 0.56 (input_power_ratio_noload). At the last full run's
      worst corners (session 10, not in the short form): 0.810 at sf/typ/typ 27 C 1.08 V, 0.959
      at fs/wcs/wcs 85 C 1.08 V. Resizing is the pump issue's work: not changed here.
  pump_capacitance:
    kind: fails
    view: schematic
    corners:
      "tt/typ/typ 27C 1.2V": 20.028
    noise: 0.001
    noise_source: "a design figure read from the netlist (cap_cmim sizes): it does not vary from run to run; listed to 0.001 pF"
    cause: >-
      20 pF installed (4 stages x 2 x 2.5 pF) against the statement of work's 10 pF. The
      stage-bypass topology leaves stages 1-2 idle in state 00, so only half the installed
      capacitance pumps at start-up; with 10 pF installed the hand analysis gives t90 = 40 us
      (limit 30 us) and VCE 75 % at 1.08 V, 1 uA in state 00 (limit 80 %) (docs/milestone1.md).
      Resizing is the pump issue's work: not changed here.
  line_step_bench:
    kind: not_built
    item: bench_line_steps
    missing: >-
      The line-step bench (cells/charge_pump/bench_line_step.spice, VDD 1.08 -> 1.32 -> 1.08 V
      in held state 11) gives no figure: it is run only in the full form as a printed
      diagnostic, no spec row or test reads it, and it aborts: at 1 us under every numerical
      setting in the full form of session 9 (cells/charge_pump/report.md, session 9); not
      re-run in this change.
    cause: >-
      No row states what a line step must do (the statement of work names the bench, not a
      figure); the bench needs a run that completes and a designer's row (e.g. vout's step
      and recovery) with its corners.
  counter_driven_switch:
    kind: not_built
    item: req2_pump
    missing: >-
      No transistor-level bench has the counter itself drive the state change: the start-up
      bench makes the change with the pins (man = 1, stg_en and ckar_en raised at the
      counter's expiry time), because the counter's kit standard cells make ngspice 45 lose
      its time step at clock edges (cells/charge_pump/report.md, session 2).
    cause: >-
      Needs a start-up run with man = 0 that completes (numerics for the counter's standard
      cells, or the counter's done line isolated from the stage muxes' edges) and a test that
      reads the change at the counter's expiry.
  verilog_a_vs_transistor:
    kind: not_built
    item: req5_verilog_a
    missing: >-
      The Verilog-A model (cells/charge_pump/charge_pump_model.va) is compiled with OpenVAF
      and checked in ngspice against its own closed form only, not against the transistor-level
      pump (vout, Rout, rise and power per state at typical and the corners).
    cause: Needs a test that runs the model and the schematic at the same conditions and compares their figures.
  datasheet:
    kind: not_built
    item: req5_datasheet
    missing: >-
      No datasheet is handed over: `make datasheet` (coxpump/spec/datasheet.py) writes
      docs/datasheet.md from a results CSV, but none is committed, it has not been made from a
      full-form run, and no test checks it against the results.
    cause: Needs a full-form run of both views, the datasheet written from it and committed, and a test that holds it against the CSV.
  post_extraction_together:
    kind: not_built
    item: post_extraction
    missing: >-
      The extracted pump and both extracted oscillators are not re-simulated together, and no
      figure of the specification is measured on the extracted view in CI (make spec VIEW=pex
      is not part of make test); tests/test_pex_blocks.py re-simulates each block's extracted
      netlist alone against its schematic.
    cause: The extracted view in CI is the work of the next issue (28).
  phase2_doubled_halved:
    kind: not_built
    item: phase2_doubled_halved
    missing: >-
      The phase 2 states with doubled and halved output are not built (state 10, 4 stages at
      the full clock, would put Ma, Mb and Mc over their limits: docs/milestone1.md).
    cause: Phase 2 of the statement of work; not started.
  phase2_regulated_loop:
    kind: not_built
    item: phase2_regulated_loop
    missing: No regulated output loop exists (no comparator, reference or feedback to the clock or the state).
    cause: Phase 2 of the statement of work; not started.
  phase2_oscillator_variants:
    kind: not_built
    item: phase2_oscillator_variants
    missing: No oscillator variants built from the same templates exist beyond the two clock sources.
    cause: Phase 2 of the statement of work; not started.
  full_form_since_restored:
    kind: not_built
    item: ci_short_form
    rows: [vce_state11, vce_state11_hold, ripple, input_power_ratio, power_equal_output, input_power_ratio_noload]
    missing: >-
      The full form has not been run since these rows were restored to the statement of
      work's conditions or added beside them (issue 26): the last full run's report
      (docs/spec_report_full.md, session 9) has no figure of them at their present
      conditions, so their short-form corners are not held against a full run's worst
      corners (tests/test_spec_vs_benches.py leaves exactly these rows out of that check).
    cause: >-
      The full form of the pump takes hours on this machine (21 trimmed corners of start-up,
      held states and now the 1 uA searches); it was not run in this change. Run `make spec`
      (full form), commit its report, and move each row's short-form corners to its worst.
