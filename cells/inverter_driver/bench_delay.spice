* inverter_driver: propagation delay into a load, one netlist view at a time.
* Filled in by tests/test_inverter_driver.py (str.format fields): corner = the kit .lib
* lines, netlist = the schematic or extracted subcircuit, vdd = supply (V), half = vdd/2,
* cl = load (F).
{corner}
.include {netlist}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PULSE(0 {vdd} 0.3n 30p 30p 1.5n 3n)
X1 in out vdd vss inverter_driver
Cl out 0 {cl}
.control
tran 1p 3.5n
meas tran tphl TRIG v(in) VAL={half} RISE=1 TARG v(out) VAL={half} FALL=1
meas tran tplh TRIG v(in) VAL={half} FALL=1 TARG v(out) VAL={half} RISE=1
echo RESULT tphl $&tphl
echo RESULT tplh $&tplh
.endc
.end
