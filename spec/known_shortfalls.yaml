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
      "ss/bcs/bcs -40C 1.32V": -0.096
      "ff/bcs/bcs -40C 1.32V": -0.040
    noise: 0.005
    noise_source: >-
      start-up bench at the stress corner (session 8): 10 ns against 5 ns steps 0.65 mV, trap
      against the backward-Euler fallback 2.1 mV, the same circuit netlisted with and without
      R1 (an ntap1 to an open node, session 7) 4.9 mV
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
      fs -0.070, tt -0.041, sf +0.005, ff +0.025 V. Tried and dropped: entering reduction one
      to two periods late (stage 3 then saw 1.69 V at ff); a slow release of the reducer's MT
      (-0.169 V); stages 1-3 kept on vdd for a few periods (-0.21 to -0.41 V); diode clamps
      (leak 0.75-2 uA at ff). Fix in view (session 5, scratch netlist, measured from the old
      start, to be re-measured): 16 pF cap_cmim from vck to vss (vck falls over two periods)
      and Ma doubled (20u ng=8): +0.044 to +0.050 V over ss/fs/tt/sf/ff bcs -40 C 1.32 V,
      power ratio 0.603 tt / 0.626 ss; needs its layout (about 10,700 um2 of MIM), DRC/LVS and
      the full corner form (the pump issue).
