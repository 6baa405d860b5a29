* Operating margins of the signal-path devices

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include etf.spice
.include ../spice/core.spice

* The whole readout's operating point needs a path to ground on every node at ss -40 C
.options rshunt=1e12

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvssh vssh 0 0

* PTAT reference current through the bench mirror
.include reference.spice
xreference vdd iref reference

* static controls from kit buffers, running, chopper and demodulator parked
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

* readout blocks as in the macro, with a noiseless, unheated sensor
xbias vdd vss iref pd vcm vocm ib_gm ib_int bias
xcore vdd vss pd ib_gm vocm etfp etfn chop ph int_chop vgp vgn core
xint vdd vss pd ib_int vocm int_rst int_chop vgp vgn outp outn integrator
xcmp vdd vss cmp_clk outn outp bs comparator
xsensor vssh vssh etfp etfn vcm vdd etf noisy=0

* The integrator has no DC feedback; 10 GOhm across each capacitor sets its operating point
rdc_p outp vgp 10g
rdc_n outn vgn 10g
.nodeset v(vocm)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
op

* write vds and vdsat of one device of each matched pair
let vds_transconductor_pair = @n.xcore.xtransconductor.xm5.nsg13_lv_nmos[vds]
let vdsat_transconductor_pair = @n.xcore.xtransconductor.xm5.nsg13_lv_nmos[vdss]
let vds_transconductor_ncascode = @n.xcore.xtransconductor.xm7.nsg13_lv_nmos[vds]
let vdsat_transconductor_ncascode = @n.xcore.xtransconductor.xm7.nsg13_lv_nmos[vdss]
let vds_transconductor_pcascode = @n.xcore.xtransconductor.xm9.nsg13_lv_pmos[vds]
let vdsat_transconductor_pcascode = @n.xcore.xtransconductor.xm9.nsg13_lv_pmos[vdss]
let vds_transconductor_source = @n.xcore.xtransconductor.xm11.nsg13_lv_pmos[vds]
let vdsat_transconductor_source = @n.xcore.xtransconductor.xm11.nsg13_lv_pmos[vdss]
let vds_transconductor_cmfb_source = @n.xcore.xtransconductor.xm13.nsg13_lv_pmos[vds]
let vdsat_transconductor_cmfb_source = @n.xcore.xtransconductor.xm13.nsg13_lv_pmos[vdss]
let vds_integrator_tail = @n.xint.xm8.nsg13_lv_nmos[vds]
let vdsat_integrator_tail = @n.xint.xm8.nsg13_lv_nmos[vdss]
let vds_integrator_pair = @n.xint.xm9.nsg13_lv_nmos[vds]
let vdsat_integrator_pair = @n.xint.xm9.nsg13_lv_nmos[vdss]
let vds_integrator_fold_source = @n.xint.xm11.nsg13_lv_pmos[vds]
let vdsat_integrator_fold_source = @n.xint.xm11.nsg13_lv_pmos[vdss]
let vds_integrator_pcascode = @n.xint.xm13.nsg13_lv_pmos[vds]
let vdsat_integrator_pcascode = @n.xint.xm13.nsg13_lv_pmos[vdss]
let vds_integrator_ncascode = @n.xint.xm15.nsg13_lv_nmos[vds]
let vdsat_integrator_ncascode = @n.xint.xm15.nsg13_lv_nmos[vdss]
let vds_integrator_sink = @n.xint.xm17.nsg13_lv_nmos[vds]
let vdsat_integrator_sink = @n.xint.xm17.nsg13_lv_nmos[vdss]
let vds_integrator_output = @n.xint.xm19.nsg13_lv_pmos[vds]
let vdsat_integrator_output = @n.xint.xm19.nsg13_lv_pmos[vdss]
let vds_integrator_output_sink = @n.xint.xm21.nsg13_lv_nmos[vds]
let vdsat_integrator_output_sink = @n.xint.xm21.nsg13_lv_nmos[vdss]
set wr_singlescale
set wr_vecnames
wrdata headroom.txt vds_transconductor_pair vdsat_transconductor_pair vds_transconductor_ncascode
+ vdsat_transconductor_ncascode vds_transconductor_pcascode vdsat_transconductor_pcascode
+ vds_transconductor_source vdsat_transconductor_source vds_transconductor_cmfb_source
+ vdsat_transconductor_cmfb_source vds_integrator_tail vdsat_integrator_tail vds_integrator_pair
+ vdsat_integrator_pair vds_integrator_fold_source vdsat_integrator_fold_source
+ vds_integrator_pcascode vdsat_integrator_pcascode vds_integrator_ncascode
+ vdsat_integrator_ncascode vds_integrator_sink vdsat_integrator_sink vds_integrator_output
+ vdsat_integrator_output vds_integrator_output_sink vdsat_integrator_output_sink
.endc
.end
