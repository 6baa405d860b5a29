v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vocm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=etfp}
C {ipin.sym} -400 240 0 0 {name=p7 lab=etfn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=chop}
C {opin.sym} -400 320 0 0 {name=p9 lab=op}
C {opin.sym} -400 360 0 0 {name=p10 lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l255 sig_type=std_logic lab=chop_inv}
C {lab_pin.sym} -20 0 0 0 {name=l256 sig_type=std_logic lab=chop_late}
C {lab_pin.sym} 20 -30 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l258 sig_type=std_logic lab=vdd}
T {inverter, 2:1, drives a 6u and a 1.5u gate} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l259 sig_type=std_logic lab=chop_inv}
C {lab_pin.sym} 300 0 0 0 {name=l260 sig_type=std_logic lab=chop_late}
C {lab_pin.sym} 340 30 0 1 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l262 sig_type=std_logic lab=vss}
T {same as MC1} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MC3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l263 sig_type=std_logic lab=straight_series}
C {lab_pin.sym} 620 0 0 0 {name=l264 sig_type=std_logic lab=chop_late}
C {lab_pin.sym} 660 -30 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {NOR of chop_late and crossed: series pull-up, 3u net, charges 60 fF of switch gates} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MC4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l267 sig_type=std_logic lab=straight}
C {lab_pin.sym} 940 0 0 0 {name=l268 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 980 -30 0 1 {name=l269 sig_type=std_logic lab=straight_series}
C {lab_pin.sym} 980 0 0 1 {name=l270 sig_type=std_logic lab=vdd}
T {late input next to the output} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MC5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l271 sig_type=std_logic lab=straight}
C {lab_pin.sym} 1260 0 0 0 {name=l272 sig_type=std_logic lab=chop_late}
C {lab_pin.sym} 1300 30 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l274 sig_type=std_logic lab=vss}
T {opens the straight switches first when chop_late rises} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MC6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l275 sig_type=std_logic lab=straight}
C {lab_pin.sym} 1580 0 0 0 {name=l276 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 1620 30 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l278 sig_type=std_logic lab=vss}
T {same as MC5} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MC11 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l303 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 1900 0 0 0 {name=l304 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1940 -30 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l306 sig_type=std_logic lab=vdd}
T {delay, slow rise: sets the chopper's falling edge, which times every reference edge, 1.00 ns after chop at tt and within 0.25 ns of the heater's power edge at the four locked corners (bench edges)} 1860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MC12 l=0.26u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l307 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 2220 0 0 0 {name=l308 sig_type=std_logic lab=chop}
C {lab_pin.sym} 2260 30 0 1 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l310 sig_type=std_logic lab=vss}
T {delay, slow fall: the rising edge follows chop by 0.99 ns at tt, so that ph meets the chopper in either direction} 2180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 240 0 0 {name=MC13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 1 {name=l311 sig_type=std_logic lab=chop_late}
C {lab_pin.sym} 1900 240 0 0 {name=l312 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 1940 210 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 240 0 1 {name=l314 sig_type=std_logic lab=vdd}
T {restores a sharp edge for the NOR pair. Fed from the slow node directly, the NORs slowed the switch gates to 0.56 ns and moved the offset} 1860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 240 0 0 {name=MC14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 210 0 1 {name=l315 sig_type=std_logic lab=chop_late}
C {lab_pin.sym} 2220 240 0 0 {name=l316 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 2260 270 0 1 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 240 0 1 {name=l318 sig_type=std_logic lab=vss}
T {same as MC13} 2180 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MC7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l279 sig_type=std_logic lab=crossed_series}
C {lab_pin.sym} -20 240 0 0 {name=l280 sig_type=std_logic lab=chop_inv}
C {lab_pin.sym} 20 210 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {NOR of chop_inv and straight, same as MC3} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MC8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l283 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 300 240 0 0 {name=l284 sig_type=std_logic lab=straight}
C {lab_pin.sym} 340 210 0 1 {name=l285 sig_type=std_logic lab=crossed_series}
C {lab_pin.sym} 340 240 0 1 {name=l286 sig_type=std_logic lab=vdd}
T {same as MC4} 260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MC9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l287 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 620 240 0 0 {name=l288 sig_type=std_logic lab=chop_inv}
C {lab_pin.sym} 660 270 0 1 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 240 0 1 {name=l290 sig_type=std_logic lab=vss}
T {same as MC5} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MC10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l291 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 940 240 0 0 {name=l292 sig_type=std_logic lab=straight}
C {lab_pin.sym} 980 270 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l294 sig_type=std_logic lab=vss}
T {same as MC5} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=M1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 1 {name=l89 sig_type=std_logic lab=etfp}
C {lab_pin.sym} 1260 720 0 0 {name=l90 sig_type=std_logic lab=straight}
C {lab_pin.sym} 1300 750 0 1 {name=l91 sig_type=std_logic lab=gate_l}
C {lab_pin.sym} 1300 720 0 1 {name=l92 sig_type=std_logic lab=vss}
T {chopper switch: 107 Ohm at tt, 548 Ohm at ss -40 C, 45 fF per input} 1220 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=M2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l93 sig_type=std_logic lab=etfn}
C {lab_pin.sym} 1580 720 0 0 {name=l94 sig_type=std_logic lab=straight}
C {lab_pin.sym} 1620 750 0 1 {name=l95 sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 1620 720 0 1 {name=l96 sig_type=std_logic lab=vss}
T {same as M1} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M3 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l97 sig_type=std_logic lab=etfp}
C {lab_pin.sym} -20 960 0 0 {name=l98 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 20 990 0 1 {name=l99 sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 20 960 0 1 {name=l100 sig_type=std_logic lab=vss}
T {same as M1} -60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=M4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=l101 sig_type=std_logic lab=etfn}
C {lab_pin.sym} 300 960 0 0 {name=l102 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 340 990 0 1 {name=l103 sig_type=std_logic lab=gate_l}
C {lab_pin.sym} 340 960 0 1 {name=l104 sig_type=std_logic lab=vss}
T {same as M1} 260 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=M5 l=0.25u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l105 sig_type=std_logic lab=drain_l}
C {lab_pin.sym} 620 960 0 0 {name=l106 sig_type=std_logic lab=gate_l}
C {lab_pin.sym} 660 990 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 960 0 1 {name=l108 sig_type=std_logic lab=vss}
T {input pair: weak inversion, 1.5 mS at 66 uA, 85 fF, vcm below 0.43 V keeps the chopper on} 580 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=M6 l=0.25u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l109 sig_type=std_logic lab=drain_r}
C {lab_pin.sym} 940 960 0 0 {name=l110 sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 980 990 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l112 sig_type=std_logic lab=vss}
T {same as M5} 900 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=M7 l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l113 sig_type=std_logic lab=on}
C {lab_pin.sym} 1260 960 0 0 {name=l114 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1300 990 0 1 {name=l115 sig_type=std_logic lab=drain_l}
C {lab_pin.sym} 1300 960 0 1 {name=l116 sig_type=std_logic lab=vss}
T {NMOS cascode: 0.5u for output resistance (5.0 uS a side at tt with the PMOS side), same 8u fingers} 1220 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=M8 l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l117 sig_type=std_logic lab=op}
C {lab_pin.sym} 1580 960 0 0 {name=l118 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1620 990 0 1 {name=l119 sig_type=std_logic lab=drain_r}
C {lab_pin.sym} 1620 960 0 1 {name=l120 sig_type=std_logic lab=vss}
T {same as M7} 1540 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M9 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l121 sig_type=std_logic lab=on}
C {lab_pin.sym} -20 1200 0 0 {name=l122 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 1170 0 1 {name=l123 sig_type=std_logic lab=source_l}
C {lab_pin.sym} 20 1200 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {PMOS cascode: weak inversion, 0.2 V at 125 C} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=M10 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l125 sig_type=std_logic lab=op}
C {lab_pin.sym} 300 1200 0 0 {name=l126 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 340 1170 0 1 {name=l127 sig_type=std_logic lab=source_r}
C {lab_pin.sym} 340 1200 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {same as M9} 260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=M11 l=2u w=144u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1230 0 1 {name=l129 sig_type=std_logic lab=source_l}
C {lab_pin.sym} 620 1200 0 0 {name=l130 sig_type=std_logic lab=fixed_bias}
C {lab_pin.sym} 660 1170 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1200 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {fixed source: 0.65 of the pair current (44 of 68 uA at tt), long for flicker, wide for a saturation voltage of 0.2 V at 125 C} 580 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=M12 l=2u w=144u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 1 {name=l133 sig_type=std_logic lab=source_r}
C {lab_pin.sym} 940 1200 0 0 {name=l134 sig_type=std_logic lab=fixed_bias}
C {lab_pin.sym} 980 1170 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1200 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {same as M11} 900 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=M13 l=1u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 1 {name=l137 sig_type=std_logic lab=source_l}
C {lab_pin.sym} 1260 1200 0 0 {name=l138 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1300 1170 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1200 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {CMFB trim: 1/3 of the current, 4.8 times its master} 1220 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M14 l=1u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l141 sig_type=std_logic lab=source_r}
C {lab_pin.sym} 1580 1200 0 0 {name=l142 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1620 1170 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {same as M13} 1540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M15 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l145 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} -20 1440 0 0 {name=l146 sig_type=std_logic lab=gate_l}
C {lab_pin.sym} 20 1470 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l148 sig_type=std_logic lab=vss}
T {one pair finger on each input: 1/7 of the pair current} -60 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=M16 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 1 {name=l149 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 300 1440 0 0 {name=l150 sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 340 1470 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1440 0 1 {name=l152 sig_type=std_logic lab=vss}
T {same as M15} 260 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=M17 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=l153 sig_type=std_logic lab=fixed_bias}
C {lab_pin.sym} 620 1440 0 0 {name=l154 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 660 1470 0 1 {name=l155 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 660 1440 0 1 {name=l156 sig_type=std_logic lab=vss}
T {cascode copy, same density and length as M7} 580 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1440 0 0 {name=M18 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=l157 sig_type=std_logic lab=fixed_bias}
C {lab_pin.sym} 940 1440 0 0 {name=l158 sig_type=std_logic lab=fixed_bias}
C {lab_pin.sym} 980 1410 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1440 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {fixed source master, ratio 4.5} 900 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=M19 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 1 {name=l161 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 1260 1440 0 0 {name=l162 sig_type=std_logic lab=gate_l}
C {lab_pin.sym} 1300 1470 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1440 0 1 {name=l164 sig_type=std_logic lab=vss}
T {CMFB tail: a pair finger on each input} 1220 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=M20 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l165 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 1580 1440 0 0 {name=l166 sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 1620 1470 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1440 0 1 {name=l168 sig_type=std_logic lab=vss}
T {same as M15} 1540 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l169 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 1680 0 0 {name=l170 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 1710 0 1 {name=l171 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 20 1680 0 1 {name=l172 sig_type=std_logic lab=vss}
T {CMFB sense: weak inversion, low Vgs at ss -40 C} -60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1680 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1650 0 1 {name=l173 sig_type=std_logic lab=sense}
C {lab_pin.sym} 300 1680 0 0 {name=l174 sig_type=std_logic lab=on}
C {lab_pin.sym} 340 1710 0 1 {name=l175 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 340 1680 0 1 {name=l176 sig_type=std_logic lab=vss}
T {same as M21} 260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=l177 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 620 1680 0 0 {name=l178 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 660 1710 0 1 {name=l179 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 660 1680 0 1 {name=l180 sig_type=std_logic lab=vss}
T {same as M21} 580 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l181 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 940 1680 0 0 {name=l182 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 980 1710 0 1 {name=l183 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 980 1680 0 1 {name=l184 sig_type=std_logic lab=vss}
T {same as M21} 900 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1680 0 0 {name=M25 l=1u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1710 0 1 {name=l185 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1260 1680 0 0 {name=l186 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1300 1650 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1680 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {diode load} 1220 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1680 0 0 {name=M26 l=1u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1710 0 1 {name=l189 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1580 1680 0 0 {name=l190 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1620 1650 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1680 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {trim master: low impedance at cmfb} 1540 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=M27 l=0.5u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l193 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 1920 0 0 {name=l194 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1950 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l196 sig_type=std_logic lab=vss}
T {ib diode, 10 uA at 300 K} -60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1920 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1890 0 1 {name=l197 sig_type=std_logic lab=ncas_feed}
C {lab_pin.sym} 300 1920 0 0 {name=l198 sig_type=std_logic lab=ib}
C {lab_pin.sym} 340 1950 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1920 0 1 {name=l200 sig_type=std_logic lab=vss}
T {2 uA} 260 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1920 0 0 {name=M29 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1950 0 1 {name=l201 sig_type=std_logic lab=ncas_feed}
C {lab_pin.sym} 620 1920 0 0 {name=l202 sig_type=std_logic lab=ncas_feed}
C {lab_pin.sym} 660 1890 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1920 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {master for the ncas feed} 580 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1920 0 0 {name=M30 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1950 0 1 {name=l205 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 940 1920 0 0 {name=l206 sig_type=std_logic lab=ncas_feed}
C {lab_pin.sym} 980 1890 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1920 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {2.5 uA} 900 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1920 0 0 {name=M31 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 1 {name=l209 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1260 1920 0 0 {name=l210 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1300 1950 0 1 {name=l211 sig_type=std_logic lab=drain_level}
C {lab_pin.sym} 1300 1920 0 1 {name=l212 sig_type=std_logic lab=vss}
T {cascode copy at the density and length of M7} 1220 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1920 0 0 {name=R1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1890 0 1 {name=l213 sig_type=std_logic lab=drain_level}
C {lab_pin.sym} 1600 1950 0 1 {name=l214 sig_type=std_logic lab=vss}
T {divider bottom: pair drain level 0.20 to 0.29 V at 1.08 V} 1540 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=M32 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l215 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -20 2160 0 0 {name=l216 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2190 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2160 0 1 {name=l218 sig_type=std_logic lab=vss}
T {1 uA} -60 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2160 0 0 {name=M33 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2190 0 1 {name=l219 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 300 2160 0 0 {name=l220 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 340 2130 0 1 {name=l221 sig_type=std_logic lab=source_level}
C {lab_pin.sym} 340 2160 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {PMOS cascode copy at the density of M9: the fixed sources sit at source_level} 260 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2160 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2190 0 1 {name=l223 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 620 2160 0 0 {name=l224 sig_type=std_logic lab=pd}
C {lab_pin.sym} 660 2130 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2160 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {power-down inverter} 580 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2160 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2130 0 1 {name=l227 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 940 2160 0 0 {name=l228 sig_type=std_logic lab=pd}
C {lab_pin.sym} 980 2190 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2160 0 1 {name=l230 sig_type=std_logic lab=vss}
T {same as MC2} 900 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2160 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2130 0 1 {name=l231 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1260 2160 0 0 {name=l232 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1300 2190 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2160 0 1 {name=l234 sig_type=std_logic lab=vss}
T {power-down switches} 1220 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2160 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=l235 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1580 2160 0 0 {name=l236 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 2190 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2160 0 1 {name=l238 sig_type=std_logic lab=vss}
T {same as M36} 1540 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l239 sig_type=std_logic lab=fixed_bias}
C {lab_pin.sym} -20 2400 0 0 {name=l240 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 20 2370 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l242 sig_type=std_logic lab=vdd}
T {same as MC1} -60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2430 0 1 {name=l243 sig_type=std_logic lab=ncas_feed}
C {lab_pin.sym} 300 2400 0 0 {name=l244 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 340 2370 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2400 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {same as MC1} 260 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2400 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2430 0 1 {name=l247 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 620 2400 0 0 {name=l248 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 660 2370 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2400 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {same as MC1} 580 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2430 0 1 {name=l251 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 940 2400 0 0 {name=l252 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 980 2370 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2400 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {same as MC1} 900 2460 0 0 0.2 0.2 {}
T {Chopped transconductor} -400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2690 0 0 {name=R2 w=0.5e-6 l=561e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2660 0 1 {name=l295 sig_type=std_logic lab=source_level}
C {lab_pin.sym} 0 2720 0 1 {name=l296 sig_type=std_logic lab=drain_level}
T {divider middle: both cascode levels are shares of vdd, so the resistor corner cancels} -60 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2980 0 0 {name=R3 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2950 0 1 {name=l297 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} 0 3010 0 1 {name=l298 sig_type=std_logic lab=source_level}
T {divider top: PMOS source level 0.23 to 0.28 V below vdd at 1.08 V} -60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3270 0 0 {name=M42 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3240 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3270 0 0 {name=l300 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 3300 0 1 {name=l301 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} 20 3270 0 1 {name=l302 sig_type=std_logic lab=vdd}
T {cuts the divider in power-down} -60 3330 0 0 0.2 0.2 {}
