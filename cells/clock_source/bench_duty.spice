* Clock source bench: duty cycle (and frequency, current) of clk for sel low (ring) or high (relaxation).
* coxpump/sim/benches/oscillators.py fills each field written between at-signs: kit corner sections (libs),
* the cell's netlist and name, supply (vdd), selector level (sel), transient step and length (tstep, tstop),
* the start of the measuring window (tmeas, after start-up), the number of periods
* measured (nper) and the Monte Carlo seeding lines (mc, empty without Monte Carlo).
* Short form: a shorter window and a longer step; full form: more periods.
.title @cell@ oscillator bench
@libs@
.include @netlist@

* Gear integration and tighter current/charge tolerances: with the defaults some runs
* stopped ('timestep too small') at the first flip of a latch; the currents here are nA.
* rshunt (1e12 ohm per node, 1 pA at 1 V) lets the operating point converge where gmin and
* source stepping gave NaN (clock_source at tt/ss, -40 and 27 C: 36 corners of the full grid)
.option method=gear abstol=1e-14 chgtol=1e-16 rshunt=1e12
Vdd vdd 0 @vdd@
* charge integrator: Fq copies the current through Vdd into Cq, so v(qvdd) is the charge
* drawn from the supply since t = 0, in nC (the supply current is read from it, below)
Fq qvdd 0 Vdd 1
Cq qvdd 0 1n
.ic v(qvdd)=0
Vss vss 0 0
* enable rises at 0.2 us: the start-up time is measured from here
Ven en 0 PWL(0 0 0.2u 0 0.201u @vdd@)
Vsel sel 0 @sel@
Xdut vdd vss en sel out @cell@
* the clock input of the charge pump (its first driver stage)
Cload out 0 20f

.control
@mc@
tran @tstep@ @tstop@
let vh = @vdd@/2
meas tran t_first WHEN v(out)=vh RISE=1
meas tran t_a WHEN v(out)=vh RISE=1 TD=@tmeas@
meas tran t_b WHEN v(out)=vh RISE=@nlast@ TD=@tmeas@
meas tran t_f WHEN v(out)=vh FALL=1 TD=t_a
* the charge at the two rises that bound the nper periods (interpolated at the crossing):
* AVG i(Vdd) drops the part of the edge spike between the window's ends and the samples
* next to them and read up to 2.8 % low (coxpump/sim/osc_crosscheck.py)
meas tran q_a FIND v(qvdd) WHEN v(out)=vh RISE=1 TD=@tmeas@
meas tran q_b FIND v(qvdd) WHEN v(out)=vh RISE=@nlast@ TD=@tmeas@
let period = (t_b - t_a)/@nper@
let freq = 1/period
let duty = (t_f - t_a)/period
let iq = (q_b - q_a) * 1e-9 / (t_b - t_a)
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
