* tdsense macro

.subckt tdsense vdd vss vddh vssh iref pd heat chop ph cmp_clk int_rst int_chop etfp etfn vcm hout bs

* Bias and references
xbias vdd vss iref pd vcm vocm ib_gm ib_int bias

* Chopper, transconductor and demodulator
xcore vdd vss pd ib_gm vocm etfp etfn chop ph int_chop vgp vgn core

* Integrator
xintegrator vdd vss pd ib_int vocm int_rst int_chop vgp vgn outp outn integrator

* Comparator, inputs crossed so that a falling outp - outn gives a one
xcomparator vdd vss cmp_clk outn outp bs comparator

* Heater driver
xheater vddh vssh vdd vss heat pd hout heater_driver

* Wire loads between the blocks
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
.ends tdsense
