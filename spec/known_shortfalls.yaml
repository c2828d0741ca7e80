# Open shortfalls: measured, diagnosed, not yet fixed (format: coxpump/spec/shortfalls.py).
# `make test` (spec --known) lets a listed row fail only at a listed corner of the listed
# view, and no worse than the listed value by more than `noise`; anything else fails, and so
# does a listed corner that passes now (remove it). The limits are untouched
# (spec/coxpump.yaml) and the report still prints FAIL with the margin. `make test` prints
# this list at its end on every run (python -m coxpump.spec.shortfalls).
shortfalls: measured, diagnosed, not yet fixed. `make test` (spec --known) lets
# exactly these rows fail and nothing else; a row listed here that passes everywhere
# fails the run until it is removed. The limits are untouched (spec/coxpump.yaml) and the
# report still prints FAIL with the margin. Each entry: the cause found and the fix in view.
shortfalls:
  device_voltage_margin:
    view: schematic
    corners:
      "ss/bcs/bcs -40C 1.32V": -0.0927
    noise: 0.005
    noise_source: >-
      the same circuit netlisted with and without R1 (an ntap1 to an open node) read -0.0927
      and -0.0976 V; 10 ns against 5 ns steps differ by 1 mV (tests/test_pump_startup_step.py)
    cause: >-
      -0.093 V at ss/bcs/bcs -40 C 1.32 V (the short form's stress corner, charge_pump
      STRESS), start-up bench at reltol 1e-4 (-0.098 V before session 7 put the isolated
      well's n-ring tie R1, a 12 ohm ntap1 from vout to a node with nothing else on it, into
      pump_stage's netlist: the same circuit; a scratch copy without R1 reads -0.0976 V again,
      so about 5 mV is the bench's numerical spread, see cells/charge_pump/report.md): stage 4's cross-coupled PMOS sees more than
      1.5 V from its flying node to vout on the 00 -> 11 edge. vout holds the state-00 level
      on 20 pF while n3 drops toward n2 + VDD/2 (n2 released from VDD by the bypass switch,
      vck halved on the same edge), so vout minus stage 4's low flying node exceeds the lv
      limit for a few periods. Scan of the {bcs, -40 C, 1.32 V} corners: ss -0.098, fs -0.070,
      tt -0.041, sf +0.005, ff +0.025 V; tt/ss/ff of the QUICK set pass. The earlier -0.033 V
      at ff was the bench's loose tolerance (2e-3), not this. Tried and dropped: entering
      reduction one to two periods late (two flops on ck): stage 3 then saw 1.69 V at ff.
      vck collapses within one period (min 0.37 V) and stage 3's high flying node drags n3
      down with it. Fix in view (scratch netlist edits, session 5, not in the layout yet):
      16 pF cap_cmim from vck to vss (4 x 51.6 um) so vck falls over two periods, and Ma
      doubled (20u ng=8) against the n2 ripple a stiffer vck gives in state 00: margin +0.044
      to +0.050 V over ss/fs/tt/sf/ff bcs -40 C 1.32 V, power ratio 0.603 tt / 0.626 ss;
      needs its layout (about 10,700 um2 of MIM), DRC/LVS and the full corner form. Tried and
      worse: a slow release of the reducer's MT (-0.169 V, reducer cap kick), stages 1-3 kept
      on vdd for a few periods (-0.21 to -0.41 V), diode clamps (leak 0.75-2 uA at ff).
