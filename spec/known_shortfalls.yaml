# Open shortfalls: measured, diagnosed, not yet fixed. `make test` (spec --known) lets
# exactly these rows fail and nothing else; a row listed here that passes everywhere
# fails the run until it is removed. The limits are untouched (spec/coxpump.yaml) and the
# report still prints FAIL with the margin. Each entry: the cause found and the fix in view.
shortfalls:
  device_voltage_margin:
    reason: >-
      -0.033 V at ff/bcs/bcs -40C 1.32 V (tt +0.097 V, ss/85C/1.08 V +0.181 V pass), start-up
      bench: stage 4's cross-coupled PMOS sees 1.533 V from its flying node nb to vout at
      49.0017 us, the clock edge on which the pins switch 00 -> 11, against the 1.5 V lv limit.
      Entering reduction, a flying cap of the reducer (shorted in transparency since session 3)
      is put across vck and pulls vck from VDD toward VDD/2 within one edge, so the stage
      drivers' high level drops while vout holds on 20 pF. The margin was +0.046 V with the stage
      1-2 clock gating on VDD and -0.153 V with the reducer caps charged in transparency. Fix in
      view: let vck step down over a few cycles (reducer enable synchronised to one phase, or MT
      released gradually), or stage 4's PMOS pair in sg13_hv at the cost of its Ron.
