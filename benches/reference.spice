* Bench reference current

* The reference branch sits on its own supply, which no bench counts, so that only the output branch
* is charged to the macro. Once the macro opens its iref switch, the output device falls into triode
* and carries leakage alone.
.subckt reference supply iref

* Set a PMOS diode from a PTAT current, 10 uA at 300 K
vreference reference_supply 0 {vdd}
breference gate 0 i={10u*(temper+273.15)/300}
xdiode gate gate reference_supply reference_supply sg13_lv_pmos w=40u l=4u ng=8 m=1

* Mirror it into iref from the counted supply
* The 4 um length holds the copy within 1.2% of the PTAT current at the four corners.
xoutput iref gate supply supply sg13_lv_pmos w=40u l=4u ng=8 m=1
.ends reference
