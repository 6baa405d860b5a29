v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vddh}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vssh}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vss}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=heat}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=pd}
C {opin.sym} -400 -420 0 0 {name=p7 lab=hout}
T {Heater driver} -400 -720 0 0 0.5 0.5 {}
T {hout follows heat on vddh and stays at vssh while pd is high.} -400 -680 0 0 0.3 0.3 {}
T {Level shifter with gating} -40 -520 0 0 0.3 0.3 {}
T {The inputs stay on NMOS gates and sources, so no vdd level reaches a vddh PMOS. Every off device sees Vgs = 0 with vddh up to 0.15 V above vdd.} -40 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=heat}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {pulls shift_n low while heat is high and pd is low; its source on pd cuts it off in power-down. 2u against the 0.5u/0.26u load, so it wins with 0.15 V between the supplies} -60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=heat}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pulls shift_p low through heat while heat is low, so no inverter is needed} -60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {holds shift_p low in power-down} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vddh}
T {weak cross-coupled load} -60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 20 370 0 1 {name=l19 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vddh}
T {same as M4} -60 460 0 0 0.2 0.2 {}
T {Gate drivers} 660 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l21 sig_type=std_logic lab=drive}
C {lab_pin.sym} 680 -400 0 0 {name=l22 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 720 -430 0 1 {name=l23 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 720 -400 0 1 {name=l24 sig_type=std_logic lab=vddh}
T {taper 1:5 toward the 4 pF gate of M10} 640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l25 sig_type=std_logic lab=drive}
C {lab_pin.sym} 680 -200 0 0 {name=l26 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 720 -170 0 1 {name=l27 sig_type=std_logic lab=vssh}
C {lab_pin.sym} 720 -200 0 1 {name=l28 sig_type=std_logic lab=vssh}
T {same ratio as M6} 640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M8 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=drive}
C {lab_pin.sym} 720 -30 0 1 {name=l31 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=vddh}
T {pg rises in 1.5 ns at ss 125C} 640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M9 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 200 0 0 {name=l34 sig_type=std_logic lab=drive}
C {lab_pin.sym} 720 230 0 1 {name=l35 sig_type=std_logic lab=vssh}
C {lab_pin.sym} 720 200 0 1 {name=l36 sig_type=std_logic lab=vssh}
T {pg falls in 1.9 ns at ss 125C; kept narrow because it leaks in power-down} 640 260 0 0 0.2 0.2 {}
T {Output stage} 1360 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M10 l=0.3u w=1480u ng=148 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l37 sig_type=std_logic lab=hout}
C {lab_pin.sym} 1380 -400 0 0 {name=l38 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 -430 0 1 {name=l39 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 -400 0 1 {name=l40 sig_type=std_logic lab=vddh}
T {4.6 Ohm at ss 125C 1.08 V (7.48 Ohm allowed with the supply path). L 0.3u has the lowest off current for that resistance, 2.8 uA at ff 125C} 1340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l41 sig_type=std_logic lab=hout}
C {lab_pin.sym} 1380 -200 0 0 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 -170 0 1 {name=l43 sig_type=std_logic lab=vssh}
C {lab_pin.sym} 1420 -200 0 1 {name=l44 sig_type=std_logic lab=vssh}
T {keeper: holds hout at vssh without a heater. The heater carries the falling edge, and the keeper's few tens of uA are all the current that can flow through both output devices at once} 1340 -140 0 0 0.2 0.2 {}
T {Wire loads} 1360 150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1400 250 0 0 {name=C1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1400 220 0 1 {name=l45 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1400 280 0 1 {name=l46 sig_type=std_logic lab=vddh}
T {gate strap along the folded output PMOS} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C2 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l47 sig_type=std_logic lab=hout}
C {lab_pin.sym} 1400 430 0 1 {name=l48 sig_type=std_logic lab=vssh}
T {hout to its pad} 1460 390 0 0 0.2 0.2 {}
