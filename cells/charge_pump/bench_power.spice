* charge_pump held-state bench (man=1): one of the four states set by the pins, steady
* input power, output level, ripple and the reducer level. Purely capacitive load by
* default (input_power_ratio condition) or a dc load current.
* Starts from given node voltages (.ic): the hand estimate, or the node voltages a first run
* read with the clock low (coxpump/sim/pump_bench.py run_state: settle with 1 pF on vout, then
* measure with 20 pF from the same charge state of every capacitor; or start from a forced
* load-line point at the load, pump_bench.run_at_load).
.include $pump_netlist
.include $counter_netlist
.include sg13g2_stdcell.spice
$corner_libs
.param vd=$vdd_v
VDD vdd 0 {vd}
* clock: period and frequency from spec/coxpump.yaml design (clock_frequency_hz)
Vclk clk 0 PULSE(0 {vd} $tck_delay 2n 2n $tck_high $tck)
Vrst rst_n 0 0
Vman man 0 {vd}
Vstg stg_en 0 $stg_v
Vckar ckar_en 0 $ckar_v
* 10 ohm series resistance (the ESR of the start-up bench). Not 1 kohm: the pump's edge
* currents through 1 kohm swung vout by 0.5 V each cycle and choked the reversion current of
* stage 4, which read P00 17 % low and vout 36 mV high against a power-up run (issue 26;
* cells/charge_pump/report.md, session 10); 10 ohm completes under gear-2 from the .ic start
CL vout vcl $cl
RCL vcl 0 10
* the dc load: ramped in over 0.5-1.5 us from a start without it, or on from t = 0 when the
* start is a steady state at that load (pump_bench.run_at_load)
IL vout 0 PWL(0 $il0 $il_t1 $il0 $il_t2 $il)
XDUT vdd 0 vout clk rst_n man stg_en ckar_en charge_pump
.ic $ic_line
* charge integrator (cross-check of the input power, coxpump/sim/crosscheck.py): Fq copies
* the current drawn from VDD into Cq, so v(qvdd) is the charge drawn since t = 0 in nC
Fq qvdd 0 VDD 1
Cq qvdd 0 1n
.ic v(qvdd)=0
* rshunt (1e12 ohm per node) lets the cold ss corner find its first time point; gmin 1e-11
* (tens of pA per junction) stops the time-step collapse seen on vout mid-start-up
* $method_note
.option $options
.control
$seed_cmd
tran $tstep $tstop
meas tran vavg avg v(vout) from=$wa to=$wb
meas tran vmax max v(vout) from=$wa to=$wb
meas tran vmin min v(vout) from=$wa to=$wb
meas tran ivdd avg i(VDD) from=$wa to=$wb
* the charge 1 ns before each end of the window (whole periods, both before a clock edge):
* read at the stop time itself, find can fall outside the last time point
meas tran qvdd_a find v(qvdd) at=$qa
meas tran qvdd_b find v(qvdd) at=$qb
meas tran vckavg avg v(xdut.vck) from=$wa to=$wb
meas tran vdrift avg v(vout) from=$wd to=$we
* ripple: peak-to-peak of the load capacitor's own voltage (vout minus its series node) over
* the last two clock periods
let vcap = v(vout) - v(vcl)
meas tran vcmax max vcap from=$ra to=$wb
meas tran vcmin min vcap from=$ra to=$wb
$snap_meas
$monitor
.endc
.end
