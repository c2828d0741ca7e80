# coxpump specification table. Owned by the sizing work (coxpump/sizing).
#
# Every row of the statement of work's Specification is here, keyed by a fixed id, with the
# statement of work's own wording (`sow`) and its own figure as the limit (`limit_min`,
# `limit_max`) and as the measuring condition (`conditions`: state, load, and for the
# pump's rows the load as numbers, `load_f` and `load_a`, that the checker holds every deck
# against). A limit or a condition is never eased: tests/test_spec_table.py holds each one
# against the statement of work (statement of work, Specification).
#
# A designer's row is marked `added: true`, says in `why` what it adds, and where it
# measures a Specification row at another condition it names that row in `beside`: it sits
# beside the Specification's row and never replaces it.
#
# `kind`: measured (a bench reports it), design (read from the netlist or layout),
# coverage (checked against the set of conditions the benches ran at).
# `bench`: the file (repo-relative, it must exist) that produces the row: for a measured
# row the ngspice template whose filled decks give the figure (the checker reads every deck
# behind every figure and holds its bench, corner, temperature, supply, clock and load
# against this table: coxpump/spec/audit.py); `also_benches`: further templates whose decks
# a figure reads; `method`: how the figure is read from it.
# `requires`: rows whose figure at the same corner must pass for this row to pass (a
# condition of the row that is itself measured, e.g. "at equal output").
# `quick_corners`: the short form's corners of the row where they differ from
# corners.quick (each added corner says why); every one must be measured (coverage).
# `variants`: conditions measured at every corner (the figure's corner reads "<corner> <variant>").
# `monte_carlo`: fixed-seed mismatch runs at typical (seeds seed0, seed0+1, ...), as many
# as the form asks for; each must be measured.
#
# What is not met or not built is on one list, spec/known_shortfalls.yaml.

milestone: 1
supply_v: {min: 1.08, typ: 1.2, max: 1.32}

# The conditions every bench runs at. coxpump/sim/corners.py reads them from here (no bench
# types them again) and the checker holds each deck a bench really ran against them
# (coxpump/spec/audit.py: its .lib sections, .temp, supply, clock period and load).
# A corner is written "mos/cap/res <T>C <VDD>V"; mos selects cornerMOSlv.lib mos_<mos>
# (and cornerMOShv.lib where a block has sg13_hv devices), cap and res cornerCAP.lib
# cap_<cap> and cornerRES.lib res_<res>.
corners:
  mos: [tt, ss, ff, sf, fs]
  cap: [typ, bcs, wcs]
  res: [typ, bcs, wcs]
  temperatures_c: {min: -40.0, typ: 27.0, max: 85.0}
  typical: "tt/typ/typ 27C 1.2V"
  # The full form: every MOS corner x CAP/RES paired (typ, bcs, wcs) x the three
  # temperatures x the three supplies (135 corners; the pump's benches trim it, see
  # coxpump/sim/benches/charge_pump.py FULL_NOTE, and keep every row's short-form corners).
  full_grid:
    mos: [tt, ss, ff, sf, fs]
    capres_paired: [typ, bcs, wcs]
    temperatures_c: [-40.0, 27.0, 85.0]
    supplies_v: [1.08, 1.2, 1.32]
  # The short form's corners of every row, unless the row names its own (`quick_corners`):
  # typical and the two extremes of speed and supply.
  quick: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V"]

