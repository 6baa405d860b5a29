* Extra phase lag of the drawn core at the thermopile node, 115 kHz

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include etf.spice
.include ../spice/core.spice
.include ../spice/tdsense.spice

* The core is this configuration's only cell, so the rest of the macro comes from the leaf netlists.
.include ../build/xschem/bias.spice
.include ../build/xschem/integrator.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/heater_driver.spice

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

* hold the controls through kit buffers on vdd: running, macro heater off, chop low and ph high
vlow low_source 0 0
vhigh high_source 0 {vdd}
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
rchop low_source chop_in 1k
xchop chop chop_in vdd vss sg13g2_buf_2
rph high_source ph_in 1k
xph ph ph_in vdd vss sg13g2_buf_2

* load the macro with its sensor and drive an unloaded copy from the same heater source
xtds vdd vss vddh vssh iref pd heat chop ph cmp_clk int_rst int_chop etfp etfn vcm hout bs tdsense
xsensor heater 0 sensor_p sensor_n vcm vdd etf
xreference heater 0 reference_p reference_n reference_mid vdd etf

* vhold takes the thermopile's DC term before the AC run, so that the integrator's DC path can be
* weak. It carries no signal current and adds nothing at 115 kHz.
vhold sensor_p etfp dc 0

* vsense_n carries the current into etfn, as vhold does into etfp.
vsense_n sensor_n etfn dc 0

* The copy's midpoint follows vcm, so that both thermopiles see the same junction bias.
ereference reference_mid 0 vcm 0 1

* Heater power is V^2/R, so the small signal rides on a DC bias of vddh/2.
vheater heater 0 dc {vddh/2} ac 1

* The integrator has no DC feedback. The first operating point uses 20 kOhm across each integrating
* capacitor, which holds the integrator against the thermopile's DC term. Once vhold takes that term,
* 100 MOhm replaces it, so that the integrator stays an integrator from 80 Hz up.
rdc_p xtds.outp xtds.vgp r=20k
rdc_n xtds.outn xtds.vgn r=20k

.control
set filetype=ascii

* take the thermopile's DC term from the unloaded copy
op
let dc_term = v(reference_p) - v(reference_n)

* hold it in series with etfp and weaken the integrator's DC path
alter @vhold[dc] = $&dc_term
alter rdc_p = 100meg
alter rdc_n = 100meg
op
write lag_op.raw v(etfp) v(etfn) v(xtds.outp) v(xtds.outn)

* write both thermopiles' outputs at 115 kHz
ac lin 1 115k 115k
write lag_ac.raw v(etfp) v(etfn) v(reference_p) v(reference_n) i(vhold) i(vsense_n)
.endc
.end
