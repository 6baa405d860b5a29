* tdsense comparator offset for the model

* supply the comparator and set its common mode at vdd/2, where the integrator holds its outputs
vvdd vdd 0 {vdd}
vvss vss 0 0

* strobe at 3.68 MHz, high for one slot in two so that each decision is held for the next slot
.param clk_period={1/3.68e6}
vclk clk 0 pulse(0 {vdd} {clk_period} 100p 100p {clk_period-100p} {2*clk_period})

* ramp inp - inn from -5 mV to +5 mV over 100 strobes, so that each decision sees 0.1 mV more
.param ramp_time={200*clk_period}
vinp inp 0 pwl(0 {vdd/2-2.5m} {ramp_time} {vdd/2+2.5m})
vinn inn 0 pwl(0 {vdd/2+2.5m} {ramp_time} {vdd/2-2.5m})

xcomparator vdd vss clk inp inn q comparator
xload_q q vss cparasitic c=15f

.save v(clk) v(inp) v(inn) v(q)
.tran 1n {ramp_time}

.control
run
set wr_singlescale
set wr_vecnames
wrdata model_comparator.txt v(clk) v(inp) v(inn) v(q)
.endc
.end
