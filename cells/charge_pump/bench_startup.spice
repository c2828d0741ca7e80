* charge_pump start-up bench: state 00 from power-up, then the state change 00 -> 11.
* Template: coxpump.sim.benches.charge_pump fills the template fields (netlists, corner, supply,
* timing, numerical method, device-voltage monitor) and runs it. Ideal parts (supply, clock,
* load, state pins) live here, outside the block.
* The state change is made by the pins (man=1, stg_en and ckar_en rise at the counter's expiry,
* TC clock cycles after reset): with the counter itself driving it, ngspice 45 loses the time
* step at clock edges inside the kit's flip-flop netlists (the counter alone reproduces it; see
* cells/charge_pump/report.md). The counter's expiry at transistor level has its own bench
* (coxpump.sim.counter.transistor_bench).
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
Vman man 0 {vd}
Vstg stg_en 0 PWL(0 0 $tsw 0 $tswr {vd})
Vckar ckar_en 0 PWL(0 0 $tsw 0 $tswr {vd})
* load: 20 pF, write current in state 00, hold current after the state change.
* 10 ohm series resistance: the ideal capacitor alone on vout stalls the time step.
CL vout vcl 20p
RCL vcl 0 10
IL vout 0 PWL(0 0 $tclk0 0 $til1 $il00 $tsw $il00 $tsw1 $il11)
XDUT vdd 0 vout clk rst_n man stg_en ckar_en charge_pump
* $method_note
.option $options
.control
tran $tstep $tstop
meas tran v00 avg v(vout) from=$w00a to=$w00b
meas tran v11 avg v(vout) from=$w11a to=$w11b
meas tran v11early avg v(vout) from=$w11e to=$w11f
let vcap = v(vout) - v(vcl)
meas tran vmax00 max vcap from=$r00a to=$r00b
meas tran vmin00 min vcap from=$r00a to=$r00b
meas tran vmax11 max vcap from=$r11a to=$r11b
meas tran vmin11 min vcap from=$r11a to=$r11b
meas tran ivdd00 avg i(VDD) from=$w00a to=$w00b
meas tran ivdd11 avg i(VDD) from=$w11a to=$w11b
meas tran vck00 avg v(xdut.vck) from=$w00a to=$w00b
meas tran vck11 avg v(xdut.vck) from=$w11a to=$w11b
meas tran tdone when v(xdut.stg)=$vhalf rise=1
let v90 = 0.9 * v00
meas tran t90abs when v(vout)=$&v90 rise=1
$monitor
echo RESULT t0 $tclk0
.endc
.end
