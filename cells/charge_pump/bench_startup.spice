* charge_pump start-up bench: state 00 from power-up, counter expiry, state 11.
* Template: coxpump.sim.benches.charge_pump fills the template fields (netlists, corner, supply,
* timing, device-voltage monitor) and runs it. Ideal parts (supply, clock, load) live
* here, outside the block.
* Full form: tstop = TC + 90 us; short form: TC + 12 us (through the state change).
.include $pump_netlist
.include $counter_netlist
.include sg13g2_stdcell.spice
$corner_libs
.param vd=$vdd_v
VDD vdd 0 {vd}
* 1 MHz clock from tclk0 (ideal: the clock source is not under test here)
Vclk clk 0 PULSE(0 {vd} $tclk0 2n 2n 498n 1u)
Vrst rst_n 0 PWL(0 0 $tclk0 0 $trst1 {vd})
Vman man 0 0
Vstg stg_en 0 0
Vckar ckar_en 0 0
* load: 20 pF, write current in state 00, hold current after the counter expires
* 1 kohm series resistance (20 ns with CL, far below the 1 us clock): an ideal or 10 ohm
* capacitor alone on vout stalls the time step at start-up
CL vout vcl 20p
RCL vcl 0 1k
IL vout 0 PWL(0 0 $tclk0 0 $til1 $il00 $tsw $il00 $tsw1 $il11)
XDUT vdd 0 vout clk rst_n man stg_en ckar_en charge_pump
* rshunt (1e12 ohm per node) lets the cold ss corner find its first time point; gmin 1e-10
* and reltol 2e-3 (start-up only: ~0.1-0.4 nA per junction) stop the time-step collapse seen
* on vout mid-start-up (gmin 1e-11 alone did not)
.option method=gear rshunt=1e12 gmin=1e-10 reltol=2e-3
.control
tran $tstep $tstop
meas tran v00 avg v(vout) from=$w00a to=$w00b
meas tran v11 avg v(vout) from=$w11a to=$w11b
meas tran v11early avg v(vout) from=$w11e to=$w11f
meas tran vmax00 max v(vout) from=$r00a to=$r00b
meas tran vmin00 min v(vout) from=$r00a to=$r00b
meas tran vmax11 max v(vout) from=$r11a to=$r11b
meas tran vmin11 min v(vout) from=$r11a to=$r11b
meas tran ivdd00 avg i(VDD) from=$w00a to=$w00b
meas tran ivdd11 avg i(VDD) from=$w11a to=$w11b
meas tran vck00 avg v(xdut.vck) from=$w00a to=$w00b
meas tran vck11 avg v(xdut.vck) from=$w11a to=$w11b
meas tran tdone when v(xdut.done)=$vhalf rise=1
let v90 = 0.9 * v00
meas tran t90abs when v(vout)=$&v90 rise=1
$monitor
echo RESULT t0 $tclk0
.endc
.end