# Design values the hand analysis uses and the pump helpers build to.
design:
  clock_frequency_hz: 1.0e+6
  stages_total: 4
  stages_startup: 2          # state 00: stages 1-2 bypassed by Ma, stages 3-4 pump
  # installed: 4 stages x 5 pF (2 branches x 2.5 pF); the Specification's 10 pF is not met
  # (row pump_capacitance, spec/known_shortfalls.yaml)
  pump_capacitance_total_f: 20.0e-12
  stage_capacitance_f: 5.0e-12
  branch_capacitance_f: 2.5e-12
  reducer_capacitance_f: 10.0e-12      # CKAR flying capacitance (total)
  load_capacitance_f: 20.0e-12
  # the Specification's load (20 pF, 1 uA): every Specification row of the pump is measured
  # at it, in both states (rows' conditions load_f, load_a)
  load_current_write_a: 1.0e-6
  # the designer's hold load: state 11 after the start-up bench's switch, row vce_state11_hold
  load_current_hold_a: 0.2e-6
  # Bottom-plate clock edges (10-90 %) in state 00: slower edges let the cross-coupled pair
  # conduct backwards at mid-swing (ideal-clock check: VCE 84 % at 2 ns, 77 % at 20 ns, 1.08 V).
  clock_edge_max_ns: 2.0
  sizes:
    stage_nmos: {model: sg13_lv_nmos, w_um: 4.0, l_um: 0.13, ng: 2}
    stage_pmos: {model: sg13_lv_pmos, w_um: 8.0, l_um: 0.13, ng: 4}
    driver_nmos: {model: sg13_lv_nmos, w_um: 4.0, l_um: 0.13, ng: 2}
    driver_pmos: {model: sg13_lv_pmos, w_um: 8.0, l_um: 0.13, ng: 4}
    bypass_ma: {model: sg13_lv_pmos, w_um: 10.0, l_um: 0.13, ng: 4}
    bypass_gate_pullup_mb: {model: sg13_hv_pmos, w_um: 1.0, l_um: 0.45, ng: 1}
    bypass_gate_pulldown_mc: {model: sg13_hv_nmos, w_um: 1.0, l_um: 0.45, ng: 1}

# Kit limits used by the device-voltage table (V). Sources: model headers
# (libs.tech/ngspice) and SG13G2_os_process_spec.pdf Rev 1.2 in libs.doc.
kit_limits:
  lv_vds: {value: 1.5, source: "sg13g2_moslv model header: Vds max 1.5 V"}
  lv_vgs: {value: 1.5, source: "process spec 2.1/2.2: |VGS| <= 1.65 V @125C; model header 1.5 V used (the tighter)"}
  lv_vgb: {value: 1.5, source: "thin oxide 2.45-2.65 nm, same rating as |VGS|"}
  hv_vds: {value: 3.3, source: "sg13g2_moshv model header 3.3 V; BVDSS >= 5.3 V (spec 2.4/2.5)"}
  hv_vgs: {value: 3.3, source: "process spec 2.4/2.5: |VGS| <= 3.3 V"}
  hv_vgb: {value: 3.3, source: "thick oxide 7.3-7.5 nm, same rating as |VGS|"}
  well_sub: {value: 12.0, source: "process spec BVNPW / BVPNW 12 V (n-well or nBuLay to p-substrate)"}
  mim: {value: 15.0, source: "process spec 2.12 BVMIM min 15 V"}

