* Chopped transconductor noise at 115 kHz, estimate from .noise

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include etf.spice
.include ../spice/core.spice
.include ../spice/tdsense.spice

* The core output common mode and the sensor diodes leave the operating point badly conditioned at
* ss -40 C, so every node gets 1 TOhm to ground. Its current noise is far below the readout's.
.options rshunt=1e12

* supply the macro
vvdd vdd 0 {vdd}
vvss vss 0 0
vvddh vddh 0 {vddh}
vvssh vssh 0 0

* PTAT reference current, 10 uA at 300 K, through the bench mirror
.include reference.spice
xreference vdd iref reference

* hold the controls through kit buffers on vdd: running, heater off, chop low and ph high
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

* load the macro with a noiseless sensor; the probe in series with etfp is the input of .noise
xtds vdd vss vddh vssh iref pd heat chop ph cmp_clk int_rst int_chop etfp etfn vcm hout bs tdsense
xsensor hout vssh sensor_p etfn vcm vdd etf noisy=0
vprobe etfp sensor_p dc 0 ac 0

* The integrator has no DC feedback and would rail in the operating point. 10 GOhm across each
* integrating capacitor sets it and acts below 1 Hz, far from 115 kHz. noisy=0 keeps it out of the figure.
rdc_p xtds.outp xtds.vgp 10g noisy=0
rdc_n xtds.outn xtds.vgn 10g noisy=0

* inject a differential test current at the core outputs
itest_p 0 xtds.xcore.op dc 0 ac 0
itest_n 0 xtds.xcore.on dc 0 ac 0

* report the simulator temperature as a node voltage
btemperature temperature 0 v=temper

.control
set filetype=ascii
op
wrdata noise_temperature.txt v(temperature)

* measure the gain from the probe to the integrator output at every multiple of 115 kHz
alter @vprobe[acmag] = 1
ac lin 497 115k 57.155meg
write noise_gain.raw v(xtds.outp) v(xtds.outn)
alter @vprobe[acmag] = 0

* measure the transimpedance from the core outputs to the integrator output
alter @itest_p[acmag] = 1
alter @itest_n[acmag] = -1
ac lin 497 115k 57.155meg
write noise_transimpedance.raw v(xtds.outp) v(xtds.outn)
alter @itest_p[acmag] = 0
alter @itest_n[acmag] = 0

* collect every contribution at 115 kHz and beside each odd chopper harmonic up to the 31st
shell rm -f noise_spectra.raw
set appendwrite
noise v(xtds.outp,xtds.outn) vprobe lin 1 115k 115k 1
write noise_spectra.raw
foreach k 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31
  let f_low = (16 * $k - 1) * 115k
  let f_high = (16 * $k + 1) * 115k
  noise v(xtds.outp,xtds.outn) vprobe lin 2 $&f_low $&f_high 1
  setplot previous
  write noise_spectra.raw
end
.endc
.end
