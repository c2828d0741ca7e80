# Open shortfalls: measured, diagnosed, not yet fixed (format: coxpump/spec/shortfalls.py).
# `make test` (spec --known) lets a listed row fail only at a listed corner of the listed
# view, and no worse than the listed value by more than `noise`; anything else fails, and so
# does a listed corner that passes now (remove it). The limits are untouched
# (spec/coxpump.yaml) and the report still prints FAIL with the margin. `make test` prints
# this list at its end on every run (python -m coxpump.spec.shortfalls).
shortfalls:
  device_voltage_margin:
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
      session 8 the start-up bench powers up from a discharged output (the brief's start-up):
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
  vce_state11:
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
      at cold, low supply. The pump issue (18) sizes state 11 for every corner.
  input_power_ratio:
    view: schematic
    corners:
      "tt/wcs/wcs -40C 1.08V": .nan
    noise: 0
    noise_source: >-
      no figure to spread: the operating point fails at once under each of the three settings,
      in the short form as in the full form (session 9)
    cause: >-
      No figure at tt/wcs/wcs -40C 1.08V: state 11's operating point does not converge there
      (see vce_state11), so its power has no settled run; state 00 runs. Same four cold,
      low-supply corners in the full form (cells/charge_pump/report.md, session 9).
  reducer_half_level:
    view: schematic
    corners:
      "tt/wcs/wcs -40C 1.08V": .nan
    noise: 0
    noise_source: >-
      no figure to spread: the operating point fails at once under each of the three settings,
      in the short form as in the full form (session 9)
    cause: >-
      No figure at tt/wcs/wcs -40C 1.08V: the reducer is read in state 11's settled run, whose
      operating point does not converge there (see vce_state11).
  osc_frequency_ring:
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
