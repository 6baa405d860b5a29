* tdsense charge per period with the reference held
.include ../spice/tdsense.spice
.include etf.spice
.include system.spice
venable enable 0 pwl(0 0 0.5u 0 0.5002u {vdd})
.param period={32*clk_period}

* Release int_rst 8 slots after wake-up, and keep counting past the end of the run
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl_charge.vvp"] delay=100p)

* pd falls on the fourth rising clock edge, and int_rst 8 slots later, at the start of a slot 5
.param t_release={100.2n+12*clk_period}

* Periods after the release, each ending at a strobe:
*   1       the integrator recovers from its reset, heater off
*   2, 3    offset with the heater off, int_chop high then low
*   4       the heater starts in its last four slots
*   5, 6    offset with the heater switching, int_chop low then high
*   7 to 9  the sensor's heat reaches the line from slot 8 of the heater period that period 7 starts in
*   10, 11  phi0 with int_chop high, then phi1 with int_chop low
* Until period 7 the sensor's thermal drive is held at the heater's mean power, so that the line sits at
* its DC level in both offset pairs and the heater's edges reach the readout in periods 5 and 6.

* Take the references in the sensor's steady state, three periods after its heat is let in. From slot 8
* the heater's switched part has no mean over the half period before or after, so the line starts at
* its DC level without a step. The bench sensor alone, with an ideal heater, then moves the mean by at
* most 0.00003 (125 C) from period 10 on, against 0.00007 one period earlier, and a line that starts
* cold still by 0.00008 (27 C) three periods after the heater's first pulse. A tenth of the 0.0005 of
* mean that the readout's phase may take is 0.00004.
.param t_sensor={t_release+6*period+3*clk_period}
vsensor_gate sensor_gate 0 pwl(0 0 {t_sensor} 0 {t_sensor+1n} 1)
* The held power is 0.971 of vddh^2 / 2R (the charge run at tt heats with 0.977); 5% of error in it
* moves the mean by less than 0.00001 at period 10.
xetf hout vssh etfp etfn vcm vdd sensor_gate etf_gated power={0.971*vddh*vddh/576}

* The bench, not the comparator, picks the reference: the decision level at the slot 5 that ends a
* period holds for the next. Periods 7 to 9 alternate the references, so that the integrator stays
* near its middle.
vdecision decision 0 pwl(0 0
+ {t_release+5.5*period} 0 {t_release+5.5*period+1n} {vdd}
+ {t_release+6.5*period} {vdd} {t_release+6.5*period+1n} 0
+ {t_release+7.5*period} 0 {t_release+7.5*period+1n} {vdd}
+ {t_release+8.5*period} {vdd} {t_release+8.5*period+1n} 0
+ {t_release+9.5*period} 0 {t_release+9.5*period+1n} {vdd})

* Keep the heater off until slot 21 of the period that period 4 starts in, so that its first pulse
* starts in slot 0
vheater_on heater_on 0 pwl(0 0 {t_release+3.5*period} 0 {t_release+3.5*period+1n} {vdd})
.model heater_gate d_and(rise_delay=10p fall_delay=10p)
abridge_heater_on [heater_on] [heater_on_d] to_digital
agate_heat [heat_d heater_on_d] heat_gated_d heater_gate
abridge_heat [heat_gated_d] [heat_drive] to_analog

.save v(cmp_clk) v(int_rst) v(int_chop) v(xdut.outp) v(xdut.outn)
.option reltol=1e-3 abstol=1e-10 chgtol=1e-13
.tran 250n {t_release+11*period+2*clk_period}

.control
* ngspice forces trtol to 1 with XSPICE devices present, and only xtrtol overrides it. 3 stopped
* some runs on a time step too small within a microsecond of wake-up, and 2 stopped two of nine
* conversions at a strobe whose decision changed, late in the run. 1 is ngspice's own setting here.
set xtrtol=1
run
set wr_singlescale
set wr_vecnames
wrdata charge.txt v(cmp_clk) v(int_rst) v(int_chop) v(xdut.outp) v(xdut.outn)
.endc
