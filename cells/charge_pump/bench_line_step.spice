* charge_pump line-step bench (full form): held state 11 (man=1) at the hold load, VDD
* steps 1.08 -> 1.32 V at 40 us and back at 80 us (10 us edges); vout before/after each
* step and its peak (the device-voltage monitor runs too: the peak is the worst case).
.include $pump_netlist
.include $counter_netlist
.include sg13g2_stdcell.spice
$corner_libs
VDD vdd 0 PWL(0 1.08 40u 1.08 50u 1.32 80u 1.32 90u 1.08)
* the clock and control pins follow the supply (they come from the same domain)
* clock frequency from spec/coxpump.yaml design (clock_frequency_hz)
Bclk clk 0 V = v(vdd) * (sin($omega * time) > 0 ? 1 : 0)
Vrst rst_n 0 0
Bman man 0 V = v(vdd)
Bstg stg_en 0 V = v(vdd)
Bckar ckar_en 0 V = v(vdd)
* 10 ohm series resistance, as bench_power.spice (1 kohm choked the pump's edge currents;
* cells/charge_pump/report.md, session 10)
CL vout vcl 20p
RCL vcl 0 10
IL vout 0 $il
XDUT vdd 0 vout clk rst_n man stg_en ckar_en charge_pump
.ic v(vout)=3.1 v(xdut.n1)=1.6 v(xdut.n2)=2.1 v(xdut.n3)=2.6
* rshunt (1e12 ohm per node) lets the cold ss corner find its first time point; gmin 1e-11
* (tens of pA per junction) stops the time-step collapse seen on vout mid-start-up
* $method_note
.option $options
.control
tran $tstep 120u
meas tran vlo1 avg v(vout) from=35u to=40u
meas tran vhi avg v(vout) from=75u to=80u
meas tran vlo2 avg v(vout) from=115u to=120u
meas tran vpk max v(vout)
$monitor
.endc
.end
