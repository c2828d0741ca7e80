* charge_pump load-line bench (man=1, held state): vout is held by an ideal source at a
* chosen fraction of 3*VDD and the average current the pump delivers into it is measured.
* Two such points give the pump's Thevenin line (open-circuit voltage, output resistance),
* hence its steady output at any load: VCE against load without waiting the output's
* long settling time (tau = Rout * CL). Internal nodes start on the line (.ic).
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
* the force source, through 10 ohm (the start-up bench's ESR): not 1 kohm, which swung vout
* by 0.5 V each cycle and choked the pump's edge currents (issue 26: the held bench read P00
* 17 % low and vout 36 mV high with 1 kohm against a power-up run; cells/charge_pump/report.md,
* session 10)
Vforce vf 0 $vforce
Rforce vf vout 10
XDUT vdd 0 vout clk rst_n man stg_en ckar_en charge_pump
.ic v(xdut.n1)=$n1_ic v(xdut.n2)=$n2_ic v(xdut.n3)=$n3_ic
* rshunt (1e12 ohm per node) lets the cold ss corner find its first time point; gmin 1e-11
* (tens of pA per junction) stops the time-step collapse seen on vout mid-start-up
* $method_note
.option $options
.control
tran $tstep $tstop
* current out of the pump into the forced node (positive = delivered)
meas tran iout avg i(Vforce) from=$wa to=$wb
meas tran ioutearly avg i(Vforce) from=$wd to=$we
meas tran ivdd avg i(VDD) from=$wa to=$wb
* the reducer's level at this load (a reading of reducer_half_level's node in another bench)
meas tran vckavg avg v(xdut.vck) from=$wa to=$wb
$snap_meas
.endc
.end
