# The statement of work, item by item, and what shows each one (coxpump/spec/sow_items.py).
#
# Every item of the statement of work (requirements 1-5, each Specification row, milestone
# 1, each acceptance bench, Monte Carlo, post-extraction, each planted fault, layout, the CI
# check's parts, phase 2, hand-over views) maps to:
#   shown_by:  what shows it: a test ("tests/test_x.py::test_name"), a file of the repo, a
#              spec row measured by `make spec` ("row:<id>") or a planted fault run by
#              `make faults` ("fault:<name>");
#   shortfall: its entry in spec/known_shortfalls.yaml (what is not built, or a figure that
#              fails), when it is not (wholly) shown; an item may have both;
#   not_applicable: why the item does not apply to this project (alone).
# tests/test_sow_items.py fails on an item with none of them, on a reference that does not
# exist, and on a list entry that no item names.
items:
  # ---- requirements, in the statement of work's order ----------------------------------
  req1_grid:
    sow: "Layout uses laygo2 templates on a placement and routing grid that the team defines from the kit's layer map."
    shown_by: [tests/test_tech.py::test_rules_and_grid_derivation, tests/test_tech.py::test_routing_grid_routes_with_vias, tests/test_tech.py::test_layer_map_read_from_kit]
  req1_pcells:
    sow: "Devices come from the SG13_dev PCells run in klayout -zz."
    shown_by: [tests/test_tech.py::test_device_template_pins_from_geometry, tests/test_pcell_threads.py]
  req1_cross_coupled_pair:
    sow: "Primitive templates: cross-coupled NMOS/PMOS switch pair in an isolated well ... Each primitive gets its own DRC and LVS test."
    shown_by: [tests/test_primitives_cross_coupled_pair.py::test_drc_and_lvs]
  req1_current_mirror:
    sow: "current mirror with dummies"
    shown_by: [tests/test_primitives_current_mirror.py::test_drc_and_lvs, tests/test_primitives_current_mirror.py::test_dummy_removed_is_an_lvs_property_error]
  req1_mim_array:
    sow: "cap_cmim unit array with devices placed underneath"
    shown_by: [tests/test_primitives_mim_array.py::test_drc_and_lvs, tests/test_primitives_mim_array.py::test_current_mirror_underneath]
  req1_inverter_driver:
    sow: "sized inverter driver"
    shown_by: [tests/test_inverter_driver.py::test_drc_and_lvs, tests/test_inverter_driver.py::test_lvs_sees_sizes]
  req1_guard_ring:
    sow: "a guard ring that wraps any template"
    shown_by: [tests/test_primitives_guard_ring.py::test_drc_lvs_and_ring_check]
  req2_pump:
    sow: "Reconfigurable dual-branch cross-coupled charge pump. It runs 2 stages at full clock amplitude for start-up, then 4 stages at half amplitude, switching when a counter expires."
    shown_by: [tests/test_blocks_charge_pump.py::test_lvs, tests/test_blocks_charge_pump.py::test_finished_tile_drc_with_density, row:vce_state00, row:rise_time_90]
    shortfall: counter_driven_switch
  req2_bypass_switches:
    sow: "It includes the stage-bypass switches"
    shown_by: [tests/test_blocks_charge_pump.py::test_lvs, tests/test_blocks_charge_pump.py::test_bypass_drain_open_is_caught]
  req2_clock_reducer:
    sow: "and a switched-capacitor clock-amplitude reducer that supplies VDD or VDD/2 to the drivers."
    shown_by: [tests/test_blocks_clock_reducer.py::test_drc_and_lvs, row:reducer_half_level]
    shortfall: reducer_half_level
  req2_counter:
    sow: "The control counter is Verilog, tested in Icarus and mapped to sg13g2_stdcell with Yosys."
    shown_by: [tests/test_counter.py::test_rtl_bench_passes, tests/test_counter.py::test_mapped_netlist_passes_bench, tests/test_blocks_counter.py::test_drc_and_lvs]
  req3_ring_oscillator:
    sow: "Clock sources: a current-starved ring oscillator"
    shown_by: [tests/test_blocks_oscillators.py::test_drc_and_lvs, row:osc_frequency_ring, row:osc_current_ring]
  req3_relaxation_oscillator:
    sow: "and a relaxation oscillator, each about 1 MHz"
    shown_by: [tests/test_blocks_oscillators.py::test_drc_and_lvs, row:osc_frequency_relax, row:osc_current_relax]
  req3_selectable:
    sow: "and selectable."
    shown_by: [row:clock_select, tests/test_oscillators.py::test_clock_select_row_follows_the_selected_source]
  req4_sizing:
    sow: "Sizing as code. Scripts compute the loss terms, the optimum fC, the settling time constant τ = N/(fC)·(NC/3 + CL), the ripple IL/(f·CL), and the (N1/N2)² switching-loss ratio."
    shown_by: [tests/test_sizing.py]
  req4_fill_table:
    sow: "From these they fill the specification table."
    shown_by: [tests/test_spec_table.py::test_make_sizing_prints_every_row]
  req5_lef:
    sow: "Hand-over views: LEF"
    shown_by: [tests/test_views.py::test_lef_of_inverter_has_every_port_and_is_current, tests/test_views.py::test_lef_loses_a_pin_whose_label_is_gone]
  req5_verilog_a:
    sow: "a Verilog-A behavioural model compiled with OpenVAF"
    shown_by: [tests/test_views.py::test_model_matches_closed_form]
    shortfall: verilog_a_vs_transistor
  req5_datasheet:
    sow: "and a datasheet."
    shortfall: datasheet
  # ---- the Specification, row by row ---------------------------------------------------
  spec_supply:
    sow: "Supply: 1.08 to 1.32 V."
    shown_by: [row:supply_range]
  spec_load:
    sow: "Load: 20 pF, 1 µA."
    shown_by: [row:load, row:load_capacitance]
  spec_pump_capacitance:
    sow: "Total pumping capacitance: 10 pF."
    shown_by: [row:pump_capacitance]
    shortfall: pump_capacitance
  spec_vce:
    sow: "Voltage conversion efficiency: at least 80% of 3·VDD in both states."
    shown_by: [row:vce_state00, row:vce_state11]
    shortfall: [vce_state11, vce_state11_hold]
  spec_rise_time:
    sow: "Rise to 90%: at most 30 µs in the start-up state (hand τ ≈ 9.3 µs)."
    shown_by: [row:rise_time_90]
  spec_ripple:
    sow: "Ripple: at most 50 mV."
    shown_by: [row:ripple]
  spec_input_power:
    sow: "Steady input power: the 4-stage half-clock state draws at most 0.7× the 2-stage full-clock state at equal output."
    shown_by: [row:input_power_ratio, row:power_equal_output]
    shortfall: [input_power_ratio, power_equal_output, input_power_ratio_noload]
  spec_osc_current:
    sow: "Oscillator current: at most 300 nA."
    shown_by: [row:osc_current_ring, row:osc_current_relax]
    shortfall: [osc_current_ring, osc_current_relax]
  spec_osc_frequency:
    sow: "Frequency: 1 MHz ±35% over corners and supply."
    shown_by: [row:osc_frequency_ring, row:osc_frequency_relax]
    shortfall: [osc_frequency_ring, osc_frequency_relax]
  spec_duty:
    sow: "Duty cycle: 45 to 55%."
    shown_by: [row:osc_duty]
    shortfall: osc_duty
  spec_core_area:
    sow: "Pump core area: at most 0.06 mm²."
    shown_by: [row:core_area, tests/test_blocks_charge_pump.py::test_core_area]
  milestone1_device_voltages:
    sow: "Milestone 1 also checks every device voltage against the kit's limits and moves the output stage to sg13_hv devices if any limit is exceeded."
    shown_by: [row:device_voltage_margin, tests/test_sizing.py]
    shortfall: device_voltage_margin
  # ---- acceptance ------------------------------------------------------------------------
  bench_startup:
    sow: "Benches: start-up transient through the state change"
    shown_by: [cells/charge_pump/bench_startup.spice, row:rise_time_90, tests/test_pump_crosscheck.py]
  bench_vce_load:
    sow: "VCE against load"
    shown_by: [cells/charge_pump/bench_vce_load.spice, row:vce_state11_hold, row:vce_state11]
  bench_input_power:
    sow: "input power per state"
    shown_by: [cells/charge_pump/bench_power.spice, row:input_power_ratio, row:input_power_ratio_noload]
  bench_ripple:
    sow: "ripple"
    shown_by: [row:ripple]
  bench_osc_frequency_supply:
    sow: "oscillator frequency against supply"
    shown_by: [cells/ring_oscillator/bench_freq.spice, cells/relaxation_oscillator/bench_freq.spice, row:osc_frequency_ring, row:osc_frequency_relax]
  bench_line_steps:
    sow: "and line steps."
    shortfall: line_step_bench
  corners:
    sow: "Corners come from cornerMOSlv, cornerCAP.lib and cornerRES."
    shown_by: [tests/test_spec_edges.py::test_corners_come_from_the_table, tests/test_spec_edges.py::test_a_deck_off_the_table_fails_the_audit]
  monte_carlo_osc:
    sow: "Monte Carlo: 30 fixed-seed runs on the oscillator frequency"
    shown_by: [row:osc_frequency_ring, row:osc_frequency_relax, tests/test_oscillators.py::test_monte_carlo_is_reproducible]
  monte_carlo_reducer:
    sow: "and the reducer's half-supply level."
    shown_by: [row:reducer_half_level]
  post_extraction:
    sow: "Post-extraction: the full pump plus both oscillators, re-simulated."
    shown_by: [tests/test_pex_blocks.py::test_charge_pump_pex, tests/test_pex_blocks.py::test_oscillators_pex]
    shortfall: post_extraction_together
  fault_pmos_min_width:
    sow: "cross-coupled PMOS cut to minimum width (VCE falls)"
    shown_by: [fault:pump_pmos_min_width]
  fault_starving_mirror:
    sow: "starving mirror mis-sized (frequency out of range)"
    shown_by: [fault:osc_starving_mirror_missized]
  fault_bypass_drain_open:
    sow: "bypass switch drain opened in layout (LVS)"
    shown_by: [fault:pump_bypass_drain_open]
  fault_mim_via_spacing:
    sow: "MIM-to-via spacing cut (DRC)"
    shown_by: [fault:pump_mim_via_space_cut, fault:mim_array_via_space_cut]
  fault_reducer_ring_deleted:
    sow: "guard ring deleted from the reducer (caught by a layout check that requires the ring)"
    shown_by: [fault:pump_reducer_ring_deleted]
  layout_one_cell_per_file:
    sow: "Layout: one cell per file."
    shown_by: [tests/test_sow_items.py::test_one_generator_file_per_cell]
  layout_generated_cases:
    sow: "Generated cases go in tests/cases."
    shown_by: [tests/cases]
  test_inputs_and_fixtures:
    sow: "Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in tests/fixtures/."
    shown_by: [tests/cases, tests/fixtures]
  # ---- the CI check ------------------------------------------------------------------------
  ci_short_form:
    sow: "ngspice runs the short form of every test bench and a script holds each measured figure against the specification table at typical and at least two extreme corners"
    shown_by: [Makefile, tests/test_spec_check.py::test_clean_benches_pass_and_csv_has_the_fixed_header, tests/test_spec_edges.py::test_each_required_corner_missing_fails_the_coverage]
    shortfall: full_form_since_restored
  ci_short_monte_carlo:
    sow: "plus a short fixed-seed Monte Carlo where matching matters"
    shown_by: [row:osc_frequency_ring, row:reducer_half_level, tests/test_spec_edges.py::test_full_form_needs_the_full_seed_count_and_the_short_corners]
  ci_rows_stay:
    sow: "every row of this brief's table stays, a limit may be revised once, at the first milestone and from hand analysis, and the brief's figure is printed beside it."
    shown_by: [tests/test_spec_table.py::test_every_limit_and_load_is_the_statement_of_works, tests/test_spec_edges.py::test_the_report_prints_each_limit_and_sow_from_the_table]
  ci_central_block_whole:
    sow: "The central block is laid out whole"
    shown_by: [tests/test_blocks_coxpump_top.py::test_finished_tile_drc_with_density, tests/test_blocks_coxpump_top.py::test_lvs_and_ring]
  ci_drc_zero:
    sow: "each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile)"
    shown_by: [tests/test_blocks_charge_pump.py::test_finished_tile_drc_with_density, tests/test_drc_batch.py]
  ci_lvs_pins_sizes:
    sow: "matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)"
    shown_by: [tests/test_layout_edges.py::test_past_the_limit_is_caught, fault:device_w_edge, fault:finger_count]
  ci_after_extraction:
    sow: "and meets its figures after parasitic extraction"
    shortfall: post_extraction_together
  ci_memory_pattern:
    sow: "memories also pass a transistor-level write-and-read pattern test on an array of at most 16x16 or a trimmed one."
    not_applicable: >-
      The statement of work asks it of memories; no memory array is among the requirements
      (1-5): the pump supplies the client's memory, which is not part of this project.
  ci_planted_faults:
    sow: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut), fails unless the specification, LVS and DRC checks catch them"
    shown_by: [fault:cross_coupled_pair_missized, fault:inverter_short_in_vss, fault:inverter_open_drain, fault:m1_space_edge, tests/test_verify.py::test_planted_fault_caught]
  ci_time:
    sow: "and ends within 60 minutes."
    shown_by: [coxpump/timing.py, .ci/run]
  # ---- phase 2 -----------------------------------------------------------------------------
  phase2_doubled_halved:
    sow: "Phase 2: the doubled- and halved-output states"
    shortfall: phase2_doubled_halved
  phase2_regulated_loop:
    sow: "a regulated output loop"
    shortfall: phase2_regulated_loop
  phase2_oscillator_variants:
    sow: "and oscillator variants built from the same templates."
    shortfall: phase2_oscillator_variants
  # ---- the rest ----------------------------------------------------------------------------
  reference_copies:
    sow: "Copy the reference documents into shared/ by command, with a one-page index; retype or summarise none of them."
    not_applicable: >-
      Done before this project's first commit, outside the repository: the reference folder
      beside it holds the copies and their index. Nothing in this repository builds or
      edits it.
  nearest_package:
    sow: "Where a package named here is not served, use the nearest one that is, and say so in the README."
    shown_by: [README.md]
