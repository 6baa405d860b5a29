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
C {ipin.sym} -400 200 0 0 {name=p6 lab=int_rst}
C {ipin.sym} -400 440 0 0 {name=p11 lab=int_chop}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vgp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vgn}
C {opin.sym} -400 320 0 0 {name=p9 lab=outp}
C {opin.sym} -400 360 0 0 {name=p10 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=10u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, 10 uA. Density chosen so that every NMOS diode stays 50 mV into saturation at ff/125C} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 w=2.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {feeds the fold-source diode, about 2.8 uA} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 w=24u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {fold-source diode, a quarter of M11, M12 in equal 4 um fingers} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {feeds the PMOS cascode bias, about 2 uA} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M5 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS cascode replica at the density of M13, M14: pcas sits one cascode VSG below pcd, so the fold nodes sit at pcd} 1620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M6 w=9.6u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {feeds the NMOS cascode bias, about 1.8 uA PTAT} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5e-6 l=356e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l25 sig_type=std_logic lab=ncd}
C {lab_pin.sym} 0 290 0 1 {name=l26 sig_type=std_logic lab=vss}
T {185 kOhm with a PTAT current puts the sinks 50 to 120 mV into saturation. Their saturation voltage is PTAT too (94 mV at ss/-40C, 158 mV at ss/125C)} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M7 w=10.2u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l27 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 400 260 0 0 {name=l28 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 440 290 0 1 {name=l29 sig_type=std_logic lab=ncd}
C {lab_pin.sym} 440 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {NMOS cascode replica at the density of M15, M16: the cascode sources sit at ncd} 360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M8 w=15u l=4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 260 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 860 290 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l34 sig_type=std_logic lab=vss}
T {tail, 15 uA} 780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M9 w=80u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l35 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1240 260 0 0 {name=l36 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1280 290 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 260 0 1 {name=l38 sig_type=std_logic lab=vss}
T {input pair in weak inversion: its low VGS keeps the tail out of triode down to 0.45 V input common mode} 1200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=M10 w=80u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l39 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1660 260 0 0 {name=l40 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1700 290 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1700 260 0 1 {name=l42 sig_type=std_logic lab=vss}
T {input pair, second device} 1620 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M11 w=96u l=2u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 260 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 290 0 1 {name=l45 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2120 260 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {fold source, 11 uA, wide for a low saturation voltage (0.10 V at ss/-40C, 0.17 V at 125C)} 2040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M12 w=96u l=2u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l48 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {fold source, second side} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M13 w=40u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l51 sig_type=std_logic lab=cn}
C {lab_pin.sym} 400 520 0 0 {name=l52 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 440 550 0 1 {name=l53 sig_type=std_logic lab=an}
C {lab_pin.sym} 440 520 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {PMOS cascode, about 3.5 uA, wide for weak inversion and a low saturation voltage} 360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M14 w=40u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l55 sig_type=std_logic lab=cp}
C {lab_pin.sym} 820 520 0 0 {name=l56 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 860 550 0 1 {name=l57 sig_type=std_logic lab=ap}
C {lab_pin.sym} 860 520 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {PMOS cascode, second side} 780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M15 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l59 sig_type=std_logic lab=an}
C {lab_pin.sym} 1240 520 0 0 {name=l60 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1280 550 0 1 {name=l61 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1280 520 0 1 {name=l62 sig_type=std_logic lab=vss}
T {NMOS cascode in weak inversion: its saturation voltage stays near 0.16 V at 125C, where the stack under an is 0.51 V} 1200 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=M16 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l63 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1660 520 0 0 {name=l64 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1700 550 0 1 {name=l65 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1700 520 0 1 {name=l66 sig_type=std_logic lab=vss}
T {NMOS cascode, second side} 1620 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M17 w=13.6u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l67 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2080 520 0 0 {name=l68 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 2120 550 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l70 sig_type=std_logic lab=vss}
T {first-stage sink, set by the first-stage common-mode loop. Short and wide for a low saturation voltage; the cascode restores its output resistance} 2040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M18 w=13.6u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l71 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 780 0 0 {name=l72 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 20 810 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l74 sig_type=std_logic lab=vss}
T {first-stage sink, second side} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M19 w=10.5u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 780 0 0 {name=l76 sig_type=std_logic lab=ap}
C {lab_pin.sym} 440 810 0 1 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 780 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {output stage, 16 uA. Sized for VSG near 0.5 V at ss/125C, which places the first-stage outputs in the middle of the window between the two stacks} 360 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M20 w=10.5u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l80 sig_type=std_logic lab=an}
C {lab_pin.sym} 860 810 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 780 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {output stage, second side} 780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M21 w=12.5u l=4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1240 780 0 0 {name=l84 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 810 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l86 sig_type=std_logic lab=vss}
T {output sink, 16 uA at tt (10 to 24 uA over the corners), set by the output common-mode loop} 1200 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=M22 w=12.5u l=4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 780 0 0 {name=l88 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1700 810 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 780 0 1 {name=l90 sig_type=std_logic lab=vss}
T {output sink, second side} 1620 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=R2 w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 750 0 1 {name=l91 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2100 810 0 1 {name=l92 sig_type=std_logic lab=zp}
T {nulling resistor, 11 kOhm, puts the zero near the output pole} 2040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R3 w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l93 sig_type=std_logic lab=an}
C {lab_pin.sym} 0 1070 0 1 {name=l94 sig_type=std_logic lab=zn}
T {nulling resistor, second side} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1040 0 0 {name=C1 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l95 sig_type=std_logic lab=zp}
C {lab_pin.sym} 420 1070 0 1 {name=l96 sig_type=std_logic lab=outp}
T {Miller capacitor, 4 pF} 360 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1040 0 0 {name=C2 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1010 0 1 {name=l97 sig_type=std_logic lab=zn}
C {lab_pin.sym} 840 1070 0 1 {name=l98 sig_type=std_logic lab=outn}
T {Miller capacitor, second side} 780 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1040 0 0 {name=R4 w=0.5e-6 l=1300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1010 0 1 {name=l99 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 1070 0 1 {name=l100 sig_type=std_logic lab=cms}
T {common-mode sense, 680 kOhm, several times the output resistance} 1200 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1040 0 0 {name=R5 w=0.5e-6 l=1300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1010 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 1070 0 1 {name=l102 sig_type=std_logic lab=cms}
T {common-mode sense, second side} 1620 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1040 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2100 1070 0 1 {name=l104 sig_type=std_logic lab=cms}
T {sense bypass, 150 fF, keeps the sense node fast} 2040 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1330 0 1 {name=l106 sig_type=std_logic lab=cms}
T {sense bypass, second side} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=M23 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l107 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 400 1300 0 0 {name=l108 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 1330 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1300 0 1 {name=l110 sig_type=std_logic lab=vss}
T {output common-mode amplifier tail, 2 uA} 360 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=M24 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l111 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 820 1300 0 0 {name=l112 sig_type=std_logic lab=cms}
C {lab_pin.sym} 860 1330 0 1 {name=l113 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 860 1300 0 1 {name=l114 sig_type=std_logic lab=vss}
T {output common-mode pair, sense side} 780 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=M25 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l115 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1240 1300 0 0 {name=l116 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1280 1330 0 1 {name=l117 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1280 1300 0 1 {name=l118 sig_type=std_logic lab=vss}
T {output common-mode pair, vocm side} 1200 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=M26 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1300 0 0 {name=l120 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1700 1330 0 1 {name=l121 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1700 1300 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {load and mirror input} 1620 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=M27 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1300 0 0 {name=l124 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 2120 1330 0 1 {name=l125 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 2120 1300 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {load that matches M26} 2040 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M28 w=5.2u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l128 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 20 1590 0 1 {name=l129 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 1560 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {mirror into the cmfb diode, 2.6 uA} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=M29 w=2.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l131 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 400 1560 0 0 {name=l132 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 440 1590 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1560 0 1 {name=l134 sig_type=std_logic lab=vss}
T {cmfb diode, one fifth of M21. Only the gates of M21, M22 sit on it, so its pole stays above 10 MHz} 360 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=M30 w=1.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1560 0 0 {name=l136 sig_type=std_logic lab=vref}
C {lab_pin.sym} 860 1590 0 1 {name=l137 sig_type=std_logic lab=vref}
C {lab_pin.sym} 860 1560 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {replica of M19 at one seventh: vref is the gate level that gives M19 its current} 780 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=M31 w=1.85u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l139 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1240 1560 0 0 {name=l140 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1280 1590 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1560 0 1 {name=l142 sig_type=std_logic lab=vss}
T {replica current, 1.9 uA} 1200 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1560 0 0 {name=M32 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l143 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 1660 1560 0 0 {name=l144 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1700 1590 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1560 0 1 {name=l146 sig_type=std_logic lab=vss}
T {first-stage common-mode amplifier tail, 1 uA} 1620 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=M33 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l147 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 2080 1560 0 0 {name=l148 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2120 1590 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1560 0 1 {name=l150 sig_type=std_logic lab=vss}
T {first-stage common-mode amplifier tail, second pair} 2040 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M34 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l151 sig_type=std_logic lab=dsum}
C {lab_pin.sym} -20 1820 0 0 {name=l152 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 1850 0 1 {name=l153 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 20 1820 0 1 {name=l154 sig_type=std_logic lab=vss}
T {senses ap against vref. Separate pairs, so the difference of ap and an never reaches the sense} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=M35 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l155 sig_type=std_logic lab=dref}
C {lab_pin.sym} 400 1820 0 0 {name=l156 sig_type=std_logic lab=vref}
C {lab_pin.sym} 440 1850 0 1 {name=l157 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 440 1820 0 1 {name=l158 sig_type=std_logic lab=vss}
T {first pair, vref side} 360 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=M36 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l159 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 820 1820 0 0 {name=l160 sig_type=std_logic lab=an}
C {lab_pin.sym} 860 1850 0 1 {name=l161 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 860 1820 0 1 {name=l162 sig_type=std_logic lab=vss}
T {senses an against vref} 780 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=M37 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l163 sig_type=std_logic lab=dref}
C {lab_pin.sym} 1240 1820 0 0 {name=l164 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 1850 0 1 {name=l165 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 1280 1820 0 1 {name=l166 sig_type=std_logic lab=vss}
T {second pair, vref side} 1200 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=M38 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1820 0 0 {name=l168 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 1700 1850 0 1 {name=l169 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 1700 1820 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {load and mirror input} 1620 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=M39 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1820 0 0 {name=l172 sig_type=std_logic lab=dref}
C {lab_pin.sym} 2120 1850 0 1 {name=l173 sig_type=std_logic lab=dref}
C {lab_pin.sym} 2120 1820 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {load that matches M38} 2040 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M40 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l176 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 20 2110 0 1 {name=l177 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 20 2080 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {mirror into the cm1 diode, 1 uA} -60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=M41 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l179 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 400 2080 0 0 {name=l180 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 440 2110 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2080 0 1 {name=l182 sig_type=std_logic lab=vss}
T {cm1 diode at the density of M17, M18, which it drives} 360 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2080 0 0 {name=C5 model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2050 0 1 {name=l183 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 840 2110 0 1 {name=l184 sig_type=std_logic lab=outp}
T {integrating capacitor, one of three units of 6.67 pF (4436 um2 each)} 780 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2080 0 0 {name=C6 model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 1 {name=l185 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1260 2110 0 1 {name=l186 sig_type=std_logic lab=outp}
T {integrating capacitor} 1200 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2080 0 0 {name=C7 model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2050 0 1 {name=l187 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1680 2110 0 1 {name=l188 sig_type=std_logic lab=outp}
T {integrating capacitor} 1620 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2080 0 0 {name=C8 model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l189 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2100 2110 0 1 {name=l190 sig_type=std_logic lab=outn}
T {integrating capacitor, second side} 2040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=C9 model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 1 {name=l191 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 0 2370 0 1 {name=l192 sig_type=std_logic lab=outn}
T {integrating capacitor} -60 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2340 0 0 {name=C10 model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l193 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 420 2370 0 1 {name=l194 sig_type=std_logic lab=outn}
T {integrating capacitor} 360 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2340 0 0 {name=C11 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 840 2310 0 1 {name=l195 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 2370 0 1 {name=l196 sig_type=std_logic lab=vss}
T {bottom plates and routing across the capacitor array} 780 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2340 0 0 {name=C12 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 1 {name=l197 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 2370 0 1 {name=l198 sig_type=std_logic lab=vss}
T {bottom plates and routing, second side} 1200 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2340 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 2310 0 1 {name=l199 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1680 2370 0 1 {name=l200 sig_type=std_logic lab=vss}
T {routing of the virtual ground across the array} 1620 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2340 0 0 {name=C14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 2310 0 1 {name=l201 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2100 2370 0 1 {name=l202 sig_type=std_logic lab=vss}
T {routing, second side} 2040 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M42 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l203 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 2600 0 0 {name=l204 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 20 2630 0 1 {name=l205 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 2600 0 1 {name=l206 sig_type=std_logic lab=vss}
T {reset switch across the outputs, about 10 kOhm at ss/-40C} -60 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2600 0 0 {name=M43 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=l207 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 2600 0 0 {name=l208 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 440 2630 0 1 {name=l209 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 2600 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {reset switch, PMOS half} 360 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=M44 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 1 {name=l211 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 820 2600 0 0 {name=l212 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 860 2630 0 1 {name=l213 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 860 2600 0 1 {name=l214 sig_type=std_logic lab=vss}
T {reset switch across the virtual ground: below 2 kOhm at ss/-40C, where the gates see only 0.54 V, so the demodulated thermopile DC term (about 2 uA) leaves a few mV across it} 780 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2600 0 0 {name=M45 w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 1 {name=l215 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1240 2600 0 0 {name=l216 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1280 2630 0 1 {name=l217 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1280 2600 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {reset switch, PMOS half} 1200 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=M46 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 1 {name=l219 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1660 2600 0 0 {name=l220 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 1700 2630 0 1 {name=l221 sig_type=std_logic lab=an}
C {lab_pin.sym} 1700 2600 0 1 {name=l222 sig_type=std_logic lab=vss}
T {reset switch across the first-stage outputs: without it the open differential loop in reset saturates the first stage and drives the output common mode out of its loop range} 1620 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=M47 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l223 sig_type=std_logic lab=an}
C {lab_pin.sym} 2080 2600 0 0 {name=l224 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2120 2630 0 1 {name=l225 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2120 2600 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {reset switch, PMOS half} 2040 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=M48 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2860 0 0 {name=l228 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 20 2890 0 1 {name=l229 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 2860 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {int_rst inverter} -60 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2860 0 0 {name=M49 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l231 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 400 2860 0 0 {name=l232 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 440 2890 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2860 0 1 {name=l234 sig_type=std_logic lab=vss}
T {int_rst inverter} 360 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2860 0 0 {name=M50 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2830 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2860 0 0 {name=l236 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 2890 0 1 {name=l237 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 860 2860 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {pd inverter} 780 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2860 0 0 {name=M51 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 1 {name=l239 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1240 2860 0 0 {name=l240 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 2890 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2860 0 1 {name=l242 sig_type=std_logic lab=vss}
T {pd inverter} 1200 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2860 0 0 {name=M52 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l243 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1660 2860 0 0 {name=l244 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1700 2890 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2860 0 1 {name=l246 sig_type=std_logic lab=vss}
T {power-down: NMOS mirrors off} 1620 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2860 0 0 {name=M53 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2860 0 0 {name=l248 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2120 2890 0 1 {name=l249 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 2860 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {power-down: fold sources off} 2040 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=M54 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3120 0 0 {name=l252 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 3150 0 1 {name=l253 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 3120 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {power-down: PMOS cascodes off} -60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3120 0 0 {name=M55 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3090 0 1 {name=l255 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 400 3120 0 0 {name=l256 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 3150 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 3120 0 1 {name=l258 sig_type=std_logic lab=vss}
T {power-down: NMOS cascodes off} 360 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3120 0 0 {name=M56 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3090 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 3120 0 0 {name=l260 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 860 3150 0 1 {name=l261 sig_type=std_logic lab=ap}
C {lab_pin.sym} 860 3120 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {power-down: output stage off} 780 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3120 0 0 {name=M57 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 3120 0 0 {name=l264 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1280 3150 0 1 {name=l265 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 3120 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {power-down: output stage off} 1200 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3120 0 0 {name=M58 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 3120 0 0 {name=l268 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1700 3150 0 1 {name=l269 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1700 3120 0 1 {name=l270 sig_type=std_logic lab=vdd}
T {power-down: output common-mode mirror off} 1620 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3120 0 0 {name=M59 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3090 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 3120 0 0 {name=l272 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2120 3150 0 1 {name=l273 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 2120 3120 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {power-down: first-stage common-mode mirror off} 2040 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=M60 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l275 sig_type=std_logic lab=cm1}
C {lab_pin.sym} -20 3380 0 0 {name=l276 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 3410 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3380 0 1 {name=l278 sig_type=std_logic lab=vss}
T {power-down: first-stage sinks off} -60 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3380 0 0 {name=M61 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3350 0 1 {name=l279 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 400 3380 0 0 {name=l280 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 3410 0 1 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 3380 0 1 {name=l282 sig_type=std_logic lab=vss}
T {power-down: output sinks off} 360 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3670 0 0 {name=R6 w=0.5e-6 l=177e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3640 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3700 0 1 {name=l284 sig_type=std_logic lab=pcd}
T {92 kOhm with a PTAT current sets the fold sources 60 to 110 mV into saturation and leaves the PMOS cascodes 70 mV or more at ff/125C} -60 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3960 0 0 {name=M62 w=8u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3930 0 1 {name=l285 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 3960 0 0 {name=l286 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 3990 0 1 {name=l287 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 3960 0 1 {name=l288 sig_type=std_logic lab=vss}
T {input chopper: 0.3u, where the threshold is 0.1 V below that of 0.13u, 1.3 kOhm at ss/-40C with 0.55 V of drive (8.6 kOhm at 0.13u). The PMOS half adds little there (95 kOhm)} -60 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4250 0 0 {name=M63 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4220 0 1 {name=l289 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 4250 0 0 {name=l290 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 4280 0 1 {name=l291 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 4250 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {input chopper, PMOS half} -60 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4540 0 0 {name=M64 w=8u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4510 0 1 {name=l293 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -20 4540 0 0 {name=l294 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 4570 0 1 {name=l295 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 4540 0 1 {name=l296 sig_type=std_logic lab=vss}
T {input chopper, straight} -60 4600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4830 0 0 {name=M65 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4800 0 1 {name=l297 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -20 4830 0 0 {name=l298 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 4860 0 1 {name=l299 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 4830 0 1 {name=l300 sig_type=std_logic lab=vdd}
T {input chopper, straight} -60 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5120 0 0 {name=M66 w=8u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5090 0 1 {name=l301 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 5120 0 0 {name=l302 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 5150 0 1 {name=l303 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 5120 0 1 {name=l304 sig_type=std_logic lab=vss}
T {input chopper, crossed} -60 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5410 0 0 {name=M67 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5380 0 1 {name=l305 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 5410 0 0 {name=l306 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 5440 0 1 {name=l307 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 5410 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {input chopper, crossed} -60 5470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5700 0 0 {name=M68 w=8u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5670 0 1 {name=l309 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -20 5700 0 0 {name=l310 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 5730 0 1 {name=l311 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 5700 0 1 {name=l312 sig_type=std_logic lab=vss}
T {input chopper, crossed} -60 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5990 0 0 {name=M69 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5960 0 1 {name=l313 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -20 5990 0 0 {name=l314 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 6020 0 1 {name=l315 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 5990 0 1 {name=l316 sig_type=std_logic lab=vdd}
T {input chopper, crossed} -60 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6280 0 0 {name=M70 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6250 0 1 {name=l317 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 6280 0 0 {name=l318 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 6310 0 1 {name=l319 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 6280 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {output chopper at the PMOS cascode sources: swaps the pair drains and fold sources together, 3 mV drop} -60 6340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6570 0 0 {name=M71 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6540 0 1 {name=l321 sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 6570 0 0 {name=l322 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 6600 0 1 {name=l323 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 6570 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {output chopper, straight} -60 6630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6860 0 0 {name=M72 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6830 0 1 {name=l325 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 6860 0 0 {name=l326 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 6890 0 1 {name=l327 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 6860 0 1 {name=l328 sig_type=std_logic lab=vdd}
T {output chopper, crossed} -60 6920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7150 0 0 {name=M73 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7120 0 1 {name=l329 sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 7150 0 0 {name=l330 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 7180 0 1 {name=l331 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 7150 0 1 {name=l332 sig_type=std_logic lab=vdd}
T {output chopper, crossed} -60 7210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7440 0 0 {name=M74 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7410 0 1 {name=l333 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 7440 0 0 {name=l334 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 7470 0 1 {name=l335 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 7440 0 1 {name=l336 sig_type=std_logic lab=vss}
T {sink chopper at the NMOS cascode sources, so the sinks mismatch is chopped too; 2 mV drop} -60 7500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7730 0 0 {name=M75 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7700 0 1 {name=l337 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 7730 0 0 {name=l338 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 7760 0 1 {name=l339 sig_type=std_logic lab=qp}
C {lab_pin.sym} 20 7730 0 1 {name=l340 sig_type=std_logic lab=vss}
T {sink chopper, straight} -60 7790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8020 0 0 {name=M76 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7990 0 1 {name=l341 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 8020 0 0 {name=l342 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 8050 0 1 {name=l343 sig_type=std_logic lab=qp}
C {lab_pin.sym} 20 8020 0 1 {name=l344 sig_type=std_logic lab=vss}
T {sink chopper, crossed} -60 8080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8310 0 0 {name=M77 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8280 0 1 {name=l345 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 8310 0 0 {name=l346 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 8340 0 1 {name=l347 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 8310 0 1 {name=l348 sig_type=std_logic lab=vss}
T {sink chopper, crossed} -60 8370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8600 0 0 {name=M78 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8570 0 1 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 8600 0 0 {name=l350 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 8630 0 1 {name=l351 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} 20 8600 0 1 {name=l352 sig_type=std_logic lab=vdd}
T {int_chop inverter} -60 8660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8890 0 0 {name=M79 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8860 0 1 {name=l353 sig_type=std_logic lab=int_chop_b}
C {lab_pin.sym} -20 8890 0 0 {name=l354 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 20 8920 0 1 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 8890 0 1 {name=l356 sig_type=std_logic lab=vss}
T {int_chop inverter} -60 8950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 9200 0 0 {name=M80 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 9230 0 1 {name=l357 sig_type=std_logic lab=int_chop_slow}
C {lab_pin.sym} -20 9200 0 0 {name=l358 sig_type=std_logic lab=int_chop}
C {lab_pin.sym} 20 9170 0 1 {name=l359 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 9200 0 1 {name=l360 sig_type=std_logic lab=vdd}
T {delay of int_chop, as the core's MS1, so that the integrator's swaps keep their timing against the demodulator's output swap} -60 9260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 9200 0 0 {name=M81 l=0.26u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 9170 0 1 {name=l361 sig_type=std_logic lab=int_chop_slow}
C {lab_pin.sym} 300 9200 0 0 {name=l362 sig_type=std_logic lab=int_chop}
C {lab_pin.sym} 340 9230 0 1 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 9200 0 1 {name=l364 sig_type=std_logic lab=vss}
T {as MS2 in the core} 260 9260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 9500 0 0 {name=M82 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 9530 0 1 {name=l365 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} -20 9500 0 0 {name=l366 sig_type=std_logic lab=int_chop_slow}
C {lab_pin.sym} 20 9470 0 1 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 9500 0 1 {name=l368 sig_type=std_logic lab=vdd}
T {drives the integrator's choppers and M78} -60 9560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 9500 0 0 {name=M83 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 9470 0 1 {name=l369 sig_type=std_logic lab=int_chop_late}
C {lab_pin.sym} 300 9500 0 0 {name=l370 sig_type=std_logic lab=int_chop_slow}
C {lab_pin.sym} 340 9530 0 1 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 9500 0 1 {name=l372 sig_type=std_logic lab=vss}
T {as M82} 260 9560 0 0 0.2 0.2 {}