# Device-voltage table: worst terminal voltages at VDD = 1.32 V in each used state
# (00 start-up, 01 half output, 11 steady), from the planned topology. State 10 (4 stages
# at full clock, 5*VDD = 6.6 V) is phase 2 and not allowed by this design: Ma, Mb and Mc
# would exceed their limits (see docs/milestone1.md). Generated and checked by
# coxpump.sizing.devices; the device-voltage monitor bench checks it in simulation.
devices:
  vdd_v: 1.32
  used_states: ["00", "01", "11"]
  forbidden_states: ["10"]
  hv_required: ['Mb_gate_pullup', 'Mc_gate_pulldown']
  table:
    stage1_nmos: {model: sg13_lv_nmos, vgs: 0.66, vds: 0.66, vgb: 0.66, vgd: 0.66, well_sub: 1.98, margin_v: 0.84, worst_state: "11"}
    stage1_pmos: {model: sg13_lv_pmos, vgs: 0.66, vds: 0.66, vgb: 0.66, vgd: 0.66, well_sub: 1.98, margin_v: 0.84, worst_state: "11"}
    stage1_cap: {model: cap_cmim, vgs: 0.00, vds: 1.98, vgb: 0.00, vgd: 0.00, well_sub: 1.32, margin_v: 10.68, worst_state: "00"}
    stage2_nmos: {model: sg13_lv_nmos, vgs: 0.66, vds: 0.66, vgb: 0.66, vgd: 0.66, well_sub: 2.64, margin_v: 0.84, worst_state: "11"}
    stage2_pmos: {model: sg13_lv_pmos, vgs: 0.66, vds: 0.66, vgb: 0.66, vgd: 0.66, well_sub: 2.64, margin_v: 0.84, worst_state: "11"}
    stage2_cap: {model: cap_cmim, vgs: 0.00, vds: 2.64, vgb: 0.00, vgd: 0.00, well_sub: 1.32, margin_v: 10.68, worst_state: "00"}
    stage3_nmos: {model: sg13_lv_nmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 3.30, margin_v: 0.18, worst_state: "00"}
    stage3_pmos: {model: sg13_lv_pmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 3.30, margin_v: 0.18, worst_state: "00"}
    stage3_cap: {model: cap_cmim, vgs: 0.00, vds: 3.30, vgb: 0.00, vgd: 0.00, well_sub: 1.32, margin_v: 10.68, worst_state: "00"}
    stage4_nmos: {model: sg13_lv_nmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 3.96, margin_v: 0.18, worst_state: "00"}
    stage4_pmos: {model: sg13_lv_pmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 3.96, margin_v: 0.18, worst_state: "00"}
    stage4_cap: {model: cap_cmim, vgs: 0.00, vds: 3.96, vgb: 0.00, vgd: 0.00, well_sub: 1.32, margin_v: 10.68, worst_state: "00"}
    Ma_bypass: {model: sg13_lv_pmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 2.64, margin_v: 0.18, worst_state: "00"}
    Mb_gate_pullup: {model: sg13_hv_pmos, vgs: 2.64, vds: 1.32, vgb: 2.64, vgd: 2.64, well_sub: 2.64, margin_v: 0.66, worst_state: "11"}
    Mc_gate_pulldown: {model: sg13_hv_nmos, vgs: 1.32, vds: 2.64, vgb: 1.32, vgd: 2.64, well_sub: 0.00, margin_v: 0.66, worst_state: "11"}
    driver_nmos: {model: sg13_lv_nmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 1.32, margin_v: 0.18, worst_state: "00"}
    driver_pmos: {model: sg13_lv_pmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 1.32, margin_v: 0.18, worst_state: "00"}
    clock_gate_nand: {model: sg13_lv_nmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 1.32, margin_v: 0.18, worst_state: "00"}
    reducer_switches: {model: sg13_lv_nmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 1.32, margin_v: 0.18, worst_state: "00"}
    counter: {model: sg13_lv_nmos, vgs: 1.32, vds: 1.32, vgb: 1.32, vgd: 1.32, well_sub: 1.32, margin_v: 0.18, worst_state: "00"}
    reducer_cap: {model: cap_cmim, vgs: 0.00, vds: 1.32, vgb: 0.00, vgd: 0.00, well_sub: 1.32, margin_v: 10.68, worst_state: "00"}

