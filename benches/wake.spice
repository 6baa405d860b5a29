* tdsense sleep and wake
.include ../spice/tdsense.spice
.include etf.spice
.include system.spice

* sensor, its heater on hout and its midpoint on vcm
xetf hout vssh etfp etfn vcm vdd etf

* the controller reads the comparator and drives the heater
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=100p)
rdecision bs decision 1
rheat_drive heat_c heat_drive 1

* run, sleep and wake again
venable enable 0 pwl(0 0 1u 0 1.0002u {vdd} 37u {vdd} 37.0002u 0 55u 0 55.0002u {vdd})

* The first wake releases int_rst near 19 us and converts two heater periods. enable falls at 37 us and
* rises again at 55 us, and the run ends one heater period after the second release.
.save v(pd) v(int_rst) v(cmp_clk) v(vcm) v(xdut.vocm) v(xdut.ib_gm) v(xdut.ib_int) v(xdut.outp) v(xdut.outn)
+ v(xdut.vgp) v(xdut.vgn) v(xdut.xcore.xtransconductor_cmfb) v(xdut.xintegrator.cmfb) i(vsupply) i(vheater_supply)
+ v(iref)
.option reltol=1e-3 abstol=1e-10 chgtol=1e-13
.tran 100n 83u

.control
* ngspice forces trtol to 1 with XSPICE devices present, and only xtrtol overrides it. 3 stopped
* some runs on a time step too small within a microsecond of wake-up, and 2 stopped two of nine
* conversions at a strobe whose decision changed, late in the run. 1 is ngspice's own setting here.
set xtrtol=1
run

* write the waveforms for the post script
set wr_singlescale
set wr_vecnames
let idd = -i(vsupply)
let iddh = -i(vheater_supply)
* The core is simulated extracted, where its inner nets are flat, and signoff renames probes of a core
* at the top level only, so the transconductor's cmfb goes by its extracted name here.
let cmfb_gm = v(xdut.xcore.xtransconductor_cmfb)
let cmfb_int = v(xdut.xintegrator.cmfb)
wrdata wake.txt v(pd) v(int_rst) v(cmp_clk) v(vcm) v(xdut.vocm) v(xdut.ib_gm) v(xdut.ib_int) v(xdut.outp)
+ v(xdut.outn) v(xdut.vgp) v(xdut.vgn) idd iddh cmfb_gm cmfb_int v(iref)
.endc
