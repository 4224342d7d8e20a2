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
C {ipin.sym} -600 -860 0 0 {name=p7 lab=code4}
C {ipin.sym} -600 -840 0 0 {name=p8 lab=code3}
C {ipin.sym} -600 -820 0 0 {name=p9 lab=code2}
C {ipin.sym} -600 -800 0 0 {name=p10 lab=code1}
C {ipin.sym} -600 -780 0 0 {name=p11 lab=code0}
C {ipin.sym} -600 -760 0 0 {name=p12 lab=half}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=0.5e-6 l=940.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=low_1}
T {sized with the bank node capacitance at fast} 40 -470 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l29 lab=band1_n}
C {lab_pin.sym} 980 -400 0 0 {name=l30 lab=band1}
C {lab_pin.sym} 1020 -430 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 -400 0 0 {name=l32 lab=vdd}
T {gate inverter} 1040 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l33 lab=band1_n}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=band1}
C {lab_pin.sym} 1020 -170 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l37 lab=high_end}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 1220 -170 0 0 {name=l39 lab=bank}
C {lab_pin.sym} 1220 -200 0 0 {name=l40 lab=vss}
T {transmission gate} 1240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l41 lab=high_end}
C {lab_pin.sym} 1180 -400 0 0 {name=l42 lab=band1_n}
C {lab_pin.sym} 1220 -430 0 0 {name=l43 lab=bank}
C {lab_pin.sym} 1220 -400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l45 lab=bank}
C {lab_pin.sym} 0 230 0 0 {name=l46 lab=bottom0}
T {400 fF unit} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l47 lab=bottom0}
C {lab_pin.sym} -320 200 0 0 {name=l48 lab=code0}
C {lab_pin.sym} -280 230 0 0 {name=l49 lab=bottom0_tee}
C {lab_pin.sym} -280 200 0 0 {name=l50 lab=vss}
T {off leakage of a grounded switch reaches the bottom plate at fast} -260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l51 lab=bottom0_tee}
C {lab_pin.sym} -220 300 0 0 {name=l52 lab=code0}
C {lab_pin.sym} -180 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} -180 300 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 230 0 0 {name=l55 lab=bottom0_tee}
C {lab_pin.sym} -120 200 0 0 {name=l56 lab=code0}
C {lab_pin.sym} -80 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -80 200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l59 lab=bank}
C {lab_pin.sym} 0 430 0 0 {name=l60 lab=bottom1}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C3 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l61 lab=bank}
C {lab_pin.sym} 100 430 0 0 {name=l62 lab=bottom1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l63 lab=bottom1}
C {lab_pin.sym} -320 400 0 0 {name=l64 lab=code1}
C {lab_pin.sym} -280 430 0 0 {name=l65 lab=bottom1_tee}
C {lab_pin.sym} -280 400 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l67 lab=bottom1_tee}
C {lab_pin.sym} -220 500 0 0 {name=l68 lab=code1}
C {lab_pin.sym} -180 530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -180 500 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 430 0 0 {name=l71 lab=bottom1_tee}
C {lab_pin.sym} -120 400 0 0 {name=l72 lab=code1}
C {lab_pin.sym} -80 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -80 400 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C4 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l75 lab=bank}
C {lab_pin.sym} 0 630 0 0 {name=l76 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=C5 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l77 lab=bank}
C {lab_pin.sym} 100 630 0 0 {name=l78 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C6 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l79 lab=bank}
C {lab_pin.sym} 200 630 0 0 {name=l80 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C7 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l81 lab=bank}
C {lab_pin.sym} 300 630 0 0 {name=l82 lab=bottom2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=M26 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l83 lab=bottom2}
C {lab_pin.sym} -320 600 0 0 {name=l84 lab=code2}
C {lab_pin.sym} -280 630 0 0 {name=l85 lab=bottom2_tee}
C {lab_pin.sym} -280 600 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=M27 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l87 lab=bottom2_tee}
C {lab_pin.sym} -220 700 0 0 {name=l88 lab=code2}
C {lab_pin.sym} -180 730 0 0 {name=l89 lab=vss}
C {lab_pin.sym} -180 700 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 630 0 0 {name=l91 lab=bottom2_tee}
C {lab_pin.sym} -120 600 0 0 {name=l92 lab=code2}
C {lab_pin.sym} -80 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -80 600 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C8 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l95 lab=bank}
C {lab_pin.sym} 0 830 0 0 {name=l96 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=C9 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l97 lab=bank}
C {lab_pin.sym} 100 830 0 0 {name=l98 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C10 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l99 lab=bank}
C {lab_pin.sym} 200 830 0 0 {name=l100 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C11 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l101 lab=bank}
C {lab_pin.sym} 300 830 0 0 {name=l102 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C12 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l103 lab=bank}
C {lab_pin.sym} 400 830 0 0 {name=l104 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=C13 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l105 lab=bank}
C {lab_pin.sym} 500 830 0 0 {name=l106 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C14 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l107 lab=bank}
C {lab_pin.sym} 600 830 0 0 {name=l108 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=C15 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l109 lab=bank}
C {lab_pin.sym} 700 830 0 0 {name=l110 lab=bottom3}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=M29 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 770 0 0 {name=l111 lab=bottom3}
C {lab_pin.sym} -320 800 0 0 {name=l112 lab=code3}
C {lab_pin.sym} -280 830 0 0 {name=l113 lab=bottom3_tee}
C {lab_pin.sym} -280 800 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=M30 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 870 0 0 {name=l115 lab=bottom3_tee}
C {lab_pin.sym} -220 900 0 0 {name=l116 lab=code3}
C {lab_pin.sym} -180 930 0 0 {name=l117 lab=vss}
C {lab_pin.sym} -180 900 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 800 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 830 0 0 {name=l119 lab=bottom3_tee}
C {lab_pin.sym} -120 800 0 0 {name=l120 lab=code3}
C {lab_pin.sym} -80 770 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -80 800 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C16 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l123 lab=bank}
C {lab_pin.sym} 0 1030 0 0 {name=l124 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=C17 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l125 lab=bank}
C {lab_pin.sym} 100 1030 0 0 {name=l126 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=C18 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l127 lab=bank}
C {lab_pin.sym} 200 1030 0 0 {name=l128 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C19 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l129 lab=bank}
C {lab_pin.sym} 300 1030 0 0 {name=l130 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=C20 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l131 lab=bank}
C {lab_pin.sym} 400 1030 0 0 {name=l132 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=C21 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l133 lab=bank}
C {lab_pin.sym} 500 1030 0 0 {name=l134 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C22 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l135 lab=bank}
C {lab_pin.sym} 600 1030 0 0 {name=l136 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 700 1000 0 0 {name=C23 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 970 0 0 {name=l137 lab=bank}
C {lab_pin.sym} 700 1030 0 0 {name=l138 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=C24 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l139 lab=bank}
C {lab_pin.sym} 800 1030 0 0 {name=l140 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=C25 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l141 lab=bank}
C {lab_pin.sym} 900 1030 0 0 {name=l142 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=C26 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l143 lab=bank}
C {lab_pin.sym} 1000 1030 0 0 {name=l144 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 0 0 {name=C27 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l145 lab=bank}
C {lab_pin.sym} 1100 1030 0 0 {name=l146 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C28 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l147 lab=bank}
C {lab_pin.sym} 1200 1030 0 0 {name=l148 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=C29 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l149 lab=bank}
C {lab_pin.sym} 1300 1030 0 0 {name=l150 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=C30 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l151 lab=bank}
C {lab_pin.sym} 1400 1030 0 0 {name=l152 lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=C31 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l153 lab=bank}
C {lab_pin.sym} 1500 1030 0 0 {name=l154 lab=bottom4}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1000 0 0 {name=M32 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 970 0 0 {name=l155 lab=bottom4}
C {lab_pin.sym} -320 1000 0 0 {name=l156 lab=code4}
C {lab_pin.sym} -280 1030 0 0 {name=l157 lab=bottom4_tee}
C {lab_pin.sym} -280 1000 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1100 0 0 {name=M33 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1070 0 0 {name=l159 lab=bottom4_tee}
C {lab_pin.sym} -220 1100 0 0 {name=l160 lab=code4}
C {lab_pin.sym} -180 1130 0 0 {name=l161 lab=vss}
C {lab_pin.sym} -180 1100 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1000 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1030 0 0 {name=l163 lab=bottom4_tee}
C {lab_pin.sym} -120 1000 0 0 {name=l164 lab=code4}
C {lab_pin.sym} -80 970 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} -80 1000 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=C40 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1370 0 0 {name=l167 lab=bank}
C {lab_pin.sym} 100 1430 0 0 {name=l168 lab=bottom_half}
T {half step} 140 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1400 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1370 0 0 {name=l169 lab=bottom_half}
C {lab_pin.sym} -320 1400 0 0 {name=l170 lab=half}
C {lab_pin.sym} -280 1430 0 0 {name=l171 lab=bottom_half_tee}
C {lab_pin.sym} -280 1400 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1500 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1470 0 0 {name=l173 lab=bottom_half_tee}
C {lab_pin.sym} -220 1500 0 0 {name=l174 lab=half}
C {lab_pin.sym} -180 1530 0 0 {name=l175 lab=vss}
C {lab_pin.sym} -180 1500 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1400 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1430 0 0 {name=l177 lab=bottom_half_tee}
C {lab_pin.sym} -120 1400 0 0 {name=l178 lab=half}
C {lab_pin.sym} -80 1370 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} -80 1400 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C41 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l181 lab=bank}
C {lab_pin.sym} 2000 30 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C42 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l183 lab=low_end}
C {lab_pin.sym} 2100 30 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=C43 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l185 lab=high_end}
C {lab_pin.sym} 2200 30 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=C44 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l187 lab=in}
C {lab_pin.sym} 2300 30 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -1500 0 0 {name=CWN1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 -1530 0 0 {name=lwCWN1a lab=band0_n}
C {lab_pin.sym} 0 -1470 0 0 {name=lwCWN1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -1500 0 0 {name=CWN2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 -1530 0 0 {name=lwCWN2a lab=band1_n}
C {lab_pin.sym} 200 -1470 0 0 {name=lwCWN2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -1500 0 0 {name=CWN3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 -1530 0 0 {name=lwCWN3a lab=bottom0_tee}
C {lab_pin.sym} 400 -1470 0 0 {name=lwCWN3b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -1500 0 0 {name=CWN4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -1530 0 0 {name=lwCWN4a lab=bottom1_tee}
C {lab_pin.sym} 600 -1470 0 0 {name=lwCWN4b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -1500 0 0 {name=CWN5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -1530 0 0 {name=lwCWN5a lab=bottom2_tee}
C {lab_pin.sym} 800 -1470 0 0 {name=lwCWN5b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -1500 0 0 {name=CWN6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -1530 0 0 {name=lwCWN6a lab=bottom3_tee}
C {lab_pin.sym} 1000 -1470 0 0 {name=lwCWN6b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -1500 0 0 {name=CWN7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -1530 0 0 {name=lwCWN7a lab=bottom4_tee}
C {lab_pin.sym} 1200 -1470 0 0 {name=lwCWN7b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -1500 0 0 {name=CWN8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -1530 0 0 {name=lwCWN8a lab=bottom_half_tee}
C {lab_pin.sym} 1400 -1470 0 0 {name=lwCWN8b lab=vss}
