* Heater driver power into the sensor heater

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include etf.spice

.param period={1/115k}
.param edge=2n

* supplies with the package and grid on vddh and vssh
vvdd vdd 0 {vdd}
vvss vss 0 0
vvddh vddh_pin 0 {vddh}
rvddh vddh_pin vddh_grid 0.35
lvddh vddh_grid vddh 1n
vvssh vssh_pin 0 0
rvssh vssh vssh_pin 0.1

* heat and pd from kit buffers on vdd
vheat heat_source 0 pulse(0 {vdd} 1u {edge} {edge} {period/2-edge} {period})
rheat_source heat_source heat_in 1k
xheat_buffer heat heat_in vdd vss sg13g2_buf_2
vpd pd_source 0 0
rpd_source pd_source pd_in 1k
xpd_buffer pd pd_in vdd vss sg13g2_buf_2

xdriver vddh vssh vdd vss heat pd hout heater_driver

* Each heater terminal is wired over about 80 um of 5 um TopMetal1 (18 mOhm/sq) with its vias,
* taken as 0.3 Ohm each way on top of the 0.45 Ohm of the supply path.
rhout_wire hout heater_high 0.3
rvssh_wire heater_low vssh 0.3
xsensor heater_high heater_low etfp etfn mid vdd etf noisy=0
vmid mid_source 0 0.6
rmid mid_source mid 10k

* run three heater periods and write the voltage across the heater
.control
save v(heater_high) v(heater_low)
tran 1n 28u 0 2n
set wr_singlescale
set wr_vecnames
let heater_v = v(heater_high) - v(heater_low)
wrdata heater.txt heater_v
.endc
.end
