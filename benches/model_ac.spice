* tdsense blocks in small signal for the model

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include etf.spice

* The core output common mode and the sensor diodes leave the operating point badly conditioned at
* ss -40 C, so every node gets 1 TOhm to ground.
.options rshunt=1e12

* supply the blocks
vvdd vdd 0 {vdd}
vvss vss 0 0

* PTAT reference current, 10 uA at 300 K, through the bench mirror
.include reference.spice
xreference vdd iref reference

* hold the controls through kit buffers on vdd: running, chop low, ph high, int_chop low
vlow low_source 0 0
vhigh high_source 0 {vdd}
rpd low_source pd_in 1k
xpd pd pd_in vdd vss sg13g2_buf_2
rint_rst low_source int_rst_in 1k
xint_rst int_rst int_rst_in vdd vss sg13g2_buf_2
rint_chop low_source int_chop_in 1k
xint_chop int_chop int_chop_in vdd vss sg13g2_buf_2
rcmp_clk low_source cmp_clk_in 1k
xcmp_clk cmp_clk cmp_clk_in vdd vss sg13g2_buf_2
rchop low_source chop_in 1k
xchop chop chop_in vdd vss sg13g2_buf_2
rph high_source ph_in 1k
xph ph ph_in vdd vss sg13g2_buf_2

* The macro's blocks and wire loads, with 0 V sources that read the core's current into the integrator
xbias vdd vss iref pd vcm vocm ib_gm ib_int bias
xcore vdd vss pd ib_gm vocm etfp etfn chop ph int_chop core_p core_n core
vcore_p core_p vgp dc 0 ac 0
vcore_n core_n vgn dc 0 ac 0
xintegrator vdd vss pd ib_int vocm int_rst int_chop vgp vgn outp outn integrator
xcomparator vdd vss cmp_clk outn outp bs comparator
xwire_vgp vgp vss cparasitic c=30f
xwire_vgn vgn vss cparasitic c=30f
xwire_outp outp vss cparasitic c=25f
xwire_outn outn vss cparasitic c=25f
xwire_ib_gm ib_gm vss cparasitic c=20f
xwire_ib_int ib_int vss cparasitic c=20f
xwire_vocm vocm vss cparasitic c=40f
xwire_vcm vcm vss cparasitic c=20f

* The sensor with its heater off is the core's source; the probe in series with etfp drives it
xsensor 0 0 sensor_p etfn vcm vdd etf noisy=0
vprobe etfp sensor_p dc 0 ac 0

* The integrator has no DC feedback and would rail in the operating point. 10 GOhm across each
* integrating capacitor sets it and acts below 1 Hz.
rdc_p outp vgp 10g
rdc_n outn vgn 10g

* differential test current into the virtual ground, from vgn to vgp
itest vgn vgp dc 0 ac 0

.control
set filetype=ascii
op
write model_ac_op.raw v(vcm) v(vocm) v(outp) v(outn)

* core current into the integrator per volt at the thermopile, at every multiple of 115 kHz
alter @vprobe[acmag] = 1
ac lin 512 115k 58.88meg
write model_ac_gm.raw i(vcore_p) i(vcore_n)
alter @vprobe[acmag] = 0

* conductance of the core at the virtual ground, 1 V differential in series with its outputs
alter @vcore_p[acmag] = 0.5
alter @vcore_n[acmag] = -0.5
ac lin 1 1k 1k
write model_ac_load.raw i(vcore_p) i(vcore_n)
alter @vcore_p[acmag] = 0
alter @vcore_n[acmag] = 0

* integrator transimpedance at 0.1 Hz and 115 kHz, and the virtual ground against its output
alter @itest[acmag] = 1
ac lin 2 0.1 0.2
write model_ac_gain.raw v(outp) v(outn) v(vgp) v(vgn)
ac lin 1 115k 115k
write model_ac_capacitance.raw v(outp) v(outn)
alter @itest[acmag] = 0

* integrator output against a DC differential current
dc itest -1n 1n 2p
write model_ac_swing.raw v(outp) v(outn)
.endc
.end