rows:
  supply_range:
    block: coxpump_top
    kind: coverage
    title: Supply range the figures hold over
    sow: "Supply: 1.08 to 1.32 V."
    limit_min: 1.08
    limit_max: 1.32
    unit: V
    conditions: {state: all, load: all, supply: "1.08, 1.2, 1.32 V", corners: quick and full sets}
    bench: coxpump/spec/run.py
    method: coverage of vdd_v over every measured row
  load:
    block: charge_pump
    kind: measured
    title: Load current the pump delivers in the start-up/write state (measured at the sink)
    sow: "Load: 20 pF, 1 µA."
    limit_min: 1.0
    limit_max: null
    unit: uA
    conditions: {state: "00", load: "20 pF + 1 uA sink; measured: average current the sink draws over the state-00 window, to 1e-4 uA", load_f: 20.0e-12, load_a: 1.0e-6, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "sf/bcs/bcs -40C 1.32V"]
    bench: cells/charge_pump/bench_startup.spice
    method: >-
      average of the sink's current over the state-00 window, rounded to 1e-4 uA (the sink
      draws IL (1 - exp(-V(vout)/50 mV)), equal to IL to 1e-20 at any vout above 2.5 V; the
      window average reads it to about 5e-6 relative, the integration's resolution)
  load_capacitance:
    block: charge_pump
    kind: measured
    title: Load capacitance on vout (the Specification's 20 pF)
    sow: "Load: 20 pF, 1 µA."
    limit_min: 20.0
    limit_max: null
    unit: pF
    conditions: {state: "00 rise", load: "20 pF with 10 ohm ESR + 1 uA sink; measured: least-squares slope of the capacitor current (through the ESR) against the rate of change of its voltage, clock start to t90, from the run's waveforms", load_f: 20.0e-12, load_a: 1.0e-6, supply: 1.08-1.32 V, corners: quick/full start-up corners}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "sf/bcs/bcs -40C 1.32V"]
    bench: cells/charge_pump/bench_startup.spice
  pump_capacitance:
    block: charge_pump
    kind: design
    title: Total pumping capacitance installed (sum of the stages' cap_cmim)
    sow: "Total pumping capacitance: 10 pF."
    limit_min: 10.0
    limit_max: 10.0
    unit: pF
    conditions: {state: n/a, load: n/a, supply: n/a, corners: nominal drawn value}
    bench: coxpump/sim/benches/charge_pump.py
    method: netlist sum of cap_cmim in pump_stage x4 (pump_capacitance_pf)
  vce_state00:
    block: charge_pump
    kind: measured
    title: Voltage conversion efficiency, state 00 (2 stages, full clock)
    sow: "Voltage conversion efficiency: at least 80% of 3·VDD in both states."
    limit_min: 80.0
    limit_max: null
    unit: "%"
    conditions: {state: "00", load: "20 pF + 1 uA", load_f: 20.0e-12, load_a: 1.0e-6, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "sf/bcs/bcs -40C 1.32V"]
    bench: cells/charge_pump/bench_startup.spice
  vce_state11:
    block: charge_pump
    kind: measured
    title: Voltage conversion efficiency, state 11 (4 stages, half clock), at the Specification's load
    sow: "Voltage conversion efficiency: at least 80% of 3·VDD in both states."
    limit_min: 80.0
    limit_max: null
    unit: "%"
    conditions: {state: "11", load: "20 pF + 1 uA", load_f: 20.0e-12, load_a: 1.0e-6, supply: 1.08-1.32 V, corners: quick/full}
    # + tt/wcs/wcs -40C 1.08V: least gate drive of the stage switches in state 11 (no figure
    # there: the operating point of the held state fails, spec/known_shortfalls.yaml)
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "tt/wcs/wcs -40C 1.08V"]
    bench: cells/charge_pump/bench_power.spice
    also_benches: [cells/charge_pump/bench_vce_load.spice]   # the forced points the held run starts from
    method: >-
      100 x vout / (3 VDD), vout averaged over the last 5 us of state 11 held at 20 pF + 1 uA,
      started from the forced load-line point where the pump delivers 1 uA (within 2 %;
      pump_bench.run_at_load)
  vce_state11_hold:
    block: charge_pump
    kind: measured
    added: true
    beside: vce_state11
    why: >-
      The design's hold state: state 11 at the 0.2 uA hold load (design.load_current_hold_a),
      where the pump is meant to sit once written; the Specification's row vce_state11 is at
      1 uA. The planted cross-coupled PMOS fault is caught through this row.
    title: Voltage conversion efficiency, state 11, at the 0.2 uA hold load (designer's row)
    sow: "(designer's row, beside vce_state11) Voltage conversion efficiency: at least 80% of 3·VDD in both states."
    limit_min: 80.0
    limit_max: null
    unit: "%"
    conditions: {state: "11", load: "20 pF + 0.2 uA (hold)", load_f: 20.0e-12, load_a: 0.2e-6, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "tt/wcs/wcs -40C 1.08V"]
    bench: cells/charge_pump/bench_vce_load.spice
    method: steady vout at 0.2 uA from the state-11 Thevenin line (vout forced at 75 % and 90 % of 3 VDD, delivered current read)
  rise_time_90:
    block: charge_pump
    kind: measured
    title: Rise of vout to 90% of its steady value, start-up state 00
    sow: "Rise to 90%: at most 30 µs in the start-up state (hand τ ≈ 9.3 µs)."
    limit_min: null
    limit_max: 30.0
    unit: us
    conditions: {state: "00, power-up from a discharged output (VDD 0 -> VDD in 100 ns at t = 0, clock from 1 us); t90 from the clock start to 0.9 x the state-00 average", load: "20 pF (10 ohm ESR) + 1 uA sink that cannot pull vout below ground, I = IL (1 - exp(-V(vout)/50 mV))", load_f: 20.0e-12, load_a: 1.0e-6, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "sf/bcs/bcs -40C 1.32V"]
    bench: cells/charge_pump/bench_startup.spice
  ripple:
    block: charge_pump
    kind: measured
    title: Peak-to-peak output ripple in steady state, each state at the Specification's load
    sow: "Ripple: at most 50 mV."
    limit_min: null
    limit_max: 50.0
    unit: mV
    conditions: {state: "00 and 11", load: "20 pF + 1 uA in both states", load_f: 20.0e-12, load_a: 1.0e-6, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V"]
    variants: ["state=00", "state=11"]
    bench: cells/charge_pump/bench_startup.spice
    also_benches: [cells/charge_pump/bench_power.spice, cells/charge_pump/bench_vce_load.spice]
    method: >-
      state=00: peak-to-peak of the load capacitor's voltage over the last clock period of
      state 00 in the start-up bench; state=11: peak-to-peak of vout over the last 5 us of the
      held state 11 at 20 pF + 1 uA over its last two clock periods (the run of vce_state11)
  input_power_ratio:
    block: charge_pump
    kind: measured
    title: Steady input power, state 11 over state 00, at the Specification's load and equal output
    sow: "Steady input power: the 4-stage half-clock state draws at most 0.7× the 2-stage full-clock state at equal output."
    limit_min: null
    limit_max: 0.7
    unit: ratio
    conditions: {state: "11 / 00, each held at 20 pF + 1 uA; equal output (power_equal_output) required", load: "20 pF + 1 uA", load_f: 20.0e-12, load_a: 1.0e-6, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "tt/wcs/wcs -40C 1.08V"]
    bench: cells/charge_pump/bench_power.spice
    also_benches: [cells/charge_pump/bench_vce_load.spice]   # the forced points the held run starts from
    method: >-
      P11 / P00 from the charge drawn from VDD over the last 5 us of each state held at
      20 pF + 1 uA (pump_bench.run_at_load), both states under one numerical setting
    requires: [power_equal_output]
  power_equal_output:
    block: charge_pump
    kind: measured
    added: true
    beside: input_power_ratio
    why: >-
      The condition "at equal output" of input_power_ratio, measured: the two held states'
      outputs at the Specification's load, state 11 against state 00. The statement of work
      gives no tolerance; equal here is within 1 %, a third of the 50 mV ripple limit at 3.4 V.
      input_power_ratio passes only where this row passes at the same corner.
    title: Output of state 11 against state 00, both at 20 pF + 1 uA (designer's row)
    sow: "(designer's row, the condition of input_power_ratio) Steady input power ... at equal output."
    limit_min: -1.0
    limit_max: 1.0
    unit: "%"
    conditions: {state: "11 and 00 held", load: "20 pF + 1 uA", load_f: 20.0e-12, load_a: 1.0e-6, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "tt/wcs/wcs -40C 1.08V"]
    bench: cells/charge_pump/bench_power.spice
    also_benches: [cells/charge_pump/bench_vce_load.spice]   # the forced points the held run starts from
    method: 100 x (vout11 - vout00) / vout00, each vout averaged over the last 5 us of its held state (the runs of input_power_ratio)
  input_power_ratio_noload:
    block: charge_pump
    kind: measured
    added: true
    beside: input_power_ratio
    why: >-
      The switching loss the topology trades, with no dc load: at 1 uA the conversion term
      3 VDD IL (3.6 uW) is in both states and state 11 cannot hold the output (vce_state11).
      Each state at its own steady output (both near 3 VDD with no load): not "equal output".
    title: Steady input power, state 11 over state 00, 20 pF and no dc load (designer's row)
    sow: "(designer's row, beside input_power_ratio) Steady input power: the 4-stage half-clock state draws at most 0.7× the 2-stage full-clock state."
    limit_min: null
    limit_max: 0.7
    unit: ratio
    conditions: {state: "11 / 00, each at its own steady output", load: "20 pF, no dc load", load_f: 20.0e-12, load_a: 0.0, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "tt/wcs/wcs -40C 1.08V"]
    bench: cells/charge_pump/bench_power.spice
    also_benches: [cells/charge_pump/bench_vce_load.spice]   # the forced points the held run starts from
    method: >-
      P11 / P00 from the charge drawn from VDD over the last 5 us of each state held at 20 pF
      and no dc load, started from the forced point where the pump delivers no current (within
      2 nA; pump_bench.run_at_load), both states under one numerical setting
  osc_current_ring:
    block: ring_oscillator
    kind: measured
    title: Supply current of the ring oscillator (with its bias)
    sow: "Oscillator current: at most 300 nA."
    limit_min: null
    limit_max: 300.0
    unit: nA
    conditions: {state: enabled, load: clock_source input, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "ff/bcs/bcs 27C 1.32V"]
    bench: cells/ring_oscillator/bench_freq.spice
  osc_current_relax:
    block: relaxation_oscillator
    kind: measured
    title: Supply current of the relaxation oscillator (with its reference)
    sow: "Oscillator current: at most 300 nA."
    limit_min: null
    limit_max: 300.0
    unit: nA
    conditions: {state: enabled, load: clock_source input, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "sf/bcs/bcs -40C 1.32V"]
    bench: cells/relaxation_oscillator/bench_freq.spice
  osc_frequency_ring:
    block: ring_oscillator
    kind: measured
    title: Frequency of the ring oscillator
    sow: "Frequency: 1 MHz ±35% over corners and supply."
    limit_min: 0.65
    limit_max: 1.35
    unit: MHz
    conditions: {state: enabled, load: clock_source input, supply: 1.08-1.32 V, corners: "quick/full, 30-seed MC"}
    # + tt/typ/typ -40C 1.08V: the ring runs there for clock_select and fails there (1.49 MHz)
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "ff/wcs/wcs 85C 1.32V", "sf/bcs/bcs -40C 1.08V", "tt/typ/typ -40C 1.08V"]
    bench: cells/ring_oscillator/bench_freq.spice
    monte_carlo: {seeds_quick: 5, seeds_full: 30, seed0: 6000}
  osc_frequency_relax:
    block: relaxation_oscillator
    kind: measured
    title: Frequency of the relaxation oscillator
    sow: "Frequency: 1 MHz ±35% over corners and supply."
    limit_min: 0.65
    limit_max: 1.35
    unit: MHz
    conditions: {state: enabled, load: clock_source input, supply: 1.08-1.32 V, corners: "quick/full, 30-seed MC"}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "ff/wcs/wcs 85C 1.32V", "ss/bcs/bcs -40C 1.08V"]
    bench: cells/relaxation_oscillator/bench_freq.spice
    monte_carlo: {seeds_quick: 5, seeds_full: 30, seed0: 6000}
  osc_duty:
    block: clock_source
    kind: measured
    title: Duty cycle of the clock delivered to the pump
    sow: "Duty cycle: 45 to 55%."
    limit_min: 45.0
    limit_max: 55.0
    unit: "%"
    conditions: {state: "sel=0 and sel=1", load: charge_pump clk input, supply: 1.08-1.32 V, corners: quick/full}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "ff/bcs/bcs 85C 1.2V", "ff/wcs/wcs 85C 1.2V"]
    bench: cells/clock_source/bench_duty.spice
    variants: ["sel=0", "sel=1"]          # clk measured with each source selected, at every corner
  clock_select:
    block: clock_source
    kind: measured
    title: Selected source reaches clk (1 = sel picks the right oscillator)
    added: true
    why: "The statement of work asks for selectable sources (requirement 3) but gives no figure."
    sow: "(designer's row) Clock sources: a current-starved ring oscillator and a relaxation oscillator, each about 1 MHz and selectable."
    limit_min: 1.0
    limit_max: 1.0
    unit: bool
    conditions: {state: "sel=0 then sel=1", load: charge_pump clk input, supply: 1.08-1.32 V, corners: quick}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "tt/typ/typ -40C 1.08V"]
    bench: cells/clock_source/bench_duty.spice
    also_benches: [cells/ring_oscillator/bench_freq.spice, cells/relaxation_oscillator/bench_freq.spice]
    method: clk's frequency at sel=0 and sel=1 against each oscillator's own (bench_freq) at the same corner
  core_area:
    block: charge_pump
    kind: design
    title: Pump core area (stages, bypass, reducer, drivers, counter) from the layout
    sow: "Pump core area: at most 0.06 mm²."
    limit_min: null
    limit_max: 0.06
    unit: mm2
    conditions: {state: n/a, load: n/a, supply: n/a, corners: drawn layout (prBoundary)}
    bench: coxpump/sim/benches/core_area.py
    method: area of the charge_pump layout's prBoundary
  reducer_half_level:
    block: clock_reducer
    kind: measured
    title: CKAR output over VDD in reduction mode (CKAR_En=1), pump stages as load
    added: true
    why: >-
      The statement of work gives VDD/2 without a tolerance (requirement 2): +-10 % at no dc
      load (hand 0.483); at the 0.2 uA hold load the level sags to about 0.41 by
      1/(f Cckar) = 100 kOhm.
    sow: "(designer's row) a switched-capacitor clock-amplitude reducer that supplies VDD or VDD/2."
    limit_min: 0.45
    limit_max: 0.55
    unit: ratio
    conditions: {state: "11", load: "drivers of 4 stages, vout 20 pF without dc load", load_f: 20.0e-12, load_a: 0.0, supply: 1.08-1.32 V, corners: "quick/full, 30-seed MC"}
    quick_corners: ["tt/typ/typ 27C 1.2V", "ss/wcs/wcs 85C 1.08V", "ff/bcs/bcs -40C 1.32V", "tt/wcs/wcs -40C 1.08V"]
    bench: cells/charge_pump/bench_power.spice
    also_benches: [cells/charge_pump/bench_vce_load.spice]   # the forced points the held run starts from
    method: >-
      vck over VDD averaged over the last 5 us of state 11 held with no dc load (the runs of
      input_power_ratio_noload; the reducer in its place in the pump); the Monte Carlo seeds
      one step of 12 us from the hand estimate
    monte_carlo: {seeds_quick: 3, seeds_full: 30, seed0: 1000}
  device_voltage_margin:
    block: charge_pump
    kind: measured
    title: Smallest margin of any device's |Vgs|, |Vds|, |Vgb|, well-sub against its kit limit
    added: true
    why: "The statement of work's milestone 1 checks every device voltage against the kit's limits (statement of work, Specification, last paragraph); this row holds it in every run."
    sow: "(designer's row) Milestone 1 also checks every device voltage against the kit's limits."
    limit_min: 0.0
    limit_max: null
    unit: V
    conditions: {state: "00, 01, 11 and the 00->11 change", load: "20 pF + 1 uA in state 00, 0.2 uA after the change", load_f: 20.0e-12, load_a: [1.0e-6, 0.2e-6], supply: 1.08-1.32 V, corners: quick/full}
    bench: cells/charge_pump/bench_startup.spice
    method: max |V| between device terminals over the start-up and the 00 -> 11 change (pump_bench.monitor)
    quick_corners:
      - "tt/typ/typ 27C 1.2V"
      - "ss/wcs/wcs 85C 1.08V"
      - "ff/bcs/bcs -40C 1.32V"
      # the full run's worst (docs/spec_report_full.md): no figure there, the long start-up aborts
      - "sf/bcs/bcs -40C 1.32V"
      # the stress corner (last: coxpump/sim/benches/charge_pump.py STRESS): the worst finite
      # margin of the full run (-0.096 V); the over-voltage on the 00 -> 11 edge grows with a
      # slow NMOS at a high, cold supply
      - "ss/bcs/bcs -40C 1.32V"
