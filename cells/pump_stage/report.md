# pump_stage

One dual-branch cross-coupled (latched) stage (Ballo 2019 review Sec. 2, Ballo 2021 Fig. 4c).
Ports `vin vout clka clkb` (clka/clkb: the two counter-phase driver outputs).

| device | model | size | note |
|---|---|---|---|
| MN1, MN2 | sg13_lv_nmos | w=4u l=0.13u ng=2 | cross-coupled, bulk = vin (isolated p-well tied to the stage input) |
| MP1, MP2 | sg13_lv_pmos | w=8u l=0.13u ng=4 | cross-coupled, bulk = vout (n-well on the stage output) |
| C1, C2 | cap_cmim | 40.8u x 40.8u (2.50 pF) | branch pumping capacitors: 5 pF per stage (milestone 1) |

Sizes are spec/coxpump.yaml `design.sizes` (milestone 1). Each device sees at most one clock
amplitude between its terminals (VDD in state 00, VDD/2 in state 11); the device-voltage
monitor of the charge_pump start-up bench measures it (cells/charge_pump/report.md).

The schematic is written by cells/charge_pump/gen_schematics.py (one place for all sizes);
the planted fault (coxpump/faults/pump.py) cuts MP1/MP2 to 0.15 um in a scratch copy.
