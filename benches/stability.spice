* Stability of the integrator and common-mode loops

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include etf.spice
.include ../spice/core.spice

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
xcore vdd vss pd ib_gm vocm etfp etfn chop ph vgp vgn core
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
op
print v(outp) v(outn) v(vgp) v(vgn) v(xint.cmfb) v(xint.cm1) v(xcore.xtransconductor.cmfb)

* Each loop gain comes from node test currents, two AC runs a loop, with no cut.
* Integrator loop: the capacitor branch joins port a (outp, outn) to port b (vgp, vgn) and is the only
* path from b back to a. With Y the two-port admittance of the runs, g = -Yba is that branch and
* T = (Yab - Yba) / (ya + yb + ya yb / g), where ya = Yaa + Yba and yb = Ybb + Yba.
* Common-mode loops: x is the node where the common-mode amplifier drives the gates and y the common
* mode that it senses. The two halves of the loop are the only paths between x and y, so
* T = -Yxy Yyx / (Yxx Yyy) = -Zxy Zyx / (Zxx Zyy), the Middlebrook loop gain at a cut in x. Parasitic
* capacitance from y back to the gate side is the one difference; it moves a margin by a few degrees
* only where a loop gain stays near one over a decade.

* drive outp, outn differentially
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = -1
ac dec 40 100 1g
let dm_va1 = v(outp) - v(outn)
let dm_vb1 = v(vgp) - v(vgn)
alter @iout_p[acmag] = 0
alter @iout_n[acmag] = 0

* drive vgp, vgn differentially
alter @ivg_p[acmag] = 1
alter @ivg_n[acmag] = -1
ac dec 40 100 1g
let dm_va2 = v(outp) - v(outn)
let dm_vb2 = v(vgp) - v(vgn)
alter @ivg_p[acmag] = 0
alter @ivg_n[acmag] = 0

* drive outp, outn in common mode
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = 1
ac dec 40 100 1g
let ocm_vy1 = (v(outp) + v(outn)) / 2
let ocm_vx1 = v(xint.cmfb)
alter @iout_p[acmag] = 0
alter @iout_n[acmag] = 0

* drive the output common-mode control node
alter @iint_cmfb[acmag] = 1
ac dec 40 100 1g
let ocm_vy2 = (v(outp) + v(outn)) / 2
let ocm_vx2 = v(xint.cmfb)
alter @iint_cmfb[acmag] = 0

* drive the first-stage outputs in common mode
alter @iint_ap[acmag] = 1
alter @iint_an[acmag] = 1
ac dec 40 100 1g
let fcm_vy1 = (v(xint.ap) + v(xint.an)) / 2
let fcm_vx1 = v(xint.cm1)
alter @iint_ap[acmag] = 0
alter @iint_an[acmag] = 0

* drive the first-stage common-mode control node
alter @iint_cm1[acmag] = 1
ac dec 40 100 1g
let fcm_vy2 = (v(xint.ap) + v(xint.an)) / 2
let fcm_vx2 = v(xint.cm1)
alter @iint_cm1[acmag] = 0

* drive the transconductor outputs in common mode
alter @igm_op[acmag] = 1
alter @igm_on[acmag] = 1
ac dec 40 100 1g
let tcm_vy1 = (v(xcore.op) + v(xcore.on)) / 2
let tcm_vx1 = v(xcore.xtransconductor.cmfb)
alter @igm_op[acmag] = 0
alter @igm_on[acmag] = 0

* drive the transconductor common-mode control node
alter @igm_cmfb[acmag] = 1
ac dec 40 100 1g
let tcm_vy2 = (v(xcore.op) + v(xcore.on)) / 2
let tcm_vx2 = v(xcore.xtransconductor.cmfb)
alter @igm_cmfb[acmag] = 0

* form the integrator loop gain; both runs inject two units, so Z = v / 2
let zaa = ac1.dm_va1 / 2
let zba = ac1.dm_vb1 / 2
let zab = ac2.dm_va2 / 2
let zbb = ac2.dm_vb2 / 2
let det = zaa * zbb - zab * zba
let yaa = zbb / det
let ybb = zaa / det
let yab = -zab / det
let yba = -zba / det
let ya = yaa + yba
let yb = ybb + yba
let t_dm = (yab - yba) / (ya + yb + ya * yb / (-yba))

