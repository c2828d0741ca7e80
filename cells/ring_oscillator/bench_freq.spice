* Oscillator bench: frequency, duty cycle and supply current, start-up from enable.
* coxpump/sim/benches/oscillators.py fills each field written between at-signs: kit corner sections (libs),
* the cell's netlist and name, supply (vdd), transient step and length (tstep, tstop),
* the start of the measuring window (tmeas, after start-up), the number of periods
* measured (nper) and the Monte Carlo seeding lines (mc, empty without Monte Carlo).
* Short form: a shorter window and a longer step; full form: more periods.
.title @cell@ oscillator bench
@libs@
.include @netlist@

* Gear integration and tighter current/charge tolerances: with the defaults some runs
* stopped ('timestep too small') at the first flip of a latch; the currents here are nA
.option method=gear abstol=1e-14 chgtol=1e-16
Vdd vdd 0 @vdd@
Vss vss 0 0
* enable rises at 0.2 us: the start-up time is measured from here
Ven en 0 PWL(0 0 0.2u 0 0.201u @vdd@)
Xdut vdd vss en out @cell@
* the gate load of the selector (clock_source input)
Cload out 0 5f

.control
@mc@
tran @tstep@ @tstop@
let vh = @vdd@/2
meas tran t_first WHEN v(out)=vh RISE=1
meas tran t_a WHEN v(out)=vh RISE=1 TD=@tmeas@
meas tran t_b WHEN v(out)=vh RISE=@nlast@ TD=@tmeas@
meas tran t_f WHEN v(out)=vh FALL=1 TD=t_a
meas tran i_avg AVG i(Vdd) FROM=t_a TO=t_b
let period = (t_b - t_a)/@nper@
let freq = 1/period
let duty = (t_f - t_a)/period
let iq = -i_avg
let tstart = t_first - 0.2e-6
echo RESULT freq $&freq
echo RESULT duty $&duty
echo RESULT current $&iq
echo RESULT t_start $&tstart
* the waveform for the cross-checks (coxpump/sim/osc_crosscheck.py): columns time, v(out),
* i(Vdd), one row per time point of the transient; written after the measures, changes none
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) i(Vdd)
.endc
.end
