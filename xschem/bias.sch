v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {opin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 200 0 0 {name=p6 lab=vocm}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_gm}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref_diode}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref_diode}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {iref diode, long for matching} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=iref_diode}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {5 uA} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS master, 5 uA; 4 um long because a cascode does not fit at ff 125 C} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA to the transconductor} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 sig_type=std_logic lab=ib_int}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA to the integrator} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M6 l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA to the replica} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M7 l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {replica of one input device at 1/7 of its width: vcm = its Vgs at the pair density} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l29 sig_type=std_logic lab=ladder_top}
C {lab_pin.sym} 300 240 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 210 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {ladder switch, 300 Ohm against 120 kOhm} 260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 240 0 0 {name=R1 w=0.5e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 210 0 1 {name=l33 sig_type=std_logic lab=ladder_top}
C {lab_pin.sym} 640 270 0 1 {name=l34 sig_type=std_logic lab=vocm}
T {vdd/2 ladder, 5 uA} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R2 w=0.5e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 1 {name=l35 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 960 270 0 1 {name=l36 sig_type=std_logic lab=vss}
T {same as R1} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l37 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1260 240 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1300 210 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {power-down inverter} 1220 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l41 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1580 240 0 0 {name=l42 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 270 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=l44 sig_type=std_logic lab=vss}
T {logic, short for speed} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l45 sig_type=std_logic lab=iref_diode}
C {lab_pin.sym} -20 480 0 0 {name=l46 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 510 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l48 sig_type=std_logic lab=vss}
T {power-down: holds the mirror gates at vss} -60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 510 0 1 {name=l49 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 300 480 0 0 {name=l50 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 340 450 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 480 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {same as M9} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 480 0 0 {name=l54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 660 510 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {logic, short for speed} 580 540 0 0 0.2 0.2 {}
T {Bias currents, vcm and vocm} -400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 770 0 0 {name=M14 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 740 0 1 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 770 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 800 0 1 {name=l59 sig_type=std_logic lab=iref_diode}
C {lab_pin.sym} 20 770 0 1 {name=l60 sig_type=std_logic lab=iref}
T {iref switch, opens in power-down; 4 um with its body on the pin, so that it conducts at ss_cold with the pin at 0.59 V} -60 830 0 0 0.2 0.2 {}
