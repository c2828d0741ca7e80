# Generator parameters each primitive is laid out at in its DRC + LVS tests (the project's
# own test inputs: tests/test_primitives_*.py and tests/test_inverter_driver.py read them).
# Per cell: case name -> parameters; {} is the generator's default.
cross_coupled_pair:
  smallest: {wn_um: 0.15, ngn: 1, wp_um: 0.15, ngp: 1}
  default: {}
  large: {wn_um: 8.0, ngn: 8, ln_um: 0.5, wp_um: 16.0, ngp: 8, lp_um: 0.4}
  # the pump stage's sizes: the PMOS row is wider than the NMOS row, so the right-hand
  # gate column lies beyond the NMOS row (once shorted c1 to the isolbox ring)
  pmos_row_wider: {wn_um: 4.0, ngn: 2, wp_um: 8.0, ngp: 4}
current_mirror:
  smallest: {kind: n, w_um: 0.15, l_um: 0.13, units_ref: 1, ratio: 1, style: interdigitated}
  default: {}
  large_p: {kind: p, w_um: 2.0, l_um: 0.5, units_ref: 2, ratio: 8, style: interdigitated}
guard_ring:
  default: {}
  smallest_ring_mirror: {wrap: current_mirror, ring_net: rail, margin_um: 0.5, ring_um: 0.3}
  n_ring_cross_coupled: {wrap: cross_coupled_pair, kind: n, margin_um: 2.5, ring_um: 0.6, ring_net: nguard}
mim_array:
  smallest: {rows: 1, cols: 1, unit_um: 2.5}
  default: {}
  large: {rows: 4, cols: 6, unit_um: 20.0}
inverter_driver:
  x1: {strength: 1}
  x4: {strength: 4}
  x16: {strength: 16}
  # odd sizes: one finger, long gate, off-track widths
  odd: {fingers: 1, strength: 3, l_um: 0.5, wn_um: 1.05, wp_um: 2.35}
