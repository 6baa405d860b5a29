v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ph}
C {ipin.sym} -400 320 0 0 {name=p8 lab=int_chop}
C {iopin.sym} -400 120 0 0 {name=p4 lab=op}
C {iopin.sym} -400 160 0 0 {name=p5 lab=on}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vgp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vgn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l105 sig_type=std_logic lab=ph_inv}
C {lab_pin.sym} -20 0 0 0 {name=l106 sig_type=std_logic lab=ph_late}
C {lab_pin.sym} 20 -30 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {inverter, 2:1, drives a 4u and a 1u gate} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l109 sig_type=std_logic lab=ph_inv}
C {lab_pin.sym} 300 0 0 0 {name=l110 sig_type=std_logic lab=ph_late}
C {lab_pin.sym} 340 30 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l112 sig_type=std_logic lab=vss}
T {same as MP1} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l113 sig_type=std_logic lab=direct_series}
C {lab_pin.sym} 620 0 0 0 {name=l114 sig_type=std_logic lab=ph_inv}
C {lab_pin.sym} 660 -30 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {NOR of ph_inv and crossed: series pull-up, 2u net, charges 35 fF of switch gates} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l117 sig_type=std_logic lab=direct}
C {lab_pin.sym} 940 0 0 0 {name=l118 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 980 -30 0 1 {name=l119 sig_type=std_logic lab=direct_series}
C {lab_pin.sym} 980 0 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {late input next to the output} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l121 sig_type=std_logic lab=direct}
C {lab_pin.sym} 1260 0 0 0 {name=l122 sig_type=std_logic lab=ph_inv}
C {lab_pin.sym} 1300 30 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l124 sig_type=std_logic lab=vss}
T {opens the direct switches first when ph falls} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l125 sig_type=std_logic lab=direct}
C {lab_pin.sym} 1580 0 0 0 {name=l126 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 1620 30 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l128 sig_type=std_logic lab=vss}
T {same as MP5} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP13 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l185 sig_type=std_logic lab=ph_b}
C {lab_pin.sym} 1900 0 0 0 {name=l186 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1940 -30 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {same as MC11, so that ph stays within 0.09 ns of the chopper in every pairing of directions} 1860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MP14 l=0.26u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l189 sig_type=std_logic lab=ph_b}
C {lab_pin.sym} 2220 0 0 0 {name=l190 sig_type=std_logic lab=ph}
C {lab_pin.sym} 2260 30 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l192 sig_type=std_logic lab=vss}
T {same as MC12} 2180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 240 0 0 {name=MP15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 1 {name=l193 sig_type=std_logic lab=ph_late}
C {lab_pin.sym} 1900 240 0 0 {name=l194 sig_type=std_logic lab=ph_b}
C {lab_pin.sym} 1940 210 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 240 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {same as MC13 in the chopper} 1860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 240 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 210 0 1 {name=l197 sig_type=std_logic lab=ph_late}
C {lab_pin.sym} 2220 240 0 0 {name=l198 sig_type=std_logic lab=ph_b}
C {lab_pin.sym} 2260 270 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 240 0 1 {name=l200 sig_type=std_logic lab=vss}
T {same as MC13 in the chopper} 2180 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l129 sig_type=std_logic lab=crossed_series}
C {lab_pin.sym} -20 240 0 0 {name=l130 sig_type=std_logic lab=ph_late}
C {lab_pin.sym} 20 210 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {NOR of ph_late and direct, same as MP3} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MP8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l133 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 300 240 0 0 {name=l134 sig_type=std_logic lab=direct}
C {lab_pin.sym} 340 210 0 1 {name=l135 sig_type=std_logic lab=crossed_series}
C {lab_pin.sym} 340 240 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {same as MP4} 260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l137 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 620 240 0 0 {name=l138 sig_type=std_logic lab=ph_late}
C {lab_pin.sym} 660 270 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 240 0 1 {name=l140 sig_type=std_logic lab=vss}
T {same as MP5} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l141 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 940 240 0 0 {name=l142 sig_type=std_logic lab=direct}
C {lab_pin.sym} 980 270 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l144 sig_type=std_logic lab=vss}
T {same as MP5} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=M1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 1 {name=l89 sig_type=std_logic lab=op}
C {lab_pin.sym} 1260 720 0 0 {name=l90 sig_type=std_logic lab=direct}
C {lab_pin.sym} 1300 750 0 1 {name=l91 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1300 720 0 1 {name=l92 sig_type=std_logic lab=vss}
T {switch: 3 kOhm at ss -40 C is enough in series with a current source, small drain} 1220 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l93 sig_type=std_logic lab=on}
C {lab_pin.sym} 1580 720 0 0 {name=l94 sig_type=std_logic lab=direct}
C {lab_pin.sym} 1620 750 0 1 {name=l95 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1620 720 0 1 {name=l96 sig_type=std_logic lab=vss}
T {same as M1} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l97 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 960 0 0 {name=l98 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 20 990 0 1 {name=l99 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 960 0 1 {name=l100 sig_type=std_logic lab=vss}
T {same as M1} -60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=M4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=l101 sig_type=std_logic lab=on}
C {lab_pin.sym} 300 960 0 0 {name=l102 sig_type=std_logic lab=crossed}
C {lab_pin.sym} 340 990 0 1 {name=l103 sig_type=std_logic lab=dp}
C {lab_pin.sym} 340 960 0 1 {name=l104 sig_type=std_logic lab=vss}
T {same as M1} 260 1020 0 0 0.2 0.2 {}
T {Break-before-make demodulator} -400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=M5 w=4u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l145 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 1250 0 0 {name=l146 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 1280 0 1 {name=l147 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 1250 0 1 {name=l148 sig_type=std_logic lab=vss}
T {output swap onto the virtual ground, toggled once a period with int_chop so that the charge the switches above pump alternates in sign. 0.3u like the ph switches, where the threshold is 0.1 V below that of 0.13u: 2.6 kOhm at ss/-40C, against 17 kOhm at 0.13u} -60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M6 w=4u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l149 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 1540 0 0 {name=l150 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 1570 0 1 {name=l151 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 1540 0 1 {name=l152 sig_type=std_logic lab=vss}
T {output swap, straight} -60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1830 0 0 {name=M7 w=4u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1800 0 1 {name=l153 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 1830 0 0 {name=l154 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 1860 0 1 {name=l155 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 1830 0 1 {name=l156 sig_type=std_logic lab=vss}
T {output swap, crossed} -60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=M8 w=4u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l157 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 2120 0 0 {name=l158 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 2150 0 1 {name=l159 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 2120 0 1 {name=l160 sig_type=std_logic lab=vss}
T {output swap, crossed} -60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2410 0 0 {name=M9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2380 0 1 {name=l161 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 2410 0 0 {name=l162 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 2440 0 1 {name=l163 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 2410 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {output swap, PMOS half of M5} -60 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=M10 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l165 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -20 2700 0 0 {name=l166 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 2730 0 1 {name=l167 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 2700 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {output swap, PMOS half of M6} -60 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2990 0 0 {name=M11 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2960 0 1 {name=l169 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -20 2990 0 0 {name=l170 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 3020 0 1 {name=l171 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 2990 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {output swap, PMOS half of M7} -60 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3280 0 0 {name=M12 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3250 0 1 {name=l173 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 3280 0 0 {name=l174 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 3310 0 1 {name=l175 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 3280 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {output swap, PMOS half of M8} -60 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3570 0 0 {name=MP11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3540 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3570 0 0 {name=l178 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 3600 0 1 {name=l179 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 3570 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {second phase of the swap gates} -60 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3860 0 0 {name=MP12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 1 {name=l181 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} -20 3860 0 0 {name=l182 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 3890 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3860 0 1 {name=l184 sig_type=std_logic lab=vss}
T {as MP11} -60 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MS1 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4230 0 1 {name=l201 sig_type=std_logic lab=int_chop_slow}
C {lab_pin.sym} -20 4200 0 0 {name=l202 sig_type=std_logic lab=int_chop}
C {lab_pin.sym} 20 4170 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4200 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {delay, as MP13: int_chop keeps its timing against ph from before the delay stages, because the offset of the mismatch samples grew fourfold with the swap 0.9 ns ahead of ph} -60 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4200 0 0 {name=MS2 l=0.26u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4170 0 1 {name=l205 sig_type=std_logic lab=int_chop_slow}
C {lab_pin.sym} 300 4200 0 0 {name=l206 sig_type=std_logic lab=int_chop}
C {lab_pin.sym} 340 4230 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 4200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {as MP14} 260 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=l209 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} -20 4500 0 0 {name=l210 sig_type=std_logic lab=int_chop_slow}
C {lab_pin.sym} 20 4470 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4500 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {drives the swap's gates and MP11} -60 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4500 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4470 0 1 {name=l213 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 300 4500 0 0 {name=l214 sig_type=std_logic lab=int_chop_slow}
C {lab_pin.sym} 340 4530 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 4500 0 1 {name=l216 sig_type=std_logic lab=vss}
T {as MS3} 260 4560 0 0 0.2 0.2 {}
