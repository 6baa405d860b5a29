* tdsense sensor start-up as the charge bench meets it

* The charge bench takes its two reference periods in the first two heater periods, while the
* thermopile's DC term is still rising. This run gives the bench sensor's own demodulated charges
* there and after 60 periods, so that the charge run's steps can be taken back to the steady state.
.include etf.spice

* ideal heater from slot 0 of the first period, high for 16 slots of 32
.param slot={1/3.68e6}
vheat hin 0 pulse(0 {vddh} 0 1n 1n {16*slot-1n} {32*slot})
xetf hin 0 etfp etfn mid 0 etf noisy=0
vmid mid 0 0.4

.tran 5n {62*32*slot} 0 5n

.control
run
set wr_singlescale
set wr_vecnames
let thermopile = v(etfp) - v(etfn)
wrdata model_sensor.txt thermopile
.endc
.end
