* charge_pump start-up bench: power-up from a discharged output in state 00, then the state
* change 00 -> 11.
* Template: coxpump.sim.benches.charge_pump fills the template fields (netlists, corner, supply,
* timing, clock period, load, numerical method, device-voltage monitor) and runs it. Ideal
* parts (supply, clock, load, state pins) live here, outside the block.
* Power-up: VDD (and the man pin) ramp 0 -> vdd in 100 ns from t = 0, so the operating point
* at t = 0 has every node at 0 V and the load capacitor starts discharged; the ideal clock
* starts at tclk0, after the supply has settled. t90 counts from the clock start.
* Load (the statement of work's "20 pF, 1 uA"; figures from spec/coxpump.yaml design: load_capacitance_f,
* load_current_write_a, load_current_hold_a, clock_frequency_hz):
*  - CL in series with 10 ohm (ESR: the ideal capacitor alone on vout stalls the time step);
*    the ripple is read on the capacitor (v(vout) - v(vcl)), not across the ESR.
*  - a current sink that cannot pull vout below ground: I = il(t) * (1 - exp(-V(vout)/50 mV)),
*    il(t) the write current from the clock start and the hold current after the state change
*    (the PWL control voltage vil, 1 V per A). An ideal current source would pull the
*    discharged output below ground before the pump has anything to deliver; a resistor
*    would load the pump with less than the specified current while vout is still low.
*    Vsink measures the current the sink really draws.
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
VDD vdd 0 PWL(0 0 100n {vd})
* ideal clock from tclk0, period $tper (the clock source is not under test here)
Vclk clk 0 PULSE(0 {vd} $tclk0 2n 2n $thigh $tper)
Vrst rst_n 0 PWL(0 0 $tclk0 0 $trst1 {vd})
Vman man 0 PWL(0 0 100n {vd})
Vstg stg_en 0 PWL(0 0 $tsw 0 $tswr {vd})
Vckar ckar_en 0 PWL(0 0 $tsw 0 $tswr {vd})
CL vout vcl $cl
RCL vcl 0 10
Vil vil 0 PWL(0 0 $tclk0 0 $til1 $il00 $tsw $il00 $tsw1 $il11)
Vsink vout vsnk 0
BIL vsnk 0 I = v(vil) * (1 - exp(-v(vsnk) / 50m))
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
* the load: current drawn by the sink over the state-00 window, and the load capacitance
* as charge into the capacitor branch (through the ESR) over the rise / its voltage change
meas tran iload00 avg i(Vsink) from=$w00a to=$w00b
meas tran vstart find v(vout) at=$tclk0
let v90 = 0.9 * v00
meas tran t90abs when v(vout)=$&v90 rise=1 from=$tclk0
let icl = v(vcl) / 10
meas tran qcl integ icl from=$tclk0 to=$&t90abs
meas tran vcl0 find vcap at=$tclk0
meas tran vcl90 find vcap at=$&t90abs
$monitor
* waveforms of the output and of every monitored node (tests/test_pump_crosscheck.py)
set filetype=binary
write $wave_file $wave_vectors
echo RESULT t0 $tclk0
.endc
.end
