* Stability of the integrator and common-mode loops

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include etf.spice
.include ../spice/core.spice

* The operating point ends in NaN at ss -40 C without a path to ground on every node, so each gets
* 1 TOhm. It loads no node of these loops by more than a thousandth.
.options rshunt=1e12

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvssh vssh 0 0

* PTAT reference current, 10 uA at 300 K, through the bench mirror
.include reference.spice
xreference vdd iref reference

* static controls from kit buffers on vdd, chopper and demodulator parked
vlow low_source 0 0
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
rph low_source ph_in 1k
xph ph ph_in vdd vss sg13g2_buf_2

* readout blocks joined as in the macro, with its wire loads
* The heater driver is left out and the heater unpowered. The driver has no part in these loops, and
* its level shifter stalls the operating point at ss/-40C.
xbias vdd vss iref pd vcm vocm ib_gm ib_int bias
xcore vdd vss pd ib_gm vocm etfp etfn chop ph int_chop vgp vgn core
xint vdd vss pd ib_int vocm int_rst int_chop vgp vgn outp outn integrator
xcmp vdd vss cmp_clk outn outp bs comparator
xsensor vssh vssh etfp etfn vcm vdd etf noisy=0
xwire_vgp vgp vss cparasitic c=30f
xwire_vgn vgn vss cparasitic c=30f
xwire_outp outp vss cparasitic c=25f
xwire_outn outn vss cparasitic c=25f
xwire_ib_gm ib_gm vss cparasitic c=20f
xwire_ib_int ib_int vss cparasitic c=20f
xwire_vocm vocm vss cparasitic c=40f
xwire_vcm vcm vss cparasitic c=20f
xwire_cmp_clk cmp_clk vss cparasitic c=15f
xwire_bs bs vss cparasitic c=15f

* The integrator has no DC feedback, so 10 GOhm across each integrating capacitor sets the operating
* point. It acts below 1 Hz and joins the capacitor as one branch, which the loop analysis allows.
rdc_p outp vgp 10g
rdc_n outn vgn 10g

* start the operating point search from the common-mode levels, which it needs at ss/-40C
.nodeset v(vocm)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

* AC test currents, all zero in the operating point
iout_p 0 outp dc 0 ac 0
iout_n 0 outn dc 0 ac 0
ivg_p 0 vgp dc 0 ac 0
ivg_n 0 vgn dc 0 ac 0
iint_cmfb 0 xint.cmfb dc 0 ac 0
iint_cm1 0 xint.cm1 dc 0 ac 0
iint_ap 0 xint.ap dc 0 ac 0
iint_an 0 xint.an dc 0 ac 0
igm_cmfb 0 xcore.xtransconductor.cmfb dc 0 ac 0
igm_op 0 xcore.op dc 0 ac 0
igm_on 0 xcore.on dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
op
print v(outp) v(outn) v(vgp) v(vgn) v(xint.cmfb) v(xint.cm1) v(xcore.xtransconductor.cmfb)

* Each loop gain comes from node test currents, two AC runs a loop, with no cut. Each run writes
* the nodes of its loop, and scripts/stability_post.py forms the loop gains and margins.

* drive outp, outn differentially
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = -1
ac dec 40 100 1g
write stability_output_dm.raw v(outp) v(outn) v(vgp) v(vgn)
ac dec 5 10m 1
write stability_output_dm_dc.raw v(outp) v(outn) v(vgp) v(vgn)
alter @iout_p[acmag] = 0
alter @iout_n[acmag] = 0

* drive vgp, vgn differentially
alter @ivg_p[acmag] = 1
alter @ivg_n[acmag] = -1
ac dec 40 100 1g
write stability_input_dm.raw v(outp) v(outn) v(vgp) v(vgn)
ac dec 5 10m 1
write stability_input_dm_dc.raw v(outp) v(outn) v(vgp) v(vgn)
alter @ivg_p[acmag] = 0
alter @ivg_n[acmag] = 0

* drive outp, outn in common mode
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = 1
ac dec 40 100 1g
write stability_output_cm.raw v(outp) v(outn) v(xint.cmfb)
alter @iout_p[acmag] = 0
alter @iout_n[acmag] = 0

* drive the output common-mode control node
alter @iint_cmfb[acmag] = 1
ac dec 40 100 1g
write stability_output_cm_control.raw v(outp) v(outn) v(xint.cmfb)
alter @iint_cmfb[acmag] = 0

* drive the first-stage outputs in common mode
alter @iint_ap[acmag] = 1
alter @iint_an[acmag] = 1
ac dec 40 100 1g
write stability_first_stage_cm.raw v(xint.ap) v(xint.an) v(xint.cm1)
alter @iint_ap[acmag] = 0
alter @iint_an[acmag] = 0

* drive the first-stage common-mode control node
alter @iint_cm1[acmag] = 1
ac dec 40 100 1g
write stability_first_stage_cm_control.raw v(xint.ap) v(xint.an) v(xint.cm1)
alter @iint_cm1[acmag] = 0

* drive the transconductor outputs in common mode
alter @igm_op[acmag] = 1
alter @igm_on[acmag] = 1
ac dec 40 100 1g
* copy the core's nodes under fixed names, which an extracted core's flat names would change
let core_op = v(xcore.op)
let core_on = v(xcore.on)
let transconductor_cmfb = v(xcore.xtransconductor.cmfb)
write stability_transconductor_cm.raw core_op core_on transconductor_cmfb
alter @igm_op[acmag] = 0
alter @igm_on[acmag] = 0

* drive the transconductor common-mode control node
alter @igm_cmfb[acmag] = 1
ac dec 40 100 1g
* copy the core's nodes under fixed names, which an extracted core's flat names would change
let core_op = v(xcore.op)
let core_on = v(xcore.on)
let transconductor_cmfb = v(xcore.xtransconductor.cmfb)
write stability_transconductor_cm_control.raw core_op core_on transconductor_cmfb
alter @igm_cmfb[acmag] = 0
.endc
.end
