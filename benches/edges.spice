* tdsense heater and switch edge timing
.include ../spice/tdsense.spice
.include etf.spice
.include reference.spice

.param slot={1/3.68e6}
.param t0=1u

* Supplies, with the heater bench's package, grid and heater wiring
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vvss vss 0 0
vvddh vddh_pin 0 {vddh}
rvddh vddh_pin vddh_grid 0.35
lvddh vddh_grid vddh 1n
vvssh vssh_pin 0 0
rvssh vssh vssh_pin 0.1

* Drive the pins with 100 ps edges on the slot grid
* heat rises at t0 and t0 + 32 slots and falls at t0 + 16 slots. chop and ph toggle at every slot
* boundary, as they do outside the reference edges, and fall at every heater edge.
vheat heat 0 pulse(0 {vdd} {t0-50p} 100p 100p {16*slot-100p} {32*slot})
vchop chop 0 pulse({vdd} 0 {t0-50p} 100p 100p {slot-100p} {2*slot})
vph ph 0 pulse({vdd} 0 {t0-50p} 100p 100p {slot-100p} {2*slot})
vpd pd 0 0
vint_rst int_rst 0 {vdd}
* int_chop rises at slot 5 and falls at slot 21, as it toggles once a heater period
vint_chop int_chop 0 pulse(0 {vdd} {t0+5*slot-50p} 100p 100p {16*slot-100p} {32*slot})
vcmp_clk cmp_clk 0 0

* Macro, sensor and reference
rhout_wire hout heater_high 0.3
rvssh_wire heater_low vssh 0.3
xetf heater_high heater_low etfp etfn vcm vdd etf
xdut vdd vss vddh vssh iref pd heat chop ph cmp_clk int_rst int_chop etfp etfn vcm hout bs tdsense
xreference vdd_source iref reference

* The core is simulated extracted, so its inner nets go by their flat names
.save v(heat) v(chop) v(ph) v(heater_high) v(heater_low)
+ v(xdut.xcore.xtransconductor_straight) v(xdut.xcore.xtransconductor_crossed)
+ v(xdut.xcore.xdemodulator_direct) v(xdut.xcore.xdemodulator_crossed)
+ v(int_chop) v(xdut.xcore.xdemodulator_int_chop_late) v(xdut.xcore.xdemodulator_int_chop_b)
.tran 10p {t0+32*slot+100n} 0 2n

.control
run
set wr_singlescale
set wr_vecnames
let heater_v = v(heater_high) - v(heater_low)
let chop_straight = v(xdut.xcore.xtransconductor_straight)
let chop_crossed = v(xdut.xcore.xtransconductor_crossed)
let ph_direct = v(xdut.xcore.xdemodulator_direct)
let ph_crossed = v(xdut.xcore.xdemodulator_crossed)
let swap_late = v(xdut.xcore.xdemodulator_int_chop_late)
let swap_b = v(xdut.xcore.xdemodulator_int_chop_b)
wrdata edges.txt v(heat) v(chop) v(ph) heater_v chop_straight chop_crossed ph_direct ph_crossed v(int_chop)
+ swap_late swap_b
.endc
