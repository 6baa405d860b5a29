* tdsense core: chopper, transconductor and demodulator

.subckt core vdd vss pd ib vocm etfp etfn chop ph int_chop vgp vgn

* Chopped transconductor
xtransconductor vdd vss pd ib vocm etfp etfn chop op on transconductor

* Demodulator
xdemodulator vdd vss ph int_chop op on vgp vgn demodulator

.ends core