* form the common-mode loop gains; port y takes two units, port x one
let t_ocm = -(ac3.ocm_vx1 / 2) * ac4.ocm_vy2 / ((ac3.ocm_vy1 / 2) * ac4.ocm_vx2)
let t_fcm = -(ac5.fcm_vx1 / 2) * ac6.fcm_vy2 / ((ac5.fcm_vy1 / 2) * ac6.fcm_vx2)
let t_tcm = -(ac7.tcm_vx1 / 2) * ac8.tcm_vy2 / ((ac7.tcm_vy1 / 2) * ac8.tcm_vx2)

* unwrap each phase from 100 Hz, where every loop gain is well above one
let dm_db = db(t_dm)
let dm_pm = 180 + 180 / pi * cph(t_dm)
let dm_pm = dm_pm - 360 * floor((dm_pm[0] - 180) / 360 + 0.5)
let ocm_db = db(t_ocm)
let ocm_pm = 180 + 180 / pi * cph(t_ocm)
let ocm_pm = ocm_pm - 360 * floor((ocm_pm[0] - 180) / 360 + 0.5)
let fcm_db = db(t_fcm)
let fcm_pm = 180 + 180 / pi * cph(t_fcm)
let fcm_pm = fcm_pm - 360 * floor((fcm_pm[0] - 180) / 360 + 0.5)
let tcm_db = db(t_tcm)
let tcm_pm = 180 + 180 / pi * cph(t_tcm)
let tcm_pm = tcm_pm - 360 * floor((tcm_pm[0] - 180) / 360 + 0.5)
meas ac integrator_ugf_hz when dm_db=0 fall=1
meas ac integrator_output_cm_ugf_hz when ocm_db=0 fall=1
meas ac integrator_first_stage_cm_ugf_hz when fcm_db=0 fall=1
meas ac transconductor_cm_ugf_hz when tcm_db=0 fall=1

* take the margin at every unity crossing and keep the smallest; a loop without a crossing reads 0
let n = length(dm_db)
let d0 = dm_db[0,n-2]
let d1 = dm_db[1,n-1]
let cross = (d0 * d1 le 0) * (d0 ne d1)
let at = dm_pm[0,n-2] + (dm_pm[1,n-1] - dm_pm[0,n-2]) * d0 / (d0 - d1 + 1e-30)
let integrator_deg = (vecmax(cross) gt 0) * vecmin(cross * at + (1 - cross) * 1e6)
let d0 = ocm_db[0,n-2]
let d1 = ocm_db[1,n-1]
let cross = (d0 * d1 le 0) * (d0 ne d1)
let at = ocm_pm[0,n-2] + (ocm_pm[1,n-1] - ocm_pm[0,n-2]) * d0 / (d0 - d1 + 1e-30)
let integrator_output_cm_deg = (vecmax(cross) gt 0) * vecmin(cross * at + (1 - cross) * 1e6)
let d0 = fcm_db[0,n-2]
let d1 = fcm_db[1,n-1]
let cross = (d0 * d1 le 0) * (d0 ne d1)
let at = fcm_pm[0,n-2] + (fcm_pm[1,n-1] - fcm_pm[0,n-2]) * d0 / (d0 - d1 + 1e-30)
let integrator_first_stage_cm_deg = (vecmax(cross) gt 0) * vecmin(cross * at + (1 - cross) * 1e6)
let d0 = tcm_db[0,n-2]
let d1 = tcm_db[1,n-1]
let cross = (d0 * d1 le 0) * (d0 ne d1)
let at = tcm_pm[0,n-2] + (tcm_pm[1,n-1] - tcm_pm[0,n-2]) * d0 / (d0 - d1 + 1e-30)
let transconductor_cm_deg = (vecmax(cross) gt 0) * vecmin(cross * at + (1 - cross) * 1e6)

* hold the weaker of the two integrator common-mode loops to the row
let integrator_cm_deg = integrator_output_cm_deg
if integrator_first_stage_cm_deg < integrator_output_cm_deg
  let integrator_cm_deg = integrator_first_stage_cm_deg
end
print integrator_output_cm_deg integrator_first_stage_cm_deg
print integrator_deg integrator_cm_deg transconductor_cm_deg
.endc
.end
