* Break-before-make gaps of the chopper and demodulator drivers

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include etf.spice
.include ../spice/core.spice
.include ../spice/tdsense.spice

* The core output common mode and the sensor diodes leave the operating point badly conditioned at
* ss -40 C, so every node gets 1 TOhm to ground.
.options rshunt=1e12

* supply the macro
vvdd vdd 0 {vdd}
vvss vss 0 0
vvddh vddh 0 {vddh}
vvssh vssh 0 0

* PTAT reference current, 10 uA at 300 K
biref vdd iref i={10e-6 * (temper + 273.15) / 300}

* hold the other controls through kit buffers on vdd: running, heater off
vlow low_source 0 0
rpd low_source pd_in 1k
xpd pd pd_in vdd vss sg13g2_buf_2
rint_rst low_source int_rst_in 1k
xint_rst int_rst int_rst_in vdd vss sg13g2_buf_2
rint_chop low_source int_chop_in 1k
xint_chop int_chop int_chop_in vdd vss sg13g2_buf_2
rheat low_source heat_in 1k
xheat heat heat_in vdd vss sg13g2_buf_2
rcmp_clk low_source cmp_clk_in 1k
xcmp_clk cmp_clk cmp_clk_in vdd vss sg13g2_buf_2

* toggle chop and ph together, as a constant reference does, with the 100 ps edges of the bridges
vtoggle toggle_in 0 pwl(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0)
xchop chop toggle_in vdd vss sg13g2_buf_2
xph ph toggle_in vdd vss sg13g2_buf_2

* the macro with its sensor on the inputs
xtds vdd vss vddh vssh iref pd heat chop ph cmp_clk int_rst int_chop etfp etfn vcm hout bs tdsense
xsensor hout vssh etfp etfn vcm vdd etf noisy=0

* The integrator has no DC feedback and would rail in the operating point. 10 GOhm across each
* integrating capacitor sets it and acts below 1 Hz.
rdc_p xtds.outp xtds.vgp 10g
rdc_n xtds.outn xtds.vgn 10g

.control
tran 1p 400n 0 1n
set wr_singlescale
set wr_vecnames
wrdata gaps.txt v(chop) v(ph) v(xtds.xcore.xtransconductor.straight) v(xtds.xcore.xtransconductor.crossed) v(xtds.xcore.xdemodulator.direct) v(xtds.xcore.xdemodulator.crossed)
.endc
.end
