* tdsense charge per period with the reference held
.include ../spice/tdsense.spice
.include etf.spice
.include system.spice
venable enable 0 pwl(0 0 0.5u 0 0.5002u {vdd})
.param period={32*clk_period}

* Release int_rst 8 slots after wake-up, and keep counting past the end of the run
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl_charge.vvp"] delay=100p)

* pd falls on the fourth rising clock edge, and int_rst 8 slots later
.param t_release={100.2n+12*clk_period}

* Periods after the release: one in which the integrator recovers from its reset, two with the heater
* off, one in which the heater starts, one with phi0 and one with phi1. The bench, not the comparator, picks the reference: the level of decision at the slot 5
* that ends a period holds for the next one.
vdecision decision 0 pwl(0 0 {t_release+4.5*period} 0 {t_release+4.5*period+1n} {vdd})

* Keep the heater off until slot 21 of the fourth period, so that its first pulse starts in slot 0
vheater_on heater_on 0 pwl(0 0 {t_release+3.5*period} 0 {t_release+3.5*period+1n} {vdd})
.model heater_gate d_and(rise_delay=10p fall_delay=10p)
abridge_heater_on [heater_on] [heater_on_d] to_digital
agate_heat [heat_d heater_on_d] heat_gated_d heater_gate
abridge_heat [heat_gated_d] [heat_drive] to_analog

.save v(cmp_clk) v(int_rst) v(int_chop) v(xdut.outp) v(xdut.outn)
.option reltol=1e-3 abstol=1e-10 chgtol=1e-13
.tran 250n {t_release+6*period+2*clk_period}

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
