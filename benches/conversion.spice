* tdsense conversion over 64 heater periods
.include ../spice/tdsense.spice
.include etf.spice
.include system.spice

* sensor, its heater on hout and its midpoint on vcm
xetf hout vssh etfp etfn vcm vdd etf

* the controller reads the comparator and drives the heater
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=100p)
rdecision bs decision 1
rheat_drive heat_c heat_drive 1
venable enable 0 pwl(0 0 1u 0 1.0002u {vdd})

* int_rst falls near 19.1 us. The first decision closes a period of 31 slots and is left out, and the
* 65th comes near 584.3 us.
.save v(bs) v(cmp_clk) v(int_rst) v(xdut.outp) v(xdut.outn) i(vsupply) v(clk) v(chop) v(ph) v(iref)
* Loosened tolerances and a 250 ns maximum step keep the run near 17 CPU minutes at tt, against about 47
* with reltol=1e-4 and a 20 ns step. The comparator decides on tens of millivolts here, so the 1 mV accuracy
* that reltol=1e-4 buys is not needed. A looser chgtol (5e-13) let the comparator's latch go without
* regenerating once in a conversion (design failures). make accuracy compares the run with one at
* reltol=1e-4 and chgtol=1e-13.
.option reltol=1e-3 abstol=1e-10 chgtol=1e-13
.tran 250n 585u

.control
* ngspice forces trtol to 1 with XSPICE devices present, and only xtrtol overrides it. 3 stopped
* some runs on a time step too small within a microsecond of wake-up, and 2 stopped two of nine
* conversions at a strobe whose decision changed, late in the run. 1 is ngspice's own setting here.
set xtrtol=1
run
set wr_singlescale
set wr_vecnames
let idd = -i(vsupply)
wrdata conversion.txt v(bs) v(cmp_clk) v(int_rst) v(xdut.outp) v(xdut.outn) idd v(clk) v(chop) v(ph) v(iref)
.endc
