* tdsense wake-up from power-down
.include ../spice/tdsense.spice
.include etf.spice
.include system.spice

* the controller reads the comparator and drives the heater
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=100p)
rdecision bs decision 1
rheat_drive heat_c heat_drive 1
.param t_enable=20u

* pd falls about 0.5 us after enable, int_rst 17.4 us later, and two heater periods follow
.save v(pd) v(int_rst) v(vcm) v(xdut.vocm) v(xdut.outp) v(xdut.outn) v(xdut.vgp) v(xdut.vgn)
+ v(xdut.xcore.xtransconductor.cmfb) v(xdut.xintegrator.cmfb) i(vsupply) i(vheater_supply)
.option reltol=1e-3 abstol=1e-10 chgtol=1e-13
.tran 100n 58u

.control
* ngspice forces trtol to 1 with XSPICE devices present, and only xtrtol overrides it
set xtrtol=3
run
set wr_singlescale
set wr_vecnames
let idd = -i(vsupply)
let iddh = -i(vheater_supply)
let cmfb_gm = v(xdut.xcore.xtransconductor.cmfb)
let cmfb_int = v(xdut.xintegrator.cmfb)
wrdata wake.txt v(pd) v(int_rst) v(vcm) v(xdut.vocm) v(xdut.outp) v(xdut.outn) v(xdut.vgp) v(xdut.vgn) idd iddh cmfb_gm cmfb_int
.endc
