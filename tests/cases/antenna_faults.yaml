# Planted antenna straps on the inverter driver's 'in' gates (coxpump/faults/antenna.py),
# read by tests/test_antenna.py. Per case: the cumulative Metal1..Metal3 area of the net
# as a multiple of its gate area (the kit's Ant.b limit is 200 without a protection diode)
# and the antenna rules the kit deck must report: from Metal3 up, the cumulative ratio
# stays past the limit, so every higher layer reports the same gates again.
past_the_ratio:
  ratio: 201.0
  rules: [Ant.b_Metal3, Ant.b_Metal4, Ant.b_Metal5, Ant.b_TopMetal1, Ant.b_TopMetal2]
inside_the_ratio:
  ratio: 199.0
  rules: []
