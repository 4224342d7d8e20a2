v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -980 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -940 0 0 {name=p3 lab=in}
C {iopin.sym} -600 -920 0 0 {name=p4 lab=bank}
C {ipin.sym} -600 -900 0 0 {name=p5 lab=band1}
C {ipin.sym} -600 -880 0 0 {name=p6 lab=band0}
C {ipin.sym} -600 -820 0 0 {name=p9 lab=code2}
C {ipin.sym} -600 -800 0 0 {name=p10 lab=code1}
C {ipin.sym} -600 -780 0 0 {name=p11 lab=code0}
C {ipin.sym} -600 -760 0 0 {name=p12 lab=half}
C {ipin.sym} -600 -740 0 0 {name=p13 lab=seg1_on}
C {ipin.sym} -600 -720 0 0 {name=p14 lab=seg1_code2_on}
C {ipin.sym} -600 -700 0 0 {name=p15 lab=seg1_code1_on}
C {ipin.sym} -600 -680 0 0 {name=p16 lab=seg1_code0_on}
C {ipin.sym} -600 -660 0 0 {name=p17 lab=seg1_half_on}
C {ipin.sym} -600 -640 0 0 {name=p18 lab=seg2_on}
C {ipin.sym} -600 -620 0 0 {name=p19 lab=seg2_code2_on}
C {ipin.sym} -600 -600 0 0 {name=p20 lab=seg2_code1_on}
C {ipin.sym} -600 -580 0 0 {name=p21 lab=seg2_code0_on}
C {ipin.sym} -600 -560 0 0 {name=p22 lab=seg2_half_on}
C {ipin.sym} -600 -540 0 0 {name=p23 lab=seg3_on}
C {ipin.sym} -600 -520 0 0 {name=p24 lab=seg3_code2_on}
C {ipin.sym} -600 -500 0 0 {name=p25 lab=seg3_code1_on}
C {ipin.sym} -600 -480 0 0 {name=p26 lab=seg3_code0_on}
C {ipin.sym} -600 -460 0 0 {name=p27 lab=seg3_half_on}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=0.5e-6 l=940.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=low_1}
T {0.49 mohm unit, with the bank 98 deg of reach at fast} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=R2 w=0.5e-6 l=940.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 0 {name=l3 lab=low_1}
C {lab_pin.sym} 100 -370 0 0 {name=l4 lab=low_2}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R3 w=0.5e-6 l=940.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l5 lab=low_2}
C {lab_pin.sym} 200 -370 0 0 {name=l6 lab=low_3}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=R4 w=0.5e-6 l=940.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l7 lab=low_3}
C {lab_pin.sym} 300 -370 0 0 {name=l8 lab=low_end}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R5 w=0.5e-6 l=940.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=in}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=high_1}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R6 w=0.5e-6 l=940.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l11 lab=high_1}
C {lab_pin.sym} 100 -170 0 0 {name=l12 lab=high_end}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l13 lab=band0_n}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=band0}
C {lab_pin.sym} 620 -430 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=vdd}
T {gate inverter} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=band0_n}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=band0}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l21 lab=low_end}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=band0}
C {lab_pin.sym} 820 -170 0 0 {name=l23 lab=bank}
C {lab_pin.sym} 820 -200 0 0 {name=l24 lab=vss}
T {transmission gate} 840 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l25 lab=low_end}
C {lab_pin.sym} 780 -400 0 0 {name=l26 lab=band0_n}
C {lab_pin.sym} 820 -430 0 0 {name=l27 lab=bank}
C {lab_pin.sym} 820 -400 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l29 lab=band1_n}
C {lab_pin.sym} 1180 -400 0 0 {name=l30 lab=band1}
C {lab_pin.sym} 1220 -430 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 -400 0 0 {name=l32 lab=vdd}
T {gate inverter} 1240 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l33 lab=band1_n}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=band1}
C {lab_pin.sym} 1220 -170 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l37 lab=high_end}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 1420 -170 0 0 {name=l39 lab=bank}
C {lab_pin.sym} 1420 -200 0 0 {name=l40 lab=vss}
T {transmission gate} 1440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l41 lab=high_end}
C {lab_pin.sym} 1380 -400 0 0 {name=l42 lab=band1_n}
C {lab_pin.sym} 1420 -430 0 0 {name=l43 lab=bank}
C {lab_pin.sym} 1420 -400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l45 lab=bank}
C {lab_pin.sym} 0 230 0 0 {name=l46 lab=bottom0}
T {259 fF unit, the step of codes 0 to 7} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l47 lab=bottom0}
C {lab_pin.sym} -320 200 0 0 {name=l48 lab=code0}
C {lab_pin.sym} -280 230 0 0 {name=l49 lab=bottom0_tee}
C {lab_pin.sym} -280 200 0 0 {name=l50 lab=vss}
T {tee held at vdd while off, since a grounded switch leaks into the floating bottom plate at fast} -260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l51 lab=bottom0_tee}
C {lab_pin.sym} -220 300 0 0 {name=l52 lab=code0}
C {lab_pin.sym} -180 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} -180 300 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 230 0 0 {name=l55 lab=bottom0_tee}
C {lab_pin.sym} -120 200 0 0 {name=l56 lab=code0}
C {lab_pin.sym} -80 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -80 200 0 0 {name=l58 lab=vdd}
T {holds the tee only} -60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l59 lab=bank}
C {lab_pin.sym} 0 430 0 0 {name=l60 lab=bottom1}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C3 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l61 lab=bank}
C {lab_pin.sym} 100 430 0 0 {name=l62 lab=bottom1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l63 lab=bottom1}
C {lab_pin.sym} -320 400 0 0 {name=l64 lab=code1}
C {lab_pin.sym} -280 430 0 0 {name=l65 lab=bottom1_tee}
C {lab_pin.sym} -280 400 0 0 {name=l66 lab=vss}
T {w with the piece, r_on c under 1e-3 rad at 30 khz} -260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l67 lab=bottom1_tee}
C {lab_pin.sym} -220 500 0 0 {name=l68 lab=code1}
C {lab_pin.sym} -180 530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -180 500 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 430 0 0 {name=l71 lab=bottom1_tee}
C {lab_pin.sym} -120 400 0 0 {name=l72 lab=code1}
C {lab_pin.sym} -80 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -80 400 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C4 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l75 lab=bank}
C {lab_pin.sym} 0 630 0 0 {name=l76 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=C5 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l77 lab=bank}
C {lab_pin.sym} 100 630 0 0 {name=l78 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C6 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l79 lab=bank}
C {lab_pin.sym} 200 630 0 0 {name=l80 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C7 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l81 lab=bank}
C {lab_pin.sym} 300 630 0 0 {name=l82 lab=bottom2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l83 lab=bottom2}
C {lab_pin.sym} -320 600 0 0 {name=l84 lab=code2}
C {lab_pin.sym} -280 630 0 0 {name=l85 lab=bottom2_tee}
C {lab_pin.sym} -280 600 0 0 {name=l86 lab=vss}
T {w with the piece, r_on c under 1e-3 rad at 30 khz} -260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l87 lab=bottom2_tee}
C {lab_pin.sym} -220 700 0 0 {name=l88 lab=code2}
C {lab_pin.sym} -180 730 0 0 {name=l89 lab=vss}
C {lab_pin.sym} -180 700 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 630 0 0 {name=l91 lab=bottom2_tee}
C {lab_pin.sym} -120 600 0 0 {name=l92 lab=code2}
C {lab_pin.sym} -80 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -80 600 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C8 model=cap_cmim w=9.24e-6 l=9.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l95 lab=bank}
C {lab_pin.sym} 0 830 0 0 {name=l96 lab=bottom_half}
T {half step of codes 0 to 7} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 770 0 0 {name=l97 lab=bottom_half}
C {lab_pin.sym} -320 800 0 0 {name=l98 lab=half}
C {lab_pin.sym} -280 830 0 0 {name=l99 lab=bottom_half_tee}
C {lab_pin.sym} -280 800 0 0 {name=l100 lab=vss}
T {w with the piece, r_on c under 1e-3 rad at 30 khz} -260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 870 0 0 {name=l101 lab=bottom_half_tee}
C {lab_pin.sym} -220 900 0 0 {name=l102 lab=half}
C {lab_pin.sym} -180 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} -180 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 800 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 830 0 0 {name=l105 lab=bottom_half_tee}
C {lab_pin.sym} -120 800 0 0 {name=l106 lab=half}
C {lab_pin.sym} -80 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} -80 800 0 0 {name=l108 lab=vdd}
T {codes 8 and up (code4 or code3)} -600 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C9 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l109 lab=bank}
C {lab_pin.sym} 0 1130 0 0 {name=l110 lab=seg1}
T {base, 8 units and a trim} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1100 0 0 {name=C10 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1070 0 0 {name=l111 lab=bank}
C {lab_pin.sym} 100 1130 0 0 {name=l112 lab=seg1}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=C11 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l113 lab=bank}
C {lab_pin.sym} 200 1130 0 0 {name=l114 lab=seg1}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=C12 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l115 lab=bank}
C {lab_pin.sym} 300 1130 0 0 {name=l116 lab=seg1}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=C13 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l117 lab=bank}
C {lab_pin.sym} 400 1130 0 0 {name=l118 lab=seg1}
C {sg13g2_pr/cap_cmim.sym} 500 1100 0 0 {name=C14 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l119 lab=bank}
C {lab_pin.sym} 500 1130 0 0 {name=l120 lab=seg1}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=C15 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l121 lab=bank}
C {lab_pin.sym} 600 1130 0 0 {name=l122 lab=seg1}
C {sg13g2_pr/cap_cmim.sym} 700 1100 0 0 {name=C16 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1070 0 0 {name=l123 lab=bank}
C {lab_pin.sym} 700 1130 0 0 {name=l124 lab=seg1}
C {sg13g2_pr/cap_cmim.sym} 800 1100 0 0 {name=C17 model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l125 lab=bank}
C {lab_pin.sym} 800 1130 0 0 {name=l126 lab=seg1}
T {trim, sets the step into code 8} 840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C18 model=cap_cmim w=4.98e-6 l=4.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l127 lab=bank}
C {lab_pin.sym} 0 1330 0 0 {name=l128 lab=seg1_code0}
T {38 fF added to the unit of codes 8 to 15} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1300 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1270 0 0 {name=l129 lab=seg1_code0}
C {lab_pin.sym} -320 1300 0 0 {name=l130 lab=seg1_code0_on}
C {lab_pin.sym} -280 1330 0 0 {name=l131 lab=seg1_code0_tee}
C {lab_pin.sym} -280 1300 0 0 {name=l132 lab=vss}
T {as segment 0, decoded by the logic} -260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1400 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1370 0 0 {name=l133 lab=seg1_code0_tee}
C {lab_pin.sym} -220 1400 0 0 {name=l134 lab=seg1_code0_on}
C {lab_pin.sym} -180 1430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} -180 1400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1330 0 0 {name=l137 lab=seg1_code0_tee}
C {lab_pin.sym} -120 1300 0 0 {name=l138 lab=seg1_code0_on}
C {lab_pin.sym} -80 1270 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} -80 1300 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C19 model=cap_cmim w=4.98e-6 l=4.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l141 lab=bank}
C {lab_pin.sym} 0 1530 0 0 {name=l142 lab=seg1_code1}
C {sg13g2_pr/cap_cmim.sym} 100 1500 0 0 {name=C20 model=cap_cmim w=4.98e-6 l=4.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1470 0 0 {name=l143 lab=bank}
C {lab_pin.sym} 100 1530 0 0 {name=l144 lab=seg1_code1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1500 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1470 0 0 {name=l145 lab=seg1_code1}
C {lab_pin.sym} -320 1500 0 0 {name=l146 lab=seg1_code1_on}
C {lab_pin.sym} -280 1530 0 0 {name=l147 lab=seg1_code1_tee}
C {lab_pin.sym} -280 1500 0 0 {name=l148 lab=vss}
T {w with the piece} -260 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1600 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1570 0 0 {name=l149 lab=seg1_code1_tee}
C {lab_pin.sym} -220 1600 0 0 {name=l150 lab=seg1_code1_on}
C {lab_pin.sym} -180 1630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} -180 1600 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1500 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1530 0 0 {name=l153 lab=seg1_code1_tee}
C {lab_pin.sym} -120 1500 0 0 {name=l154 lab=seg1_code1_on}
C {lab_pin.sym} -80 1470 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} -80 1500 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=C21 model=cap_cmim w=4.98e-6 l=4.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l157 lab=bank}
C {lab_pin.sym} 0 1730 0 0 {name=l158 lab=seg1_code2}
C {sg13g2_pr/cap_cmim.sym} 100 1700 0 0 {name=C22 model=cap_cmim w=4.98e-6 l=4.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1670 0 0 {name=l159 lab=bank}
C {lab_pin.sym} 100 1730 0 0 {name=l160 lab=seg1_code2}
C {sg13g2_pr/cap_cmim.sym} 200 1700 0 0 {name=C23 model=cap_cmim w=4.98e-6 l=4.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=l161 lab=bank}
C {lab_pin.sym} 200 1730 0 0 {name=l162 lab=seg1_code2}
C {sg13g2_pr/cap_cmim.sym} 300 1700 0 0 {name=C24 model=cap_cmim w=4.98e-6 l=4.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1670 0 0 {name=l163 lab=bank}
C {lab_pin.sym} 300 1730 0 0 {name=l164 lab=seg1_code2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1700 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1670 0 0 {name=l165 lab=seg1_code2}
C {lab_pin.sym} -320 1700 0 0 {name=l166 lab=seg1_code2_on}
C {lab_pin.sym} -280 1730 0 0 {name=l167 lab=seg1_code2_tee}
C {lab_pin.sym} -280 1700 0 0 {name=l168 lab=vss}
T {w with the piece} -260 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1800 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1770 0 0 {name=l169 lab=seg1_code2_tee}
C {lab_pin.sym} -220 1800 0 0 {name=l170 lab=seg1_code2_on}
C {lab_pin.sym} -180 1830 0 0 {name=l171 lab=vss}
C {lab_pin.sym} -180 1800 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1700 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1730 0 0 {name=l173 lab=seg1_code2_tee}
C {lab_pin.sym} -120 1700 0 0 {name=l174 lab=seg1_code2_on}
C {lab_pin.sym} -80 1670 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} -80 1700 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=C25 model=cap_cmim w=3.51e-6 l=3.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l177 lab=bank}
C {lab_pin.sym} 0 1930 0 0 {name=l178 lab=seg1_half}
T {added to the half step} 40 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1900 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1870 0 0 {name=l179 lab=seg1_half}
C {lab_pin.sym} -320 1900 0 0 {name=l180 lab=seg1_half_on}
C {lab_pin.sym} -280 1930 0 0 {name=l181 lab=seg1_half_tee}
C {lab_pin.sym} -280 1900 0 0 {name=l182 lab=vss}
T {w with the piece} -260 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 2000 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1970 0 0 {name=l183 lab=seg1_half_tee}
C {lab_pin.sym} -220 2000 0 0 {name=l184 lab=seg1_half_on}
C {lab_pin.sym} -180 2030 0 0 {name=l185 lab=vss}
C {lab_pin.sym} -180 2000 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1900 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1930 0 0 {name=l187 lab=seg1_half_tee}
C {lab_pin.sym} -120 1900 0 0 {name=l188 lab=seg1_half_on}
C {lab_pin.sym} -80 1870 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} -80 1900 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2100 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 2070 0 0 {name=l191 lab=seg1}
C {lab_pin.sym} -320 2100 0 0 {name=l192 lab=seg1_on}
C {lab_pin.sym} -280 2130 0 0 {name=l193 lab=seg1_tee}
C {lab_pin.sym} -280 2100 0 0 {name=l194 lab=vss}
T {segment switch, r_on c under 1e-3 rad} -260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 2200 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2170 0 0 {name=l199 lab=seg1_tee}
C {lab_pin.sym} -220 2200 0 0 {name=l200 lab=seg1_on}
C {lab_pin.sym} -180 2230 0 0 {name=l201 lab=vss}
C {lab_pin.sym} -180 2200 0 0 {name=l202 lab=vss}
T {holds the tee only} -60 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2100 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2130 0 0 {name=l207 lab=seg1_tee}
C {lab_pin.sym} -120 2100 0 0 {name=l208 lab=seg1_on}
C {lab_pin.sym} -80 2070 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -80 2100 0 0 {name=l210 lab=vdd}
T {codes 16 and up (code4)} -600 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=C26 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l215 lab=bank}
C {lab_pin.sym} 0 2730 0 0 {name=l216 lab=seg2}
T {base, 9 units and a trim} 40 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 2700 0 0 {name=C27 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 2670 0 0 {name=l217 lab=bank}
C {lab_pin.sym} 100 2730 0 0 {name=l218 lab=seg2}
C {sg13g2_pr/cap_cmim.sym} 200 2700 0 0 {name=C28 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2670 0 0 {name=l219 lab=bank}
C {lab_pin.sym} 200 2730 0 0 {name=l220 lab=seg2}
C {sg13g2_pr/cap_cmim.sym} 300 2700 0 0 {name=C29 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2670 0 0 {name=l221 lab=bank}
C {lab_pin.sym} 300 2730 0 0 {name=l222 lab=seg2}
C {sg13g2_pr/cap_cmim.sym} 400 2700 0 0 {name=C30 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2670 0 0 {name=l223 lab=bank}
C {lab_pin.sym} 400 2730 0 0 {name=l224 lab=seg2}
C {sg13g2_pr/cap_cmim.sym} 500 2700 0 0 {name=C31 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2670 0 0 {name=l225 lab=bank}
C {lab_pin.sym} 500 2730 0 0 {name=l226 lab=seg2}
C {sg13g2_pr/cap_cmim.sym} 600 2700 0 0 {name=C32 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2670 0 0 {name=l227 lab=bank}
C {lab_pin.sym} 600 2730 0 0 {name=l228 lab=seg2}
C {sg13g2_pr/cap_cmim.sym} 700 2700 0 0 {name=C33 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 2670 0 0 {name=l229 lab=bank}
C {lab_pin.sym} 700 2730 0 0 {name=l230 lab=seg2}
C {sg13g2_pr/cap_cmim.sym} 800 2700 0 0 {name=C34 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2670 0 0 {name=l231 lab=bank}
C {lab_pin.sym} 800 2730 0 0 {name=l232 lab=seg2}
C {sg13g2_pr/cap_cmim.sym} 900 2700 0 0 {name=C35 model=cap_cmim w=7.65e-6 l=7.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2670 0 0 {name=l233 lab=bank}
C {lab_pin.sym} 900 2730 0 0 {name=l234 lab=seg2}
T {trim, sets the step into code 16} 940 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2900 0 0 {name=C36 model=cap_cmim w=8.39e-6 l=8.39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2870 0 0 {name=l235 lab=bank}
C {lab_pin.sym} 0 2930 0 0 {name=l236 lab=seg2_code0}
T {107 fF added to the unit of codes 16 to 23} 40 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2900 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 2870 0 0 {name=l237 lab=seg2_code0}
C {lab_pin.sym} -320 2900 0 0 {name=l238 lab=seg2_code0_on}
C {lab_pin.sym} -280 2930 0 0 {name=l239 lab=seg2_code0_tee}
C {lab_pin.sym} -280 2900 0 0 {name=l240 lab=vss}
T {as segment 0, decoded by the logic} -260 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 3000 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2970 0 0 {name=l241 lab=seg2_code0_tee}
C {lab_pin.sym} -220 3000 0 0 {name=l242 lab=seg2_code0_on}
C {lab_pin.sym} -180 3030 0 0 {name=l243 lab=vss}
C {lab_pin.sym} -180 3000 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2900 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2930 0 0 {name=l245 lab=seg2_code0_tee}
C {lab_pin.sym} -120 2900 0 0 {name=l246 lab=seg2_code0_on}
C {lab_pin.sym} -80 2870 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} -80 2900 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3100 0 0 {name=C37 model=cap_cmim w=8.39e-6 l=8.39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3070 0 0 {name=l249 lab=bank}
C {lab_pin.sym} 0 3130 0 0 {name=l250 lab=seg2_code1}
C {sg13g2_pr/cap_cmim.sym} 100 3100 0 0 {name=C38 model=cap_cmim w=8.39e-6 l=8.39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 3070 0 0 {name=l251 lab=bank}
C {lab_pin.sym} 100 3130 0 0 {name=l252 lab=seg2_code1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3100 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 3070 0 0 {name=l253 lab=seg2_code1}
C {lab_pin.sym} -320 3100 0 0 {name=l254 lab=seg2_code1_on}
C {lab_pin.sym} -280 3130 0 0 {name=l255 lab=seg2_code1_tee}
C {lab_pin.sym} -280 3100 0 0 {name=l256 lab=vss}
T {w with the piece} -260 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 3200 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 3170 0 0 {name=l257 lab=seg2_code1_tee}
C {lab_pin.sym} -220 3200 0 0 {name=l258 lab=seg2_code1_on}
C {lab_pin.sym} -180 3230 0 0 {name=l259 lab=vss}
C {lab_pin.sym} -180 3200 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 3100 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 3130 0 0 {name=l261 lab=seg2_code1_tee}
C {lab_pin.sym} -120 3100 0 0 {name=l262 lab=seg2_code1_on}
C {lab_pin.sym} -80 3070 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} -80 3100 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=C39 model=cap_cmim w=8.39e-6 l=8.39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l265 lab=bank}
C {lab_pin.sym} 0 3330 0 0 {name=l266 lab=seg2_code2}
C {sg13g2_pr/cap_cmim.sym} 100 3300 0 0 {name=C40 model=cap_cmim w=8.39e-6 l=8.39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 3270 0 0 {name=l267 lab=bank}
C {lab_pin.sym} 100 3330 0 0 {name=l268 lab=seg2_code2}
C {sg13g2_pr/cap_cmim.sym} 200 3300 0 0 {name=C41 model=cap_cmim w=8.39e-6 l=8.39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3270 0 0 {name=l269 lab=bank}
C {lab_pin.sym} 200 3330 0 0 {name=l270 lab=seg2_code2}
C {sg13g2_pr/cap_cmim.sym} 300 3300 0 0 {name=C42 model=cap_cmim w=8.39e-6 l=8.39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3270 0 0 {name=l271 lab=bank}
C {lab_pin.sym} 300 3330 0 0 {name=l272 lab=seg2_code2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3300 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 3270 0 0 {name=l273 lab=seg2_code2}
C {lab_pin.sym} -320 3300 0 0 {name=l274 lab=seg2_code2_on}
C {lab_pin.sym} -280 3330 0 0 {name=l275 lab=seg2_code2_tee}
C {lab_pin.sym} -280 3300 0 0 {name=l276 lab=vss}
T {w with the piece} -260 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 3400 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 3370 0 0 {name=l277 lab=seg2_code2_tee}
C {lab_pin.sym} -220 3400 0 0 {name=l278 lab=seg2_code2_on}
C {lab_pin.sym} -180 3430 0 0 {name=l279 lab=vss}
C {lab_pin.sym} -180 3400 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 3300 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 3330 0 0 {name=l281 lab=seg2_code2_tee}
C {lab_pin.sym} -120 3300 0 0 {name=l282 lab=seg2_code2_on}
C {lab_pin.sym} -80 3270 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} -80 3300 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=C43 model=cap_cmim w=5.92e-6 l=5.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l285 lab=bank}
C {lab_pin.sym} 0 3530 0 0 {name=l286 lab=seg2_half}
T {added to the half step} 40 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3500 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 3470 0 0 {name=l287 lab=seg2_half}
C {lab_pin.sym} -320 3500 0 0 {name=l288 lab=seg2_half_on}
C {lab_pin.sym} -280 3530 0 0 {name=l289 lab=seg2_half_tee}
C {lab_pin.sym} -280 3500 0 0 {name=l290 lab=vss}
T {w with the piece} -260 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 3600 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 3570 0 0 {name=l291 lab=seg2_half_tee}
C {lab_pin.sym} -220 3600 0 0 {name=l292 lab=seg2_half_on}
C {lab_pin.sym} -180 3630 0 0 {name=l293 lab=vss}
C {lab_pin.sym} -180 3600 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 3500 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 3530 0 0 {name=l295 lab=seg2_half_tee}
C {lab_pin.sym} -120 3500 0 0 {name=l296 lab=seg2_half_on}
C {lab_pin.sym} -80 3470 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} -80 3500 0 0 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3700 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 3670 0 0 {name=l299 lab=seg2}
C {lab_pin.sym} -320 3700 0 0 {name=l300 lab=seg2_on}
C {lab_pin.sym} -280 3730 0 0 {name=l301 lab=seg2_tee}
C {lab_pin.sym} -280 3700 0 0 {name=l302 lab=vss}
T {segment switch, r_on c under 1e-3 rad with the whole segment on} -260 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 3800 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 3770 0 0 {name=l303 lab=seg2_tee}
C {lab_pin.sym} -220 3800 0 0 {name=l304 lab=seg2_on}
C {lab_pin.sym} -180 3830 0 0 {name=l305 lab=vss}
C {lab_pin.sym} -180 3800 0 0 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 3700 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 3730 0 0 {name=l307 lab=seg2_tee}
C {lab_pin.sym} -120 3700 0 0 {name=l308 lab=seg2_on}
C {lab_pin.sym} -80 3670 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} -80 3700 0 0 {name=l310 lab=vdd}
T {codes 24 and up (code4 and code3)} -600 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4100 0 0 {name=C44 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4070 0 0 {name=l311 lab=bank}
C {lab_pin.sym} 0 4130 0 0 {name=l312 lab=seg3}
T {base, 12 units and a trim} 40 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 4100 0 0 {name=C45 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 4070 0 0 {name=l313 lab=bank}
C {lab_pin.sym} 100 4130 0 0 {name=l314 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 200 4100 0 0 {name=C46 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4070 0 0 {name=l315 lab=bank}
C {lab_pin.sym} 200 4130 0 0 {name=l316 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 300 4100 0 0 {name=C47 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 4070 0 0 {name=l317 lab=bank}
C {lab_pin.sym} 300 4130 0 0 {name=l318 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 400 4100 0 0 {name=C48 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 4070 0 0 {name=l319 lab=bank}
C {lab_pin.sym} 400 4130 0 0 {name=l320 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 500 4100 0 0 {name=C49 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 4070 0 0 {name=l321 lab=bank}
C {lab_pin.sym} 500 4130 0 0 {name=l322 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 600 4100 0 0 {name=C50 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 4070 0 0 {name=l323 lab=bank}
C {lab_pin.sym} 600 4130 0 0 {name=l324 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 700 4100 0 0 {name=C51 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 4070 0 0 {name=l325 lab=bank}
C {lab_pin.sym} 700 4130 0 0 {name=l326 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 800 4100 0 0 {name=C52 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 4070 0 0 {name=l327 lab=bank}
C {lab_pin.sym} 800 4130 0 0 {name=l328 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 900 4100 0 0 {name=C53 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 4070 0 0 {name=l329 lab=bank}
C {lab_pin.sym} 900 4130 0 0 {name=l330 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 1000 4100 0 0 {name=C54 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 4070 0 0 {name=l331 lab=bank}
C {lab_pin.sym} 1000 4130 0 0 {name=l332 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 1100 4100 0 0 {name=C55 model=cap_cmim w=13.09e-6 l=13.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 4070 0 0 {name=l333 lab=bank}
C {lab_pin.sym} 1100 4130 0 0 {name=l334 lab=seg3}
C {sg13g2_pr/cap_cmim.sym} 1200 4100 0 0 {name=C56 model=cap_cmim w=12.52e-6 l=12.52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 4070 0 0 {name=l335 lab=bank}
C {lab_pin.sym} 1200 4130 0 0 {name=l336 lab=seg3}
T {trim, sets the step into code 24} 1240 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4300 0 0 {name=C57 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4270 0 0 {name=l337 lab=bank}
C {lab_pin.sym} 0 4330 0 0 {name=l338 lab=seg3_code0}
T {250 fF added to the unit of codes 24 to 31} 40 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 4300 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 4270 0 0 {name=l339 lab=seg3_code0}
C {lab_pin.sym} -320 4300 0 0 {name=l340 lab=seg3_code0_on}
C {lab_pin.sym} -280 4330 0 0 {name=l341 lab=seg3_code0_tee}
C {lab_pin.sym} -280 4300 0 0 {name=l342 lab=vss}
T {as segment 0, decoded by the logic} -260 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 4400 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 4370 0 0 {name=l343 lab=seg3_code0_tee}
C {lab_pin.sym} -220 4400 0 0 {name=l344 lab=seg3_code0_on}
C {lab_pin.sym} -180 4430 0 0 {name=l345 lab=vss}
C {lab_pin.sym} -180 4400 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 4300 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 4330 0 0 {name=l347 lab=seg3_code0_tee}
C {lab_pin.sym} -120 4300 0 0 {name=l348 lab=seg3_code0_on}
C {lab_pin.sym} -80 4270 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} -80 4300 0 0 {name=l350 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 4500 0 0 {name=C58 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4470 0 0 {name=l351 lab=bank}
C {lab_pin.sym} 0 4530 0 0 {name=l352 lab=seg3_code1}
C {sg13g2_pr/cap_cmim.sym} 100 4500 0 0 {name=C59 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 4470 0 0 {name=l353 lab=bank}
C {lab_pin.sym} 100 4530 0 0 {name=l354 lab=seg3_code1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 4500 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 4470 0 0 {name=l355 lab=seg3_code1}
C {lab_pin.sym} -320 4500 0 0 {name=l356 lab=seg3_code1_on}
C {lab_pin.sym} -280 4530 0 0 {name=l357 lab=seg3_code1_tee}
C {lab_pin.sym} -280 4500 0 0 {name=l358 lab=vss}
T {w with the piece} -260 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 4600 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 4570 0 0 {name=l359 lab=seg3_code1_tee}
C {lab_pin.sym} -220 4600 0 0 {name=l360 lab=seg3_code1_on}
C {lab_pin.sym} -180 4630 0 0 {name=l361 lab=vss}
C {lab_pin.sym} -180 4600 0 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 4500 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 4530 0 0 {name=l363 lab=seg3_code1_tee}
C {lab_pin.sym} -120 4500 0 0 {name=l364 lab=seg3_code1_on}
C {lab_pin.sym} -80 4470 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} -80 4500 0 0 {name=l366 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 4700 0 0 {name=C60 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4670 0 0 {name=l367 lab=bank}
C {lab_pin.sym} 0 4730 0 0 {name=l368 lab=seg3_code2}
C {sg13g2_pr/cap_cmim.sym} 100 4700 0 0 {name=C61 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 4670 0 0 {name=l369 lab=bank}
C {lab_pin.sym} 100 4730 0 0 {name=l370 lab=seg3_code2}
C {sg13g2_pr/cap_cmim.sym} 200 4700 0 0 {name=C62 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4670 0 0 {name=l371 lab=bank}
C {lab_pin.sym} 200 4730 0 0 {name=l372 lab=seg3_code2}
C {sg13g2_pr/cap_cmim.sym} 300 4700 0 0 {name=C63 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 4670 0 0 {name=l373 lab=bank}
C {lab_pin.sym} 300 4730 0 0 {name=l374 lab=seg3_code2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 4700 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 4670 0 0 {name=l375 lab=seg3_code2}
C {lab_pin.sym} -320 4700 0 0 {name=l376 lab=seg3_code2_on}
C {lab_pin.sym} -280 4730 0 0 {name=l377 lab=seg3_code2_tee}
C {lab_pin.sym} -280 4700 0 0 {name=l378 lab=vss}
T {w with the piece} -260 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 4800 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 4770 0 0 {name=l379 lab=seg3_code2_tee}
C {lab_pin.sym} -220 4800 0 0 {name=l380 lab=seg3_code2_on}
C {lab_pin.sym} -180 4830 0 0 {name=l381 lab=vss}
C {lab_pin.sym} -180 4800 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 4700 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 4730 0 0 {name=l383 lab=seg3_code2_tee}
C {lab_pin.sym} -120 4700 0 0 {name=l384 lab=seg3_code2_on}
C {lab_pin.sym} -80 4670 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} -80 4700 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 4900 0 0 {name=C64 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4870 0 0 {name=l387 lab=bank}
C {lab_pin.sym} 0 4930 0 0 {name=l388 lab=seg3_half}
T {added to the half step} 40 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 4900 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 4870 0 0 {name=l389 lab=seg3_half}
C {lab_pin.sym} -320 4900 0 0 {name=l390 lab=seg3_half_on}
C {lab_pin.sym} -280 4930 0 0 {name=l391 lab=seg3_half_tee}
C {lab_pin.sym} -280 4900 0 0 {name=l392 lab=vss}
T {w with the piece} -260 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 5000 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 4970 0 0 {name=l393 lab=seg3_half_tee}
C {lab_pin.sym} -220 5000 0 0 {name=l394 lab=seg3_half_on}
C {lab_pin.sym} -180 5030 0 0 {name=l395 lab=vss}
C {lab_pin.sym} -180 5000 0 0 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 4900 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 4930 0 0 {name=l397 lab=seg3_half_tee}
C {lab_pin.sym} -120 4900 0 0 {name=l398 lab=seg3_half_on}
C {lab_pin.sym} -80 4870 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} -80 4900 0 0 {name=l400 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 5100 0 0 {name=M66 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 5070 0 0 {name=l401 lab=seg3}
C {lab_pin.sym} -320 5100 0 0 {name=l402 lab=seg3_on}
C {lab_pin.sym} -280 5130 0 0 {name=l403 lab=seg3_tee}
C {lab_pin.sym} -280 5100 0 0 {name=l404 lab=vss}
T {segment switch, the largest segment, r_on c under 1e-3 rad} -260 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 5400 0 0 {name=M69 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 5370 0 0 {name=l413 lab=seg3_tee}
C {lab_pin.sym} -220 5400 0 0 {name=l414 lab=seg3_on}
C {lab_pin.sym} -180 5430 0 0 {name=l415 lab=vss}
C {lab_pin.sym} -180 5400 0 0 {name=l416 lab=vss}
T {holds the tee only} -60 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 5100 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 5130 0 0 {name=l417 lab=seg3_tee}
C {lab_pin.sym} -120 5100 0 0 {name=l418 lab=seg3_on}
C {lab_pin.sym} -80 5070 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} -80 5100 0 0 {name=l420 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2000 -1500 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 2000 -1530 0 0 {name=l425 lab=bank}
C {lab_pin.sym} 2000 -1470 0 0 {name=l426 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -1500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -1530 0 0 {name=l427 lab=low_end}
C {lab_pin.sym} 2100 -1470 0 0 {name=l428 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -1500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 -1530 0 0 {name=l429 lab=high_end}
C {lab_pin.sym} 2200 -1470 0 0 {name=l430 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -1500 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 -1530 0 0 {name=l431 lab=in}
C {lab_pin.sym} 2300 -1470 0 0 {name=l432 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -1500 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 -1530 0 0 {name=l433 lab=band0_n}
C {lab_pin.sym} 2400 -1470 0 0 {name=l434 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 -1500 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 -1530 0 0 {name=l435 lab=band1_n}
C {lab_pin.sym} 2500 -1470 0 0 {name=l436 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -1500 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 -1530 0 0 {name=l437 lab=bottom0_tee}
C {lab_pin.sym} 2600 -1470 0 0 {name=l438 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -1500 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 -1530 0 0 {name=l439 lab=bottom1_tee}
C {lab_pin.sym} 2700 -1470 0 0 {name=l440 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 -1500 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 -1530 0 0 {name=l441 lab=bottom2_tee}
C {lab_pin.sym} 2800 -1470 0 0 {name=l442 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 -1500 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2900 -1530 0 0 {name=l443 lab=bottom_half_tee}
C {lab_pin.sym} 2900 -1470 0 0 {name=l444 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -1300 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -1330 0 0 {name=l445 lab=seg1}
C {lab_pin.sym} 2000 -1270 0 0 {name=l446 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -1300 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -1330 0 0 {name=l447 lab=seg1_tee}
C {lab_pin.sym} 2100 -1270 0 0 {name=l448 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -1300 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 -1330 0 0 {name=l449 lab=seg1_code0_tee}
C {lab_pin.sym} 2200 -1270 0 0 {name=l450 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -1300 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 -1330 0 0 {name=l451 lab=seg1_code1_tee}
C {lab_pin.sym} 2300 -1270 0 0 {name=l452 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -1300 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -1330 0 0 {name=l453 lab=seg1_code2_tee}
C {lab_pin.sym} 2400 -1270 0 0 {name=l454 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 -1300 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 -1330 0 0 {name=l455 lab=seg1_half_tee}
C {lab_pin.sym} 2500 -1270 0 0 {name=l456 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -1300 0 0 {name=CW17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -1330 0 0 {name=l457 lab=seg2}
C {lab_pin.sym} 2600 -1270 0 0 {name=l458 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -1300 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2700 -1330 0 0 {name=l459 lab=seg2_tee}
C {lab_pin.sym} 2700 -1270 0 0 {name=l460 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 -1300 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 -1330 0 0 {name=l461 lab=seg2_code0_tee}
C {lab_pin.sym} 2800 -1270 0 0 {name=l462 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 -1300 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2900 -1330 0 0 {name=l463 lab=seg2_code1_tee}
C {lab_pin.sym} 2900 -1270 0 0 {name=l464 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -1100 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -1130 0 0 {name=l465 lab=seg2_code2_tee}
C {lab_pin.sym} 2000 -1070 0 0 {name=l466 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -1100 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 -1130 0 0 {name=l467 lab=seg2_half_tee}
C {lab_pin.sym} 2100 -1070 0 0 {name=l468 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -1100 0 0 {name=CW23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 -1130 0 0 {name=l469 lab=seg3}
C {lab_pin.sym} 2200 -1070 0 0 {name=l470 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -1100 0 0 {name=CW24 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2300 -1130 0 0 {name=l471 lab=seg3_tee}
C {lab_pin.sym} 2300 -1070 0 0 {name=l472 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -1100 0 0 {name=CW25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -1130 0 0 {name=l473 lab=seg3_code0_tee}
C {lab_pin.sym} 2400 -1070 0 0 {name=l474 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 -1100 0 0 {name=CW26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 -1130 0 0 {name=l475 lab=seg3_code1_tee}
C {lab_pin.sym} 2500 -1070 0 0 {name=l476 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -1100 0 0 {name=CW27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 -1130 0 0 {name=l477 lab=seg3_code2_tee}
C {lab_pin.sym} 2600 -1070 0 0 {name=l478 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -1100 0 0 {name=CW28 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 -1130 0 0 {name=l479 lab=seg3_half_tee}
C {lab_pin.sym} 2700 -1070 0 0 {name=l480 lab=vss}
