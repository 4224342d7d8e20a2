v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -100 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=drv_p}
C {ipin.sym} -200 -60 0 0 {name=p8 lab=drv_n}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=ib_amp}
C {opin.sym} -200 -20 0 0 {name=p10 lab=shift_p}
C {ipin.sym} -200 0 0 0 {name=p11 lab=gate_p}
C {opin.sym} -200 20 0 0 {name=p12 lab=shift_n}
C {ipin.sym} -200 40 0 0 {name=p13 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MD1 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ib_amp}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ib_amp}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {diode, 4 units} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MD2 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=ib_amp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ib_amp}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MD3 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=ib_amp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ib_amp}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=MD4 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l13 lab=ib_amp}
C {lab_pin.sym} 840 0 0 0 {name=l14 lab=ib_amp}
C {lab_pin.sym} 880 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rhigh.sym} 1080 0 0 0 {name=RD1 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1080 30 0 0 {name=l18 lab=d1}
T {(vdd - two vgs) / rd} 1020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RD2 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=d2}
C {sg13g2_pr/rhigh.sym} 1520 0 0 0 {name=RD3 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=d3}
C {sg13g2_pr/rhigh.sym} 1740 0 0 0 {name=RD4 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -30 0 0 {name=l23 lab=d3}
C {lab_pin.sym} 1740 30 0 0 {name=l24 lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=MN3 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 0 {name=l25 lab=da}
C {lab_pin.sym} 1940 0 0 0 {name=l26 lab=da}
C {lab_pin.sym} 1980 30 0 0 {name=l27 lab=sd}
C {lab_pin.sym} 1980 0 0 0 {name=l28 lab=vss}
T {weak inversion, steepens the shift} 1900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 0 0 0 {name=MN4 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l29 lab=sd}
C {lab_pin.sym} 2160 0 0 0 {name=l30 lab=sd}
C {lab_pin.sym} 2200 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2200 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN5 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l33 lab=sg}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=sd}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MP1 l=12u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l37 lab=sg}
C {lab_pin.sym} 400 200 0 0 {name=l38 lab=sg}
C {lab_pin.sym} 440 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 440 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MFp l=3u w=520u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l41 lab=yp}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 660 170 0 0 {name=l43 lab=xp}
C {lab_pin.sym} 660 200 0 0 {name=l44 lab=xp}
T {input, width for its white noise at ff, 1.32 V, 85 C with passives at wcs, where its current is lowest; length for 1/f at 20 kHz; 10 um fingers because a wide finger has a far higher threshold in the kit} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 200 0 0 {name=MN6 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 170 0 0 {name=l45 lab=yp}
C {lab_pin.sym} 840 200 0 0 {name=l46 lab=ib_amp}
C {lab_pin.sym} 880 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l48 lab=vss}
T {p1 current} 800 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MN7 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l49 lab=yp}
C {lab_pin.sym} 1060 200 0 0 {name=l50 lab=ib_amp}
C {lab_pin.sym} 1100 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN8 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=yp}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=ib_amp}
C {lab_pin.sym} 1320 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 200 0 0 {name=MN9 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 170 0 0 {name=l57 lab=yp}
C {lab_pin.sym} 1500 200 0 0 {name=l58 lab=ib_amp}
C {lab_pin.sym} 1540 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 200 0 0 {name=MN10 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l61 lab=yp}
C {lab_pin.sym} 1720 200 0 0 {name=l62 lab=ib_amp}
C {lab_pin.sym} 1760 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1760 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 200 0 0 {name=MN11 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 170 0 0 {name=l65 lab=yp}
C {lab_pin.sym} 1940 200 0 0 {name=l66 lab=ib_amp}
C {lab_pin.sym} 1980 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 200 0 0 {name=MN12 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l69 lab=yp}
C {lab_pin.sym} 2160 200 0 0 {name=l70 lab=ib_amp}
C {lab_pin.sym} 2200 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2200 200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN13 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l73 lab=yp}
C {lab_pin.sym} 180 400 0 0 {name=l74 lab=ib_amp}
C {lab_pin.sym} 220 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MN14 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l77 lab=yp}
C {lab_pin.sym} 400 400 0 0 {name=l78 lab=ib_amp}
C {lab_pin.sym} 440 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MN15 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l81 lab=yp}
C {lab_pin.sym} 620 400 0 0 {name=l82 lab=ib_amp}
C {lab_pin.sym} 660 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 400 0 0 {name=MN16 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 370 0 0 {name=l85 lab=yp}
C {lab_pin.sym} 840 400 0 0 {name=l86 lab=ib_amp}
C {lab_pin.sym} 880 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=MN17 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l89 lab=yp}
C {lab_pin.sym} 1060 400 0 0 {name=l90 lab=sd}
C {lab_pin.sym} 1100 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1100 400 0 0 {name=l92 lab=vss}
T {returns the shift current} 1020 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MSp l=12u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l93 lab=shift_p}
C {lab_pin.sym} 1280 400 0 0 {name=l94 lab=sg}
C {lab_pin.sym} 1320 370 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l96 lab=vdd}
T {shift current, saturated at fast} 1240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 400 0 0 {name=RSp1 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 370 0 0 {name=l97 lab=shift_p}
C {lab_pin.sym} 1520 430 0 0 {name=l98 lab=sp1}
T {shift, 3/4 of rd} 1460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1740 400 0 0 {name=RSp2 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 370 0 0 {name=l99 lab=sp1}
C {lab_pin.sym} 1740 430 0 0 {name=l100 lab=sp2}
C {sg13g2_pr/rhigh.sym} 1960 400 0 0 {name=RSp3 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 370 0 0 {name=l101 lab=sp2}
C {lab_pin.sym} 1960 430 0 0 {name=l102 lab=yp}
C {sg13g2_pr/cap_cmim.sym} 2180 400 0 0 {name=CSp model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2180 370 0 0 {name=l103 lab=shift_p}
C {lab_pin.sym} 2180 430 0 0 {name=l104 lab=yp}
T {bypasses the shift} 2120 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MRp1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l105 lab=xp}
C {lab_pin.sym} 180 600 0 0 {name=l106 lab=gate_p}
C {lab_pin.sym} 220 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l108 lab=vdd}
T {current sense, weak inversion, 7 units} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MRp2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l109 lab=xp}
C {lab_pin.sym} 400 600 0 0 {name=l110 lab=gate_p}
C {lab_pin.sym} 440 570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 440 600 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MOp1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l113 lab=cp}
C {lab_pin.sym} 620 600 0 0 {name=l114 lab=gate_p}
C {lab_pin.sym} 660 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l116 lab=vdd}
T {copy, 10 units, so 10:7 and r_l/r_x set the gain} 580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 600 0 0 {name=MOp2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 630 0 0 {name=l117 lab=cp}
C {lab_pin.sym} 840 600 0 0 {name=l118 lab=gate_p}
C {lab_pin.sym} 880 570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 600 0 0 {name=MOp3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l121 lab=cp}
C {lab_pin.sym} 1060 600 0 0 {name=l122 lab=gate_p}
C {lab_pin.sym} 1100 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1100 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CCp1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l125 lab=yp}
C {lab_pin.sym} 1300 630 0 0 {name=l126 lab=vss}
T {loop dominant pole, sized for the common-mode margin at fast; 36 um square drawn as four 18 um units} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 600 0 0 {name=RXp1 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 570 0 0 {name=l127 lab=xp}
C {lab_pin.sym} 1520 630 0 0 {name=l128 lab=xm}
T {degeneration, units in parallel} 1460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1740 600 0 0 {name=RXp2 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 570 0 0 {name=l129 lab=xp}
C {lab_pin.sym} 1740 630 0 0 {name=l130 lab=xm}
C {sg13g2_pr/rhigh.sym} 1960 600 0 0 {name=RXp3 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 570 0 0 {name=l131 lab=xp}
C {lab_pin.sym} 1960 630 0 0 {name=l132 lab=xm}
C {sg13g2_pr/rhigh.sym} 2180 600 0 0 {name=RXp4 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 570 0 0 {name=l133 lab=xp}
C {lab_pin.sym} 2180 630 0 0 {name=l134 lab=xm}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MFn l=3u w=520u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l135 lab=yn}
C {lab_pin.sym} 180 800 0 0 {name=l136 lab=inn}
C {lab_pin.sym} 220 770 0 0 {name=l137 lab=xn}
C {lab_pin.sym} 220 800 0 0 {name=l138 lab=xn}
T {input, as MFp} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MN18 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l139 lab=yn}
C {lab_pin.sym} 400 800 0 0 {name=l140 lab=ib_amp}
C {lab_pin.sym} 440 830 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l142 lab=vss}
T {p1 current} 360 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MN19 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l143 lab=yn}
C {lab_pin.sym} 620 800 0 0 {name=l144 lab=ib_amp}
C {lab_pin.sym} 660 830 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 800 0 0 {name=MN20 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l147 lab=yn}
C {lab_pin.sym} 840 800 0 0 {name=l148 lab=ib_amp}
C {lab_pin.sym} 880 830 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MN21 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l151 lab=yn}
C {lab_pin.sym} 1060 800 0 0 {name=l152 lab=ib_amp}
C {lab_pin.sym} 1100 830 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1100 800 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MN22 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l155 lab=yn}
C {lab_pin.sym} 1280 800 0 0 {name=l156 lab=ib_amp}
C {lab_pin.sym} 1320 830 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 800 0 0 {name=MN23 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 770 0 0 {name=l159 lab=yn}
C {lab_pin.sym} 1500 800 0 0 {name=l160 lab=ib_amp}
C {lab_pin.sym} 1540 830 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1540 800 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 800 0 0 {name=MN24 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 770 0 0 {name=l163 lab=yn}
C {lab_pin.sym} 1720 800 0 0 {name=l164 lab=ib_amp}
C {lab_pin.sym} 1760 830 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1760 800 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 800 0 0 {name=MN25 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 770 0 0 {name=l167 lab=yn}
C {lab_pin.sym} 1940 800 0 0 {name=l168 lab=ib_amp}
C {lab_pin.sym} 1980 830 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 800 0 0 {name=MN26 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 770 0 0 {name=l171 lab=yn}
C {lab_pin.sym} 2160 800 0 0 {name=l172 lab=ib_amp}
C {lab_pin.sym} 2200 830 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 2200 800 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MN27 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l175 lab=yn}
C {lab_pin.sym} 180 1000 0 0 {name=l176 lab=ib_amp}
C {lab_pin.sym} 220 1030 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MN28 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l179 lab=yn}
C {lab_pin.sym} 400 1000 0 0 {name=l180 lab=ib_amp}
C {lab_pin.sym} 440 1030 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 440 1000 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=MN29 l=18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l183 lab=yn}
C {lab_pin.sym} 620 1000 0 0 {name=l184 lab=sd}
C {lab_pin.sym} 660 1030 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 660 1000 0 0 {name=l186 lab=vss}
T {returns the shift current} 580 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1000 0 0 {name=MSn l=12u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1030 0 0 {name=l187 lab=shift_n}
C {lab_pin.sym} 840 1000 0 0 {name=l188 lab=sg}
C {lab_pin.sym} 880 970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l190 lab=vdd}
T {shift current, saturated at fast} 800 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 1000 0 0 {name=RSn1 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 970 0 0 {name=l191 lab=shift_n}
C {lab_pin.sym} 1080 1030 0 0 {name=l192 lab=sn1}
T {shift, 3/4 of rd} 1020 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1000 0 0 {name=RSn2 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l193 lab=sn1}
C {lab_pin.sym} 1300 1030 0 0 {name=l194 lab=sn2}
C {sg13g2_pr/rhigh.sym} 1520 1000 0 0 {name=RSn3 w=0.5e-6 l=53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 970 0 0 {name=l195 lab=sn2}
C {lab_pin.sym} 1520 1030 0 0 {name=l196 lab=yn}
C {sg13g2_pr/cap_cmim.sym} 1740 1000 0 0 {name=CSn model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 970 0 0 {name=l197 lab=shift_n}
C {lab_pin.sym} 1740 1030 0 0 {name=l198 lab=yn}
T {bypasses the shift} 1680 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1000 0 0 {name=MRn1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1030 0 0 {name=l199 lab=xn}
C {lab_pin.sym} 1940 1000 0 0 {name=l200 lab=gate_n}
C {lab_pin.sym} 1980 970 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l202 lab=vdd}
T {current sense, 7 units} 1900 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1000 0 0 {name=MRn2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 1030 0 0 {name=l203 lab=xn}
C {lab_pin.sym} 2160 1000 0 0 {name=l204 lab=gate_n}
C {lab_pin.sym} 2200 970 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 2200 1000 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MOn1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l207 lab=cn}
C {lab_pin.sym} 180 1200 0 0 {name=l208 lab=gate_n}
C {lab_pin.sym} 220 1170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l210 lab=vdd}
T {copy, 10 units} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MOn2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l211 lab=cn}
C {lab_pin.sym} 400 1200 0 0 {name=l212 lab=gate_n}
C {lab_pin.sym} 440 1170 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 440 1200 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MOn3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1230 0 0 {name=l215 lab=cn}
C {lab_pin.sym} 620 1200 0 0 {name=l216 lab=gate_n}
C {lab_pin.sym} 660 1170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 660 1200 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 860 1200 0 0 {name=CCn1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l219 lab=yn}
C {lab_pin.sym} 860 1230 0 0 {name=l220 lab=vss}
T {loop dominant pole, as CCp} 800 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 1200 0 0 {name=RXn1 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1170 0 0 {name=l221 lab=xn}
C {lab_pin.sym} 1080 1230 0 0 {name=l222 lab=xm}
T {degeneration, units in parallel} 1020 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1200 0 0 {name=RXn2 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l223 lab=xn}
C {lab_pin.sym} 1300 1230 0 0 {name=l224 lab=xm}
C {sg13g2_pr/rhigh.sym} 1520 1200 0 0 {name=RXn3 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l225 lab=xn}
C {lab_pin.sym} 1520 1230 0 0 {name=l226 lab=xm}
C {sg13g2_pr/rhigh.sym} 1740 1200 0 0 {name=RXn4 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 1170 0 0 {name=l227 lab=xn}
C {lab_pin.sym} 1740 1230 0 0 {name=l228 lab=xm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1200 0 0 {name=MC1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1230 0 0 {name=l229 lab=outp}
C {lab_pin.sym} 1940 1200 0 0 {name=l230 lab=drv_p}
C {lab_pin.sym} 1980 1170 0 0 {name=l231 lab=cp}
C {lab_pin.sym} 1980 1200 0 0 {name=l232 lab=vdd}
T {cascode and switch} 1900 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1200 0 0 {name=MC2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 1230 0 0 {name=l233 lab=outn}
C {lab_pin.sym} 2160 1200 0 0 {name=l234 lab=drv_n}
C {lab_pin.sym} 2200 1170 0 0 {name=l235 lab=cp}
C {lab_pin.sym} 2200 1200 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MC3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l237 lab=outn}
C {lab_pin.sym} 180 1400 0 0 {name=l238 lab=drv_p}
C {lab_pin.sym} 220 1370 0 0 {name=l239 lab=cn}
C {lab_pin.sym} 220 1400 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MC4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1430 0 0 {name=l241 lab=outp}
C {lab_pin.sym} 400 1400 0 0 {name=l242 lab=drv_n}
C {lab_pin.sym} 440 1370 0 0 {name=l243 lab=cn}
C {lab_pin.sym} 440 1400 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/rhigh.sym} 640 1400 0 0 {name=RLp1 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1370 0 0 {name=l245 lab=outp}
C {lab_pin.sym} 640 1430 0 0 {name=l246 lab=rp1}
T {load, units in series} 580 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 1400 0 0 {name=RLp2 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1370 0 0 {name=l247 lab=rp1}
C {lab_pin.sym} 860 1430 0 0 {name=l248 lab=rp2}
C {sg13g2_pr/rhigh.sym} 1080 1400 0 0 {name=RLp3 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1370 0 0 {name=l249 lab=rp2}
C {lab_pin.sym} 1080 1430 0 0 {name=l250 lab=rp3}
C {sg13g2_pr/rhigh.sym} 1300 1400 0 0 {name=RLp4 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l251 lab=rp3}
C {lab_pin.sym} 1300 1430 0 0 {name=l252 lab=rp4}
C {sg13g2_pr/rhigh.sym} 1520 1400 0 0 {name=RLp5 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1370 0 0 {name=l253 lab=rp4}
C {lab_pin.sym} 1520 1430 0 0 {name=l254 lab=rp5}
C {sg13g2_pr/rhigh.sym} 1740 1400 0 0 {name=RLp6 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 1370 0 0 {name=l255 lab=rp5}
C {lab_pin.sym} 1740 1430 0 0 {name=l256 lab=rp6}
C {sg13g2_pr/rhigh.sym} 1960 1400 0 0 {name=RLp7 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1370 0 0 {name=l257 lab=rp6}
C {lab_pin.sym} 1960 1430 0 0 {name=l258 lab=rp7}
C {sg13g2_pr/rhigh.sym} 2180 1400 0 0 {name=RLp8 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 1370 0 0 {name=l259 lab=rp7}
C {lab_pin.sym} 2180 1430 0 0 {name=l260 lab=rp8}
C {sg13g2_pr/rhigh.sym} 200 1600 0 0 {name=RLp9 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l261 lab=rp8}
C {lab_pin.sym} 200 1630 0 0 {name=l262 lab=rp9}
C {sg13g2_pr/rhigh.sym} 420 1600 0 0 {name=RLp10 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1570 0 0 {name=l263 lab=rp9}
C {lab_pin.sym} 420 1630 0 0 {name=l264 lab=rp10}
C {sg13g2_pr/rhigh.sym} 640 1600 0 0 {name=RLp11 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1570 0 0 {name=l265 lab=rp10}
C {lab_pin.sym} 640 1630 0 0 {name=l266 lab=rp11}
C {sg13g2_pr/rhigh.sym} 860 1600 0 0 {name=RLp12 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1570 0 0 {name=l267 lab=rp11}
C {lab_pin.sym} 860 1630 0 0 {name=l268 lab=rp12}
C {sg13g2_pr/rhigh.sym} 1080 1600 0 0 {name=RLp13 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1570 0 0 {name=l269 lab=rp12}
C {lab_pin.sym} 1080 1630 0 0 {name=l270 lab=rp13}
C {sg13g2_pr/rhigh.sym} 1300 1600 0 0 {name=RLp14 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l271 lab=rp13}
C {lab_pin.sym} 1300 1630 0 0 {name=l272 lab=rp14}
C {sg13g2_pr/rhigh.sym} 1520 1600 0 0 {name=RLp15 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1570 0 0 {name=l273 lab=rp14}
C {lab_pin.sym} 1520 1630 0 0 {name=l274 lab=rp15}
C {sg13g2_pr/rhigh.sym} 1740 1600 0 0 {name=RLp16 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 1570 0 0 {name=l275 lab=rp15}
C {lab_pin.sym} 1740 1630 0 0 {name=l276 lab=rp16}
C {sg13g2_pr/rhigh.sym} 1960 1600 0 0 {name=RLp17 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1570 0 0 {name=l277 lab=rp16}
C {lab_pin.sym} 1960 1630 0 0 {name=l278 lab=rp17}
C {sg13g2_pr/rhigh.sym} 2180 1600 0 0 {name=RLp18 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 1570 0 0 {name=l279 lab=rp17}
C {lab_pin.sym} 2180 1630 0 0 {name=l280 lab=rp18}
C {sg13g2_pr/rhigh.sym} 200 1800 0 0 {name=RLp19 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l281 lab=rp18}
C {lab_pin.sym} 200 1830 0 0 {name=l282 lab=rp19}
C {sg13g2_pr/rhigh.sym} 420 1800 0 0 {name=RLp20 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1770 0 0 {name=l283 lab=rp19}
C {lab_pin.sym} 420 1830 0 0 {name=l284 lab=rp20}
C {sg13g2_pr/rhigh.sym} 640 1800 0 0 {name=RLp21 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1770 0 0 {name=l285 lab=rp20}
C {lab_pin.sym} 640 1830 0 0 {name=l286 lab=vss}
C {sg13g2_pr/rhigh.sym} 860 1800 0 0 {name=RLn1 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1770 0 0 {name=l287 lab=outn}
C {lab_pin.sym} 860 1830 0 0 {name=l288 lab=rn1}
T {load, units in series} 800 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 1800 0 0 {name=RLn2 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1770 0 0 {name=l289 lab=rn1}
C {lab_pin.sym} 1080 1830 0 0 {name=l290 lab=rn2}
C {sg13g2_pr/rhigh.sym} 1300 1800 0 0 {name=RLn3 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l291 lab=rn2}
C {lab_pin.sym} 1300 1830 0 0 {name=l292 lab=rn3}
C {sg13g2_pr/rhigh.sym} 1520 1800 0 0 {name=RLn4 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1770 0 0 {name=l293 lab=rn3}
C {lab_pin.sym} 1520 1830 0 0 {name=l294 lab=rn4}
C {sg13g2_pr/rhigh.sym} 1740 1800 0 0 {name=RLn5 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 1770 0 0 {name=l295 lab=rn4}
C {lab_pin.sym} 1740 1830 0 0 {name=l296 lab=rn5}
C {sg13g2_pr/rhigh.sym} 1960 1800 0 0 {name=RLn6 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1770 0 0 {name=l297 lab=rn5}
C {lab_pin.sym} 1960 1830 0 0 {name=l298 lab=rn6}
C {sg13g2_pr/rhigh.sym} 2180 1800 0 0 {name=RLn7 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 1770 0 0 {name=l299 lab=rn6}
C {lab_pin.sym} 2180 1830 0 0 {name=l300 lab=rn7}
C {sg13g2_pr/rhigh.sym} 200 2000 0 0 {name=RLn8 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1970 0 0 {name=l301 lab=rn7}
C {lab_pin.sym} 200 2030 0 0 {name=l302 lab=rn8}
C {sg13g2_pr/rhigh.sym} 420 2000 0 0 {name=RLn9 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1970 0 0 {name=l303 lab=rn8}
C {lab_pin.sym} 420 2030 0 0 {name=l304 lab=rn9}
C {sg13g2_pr/rhigh.sym} 640 2000 0 0 {name=RLn10 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1970 0 0 {name=l305 lab=rn9}
C {lab_pin.sym} 640 2030 0 0 {name=l306 lab=rn10}
C {sg13g2_pr/rhigh.sym} 860 2000 0 0 {name=RLn11 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1970 0 0 {name=l307 lab=rn10}
C {lab_pin.sym} 860 2030 0 0 {name=l308 lab=rn11}
C {sg13g2_pr/rhigh.sym} 1080 2000 0 0 {name=RLn12 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1970 0 0 {name=l309 lab=rn11}
C {lab_pin.sym} 1080 2030 0 0 {name=l310 lab=rn12}
C {sg13g2_pr/rhigh.sym} 1300 2000 0 0 {name=RLn13 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1970 0 0 {name=l311 lab=rn12}
C {lab_pin.sym} 1300 2030 0 0 {name=l312 lab=rn13}
C {sg13g2_pr/rhigh.sym} 1520 2000 0 0 {name=RLn14 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1970 0 0 {name=l313 lab=rn13}
C {lab_pin.sym} 1520 2030 0 0 {name=l314 lab=rn14}
C {sg13g2_pr/rhigh.sym} 1740 2000 0 0 {name=RLn15 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 1970 0 0 {name=l315 lab=rn14}
C {lab_pin.sym} 1740 2030 0 0 {name=l316 lab=rn15}
C {sg13g2_pr/rhigh.sym} 1960 2000 0 0 {name=RLn16 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1970 0 0 {name=l317 lab=rn15}
C {lab_pin.sym} 1960 2030 0 0 {name=l318 lab=rn16}
C {sg13g2_pr/rhigh.sym} 2180 2000 0 0 {name=RLn17 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 1970 0 0 {name=l319 lab=rn16}
C {lab_pin.sym} 2180 2030 0 0 {name=l320 lab=rn17}
C {sg13g2_pr/rhigh.sym} 200 2200 0 0 {name=RLn18 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2170 0 0 {name=l321 lab=rn17}
C {lab_pin.sym} 200 2230 0 0 {name=l322 lab=rn18}
C {sg13g2_pr/rhigh.sym} 420 2200 0 0 {name=RLn19 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2170 0 0 {name=l323 lab=rn18}
C {lab_pin.sym} 420 2230 0 0 {name=l324 lab=rn19}
C {sg13g2_pr/rhigh.sym} 640 2200 0 0 {name=RLn20 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2170 0 0 {name=l325 lab=rn19}
C {lab_pin.sym} 640 2230 0 0 {name=l326 lab=rn20}
C {sg13g2_pr/rhigh.sym} 860 2200 0 0 {name=RLn21 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 2170 0 0 {name=l327 lab=rn20}
C {lab_pin.sym} 860 2230 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 2800 0 0 {name=CHp model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2770 0 0 {name=l363 lab=cp}
C {lab_pin.sym} 200 2830 0 0 {name=l364 lab=vdd}
T {1 pF: holds cp through the switch overlap, so no Newton iterate at an edge lifts it past vdd (design notes)} 140 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2800 0 0 {name=CHn model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l365 lab=cn}
C {lab_pin.sym} 420 2830 0 0 {name=l366 lab=vdd}
T {1 pF: as CHp, for cn} 360 2875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2800 0 0 {name=COp1 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2770 0 0 {name=l367 lab=outp}
C {lab_pin.sym} 640 2830 0 0 {name=l368 lab=vss}
T {5 pF: with R_L (27 kOhm) a 1.2 MHz pole; keeps switch spikes from the filter and each iterate of outp near the rails; 57.7 um square drawn as four 28.85 um units} 580 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 2800 0 0 {name=COn1 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 2770 0 0 {name=l369 lab=outn}
C {lab_pin.sym} 860 2830 0 0 {name=l370 lab=vss}
T {5 pF: as COp, for outn} 800 2875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=MRp3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3030 0 0 {name=l371 lab=xp}
C {lab_pin.sym} 180 3000 0 0 {name=l372 lab=gate_p}
C {lab_pin.sym} 220 2970 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 220 3000 0 0 {name=l374 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3000 0 0 {name=MRp4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3030 0 0 {name=l375 lab=xp}
C {lab_pin.sym} 400 3000 0 0 {name=l376 lab=gate_p}
C {lab_pin.sym} 440 2970 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 440 3000 0 0 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3000 0 0 {name=MRp5 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3030 0 0 {name=l379 lab=xp}
C {lab_pin.sym} 620 3000 0 0 {name=l380 lab=gate_p}
C {lab_pin.sym} 660 2970 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 660 3000 0 0 {name=l382 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 3000 0 0 {name=MRp6 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 3030 0 0 {name=l383 lab=xp}
C {lab_pin.sym} 840 3000 0 0 {name=l384 lab=gate_p}
C {lab_pin.sym} 880 2970 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 880 3000 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3000 0 0 {name=MRp7 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3030 0 0 {name=l387 lab=xp}
C {lab_pin.sym} 1060 3000 0 0 {name=l388 lab=gate_p}
C {lab_pin.sym} 1100 2970 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 1100 3000 0 0 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3000 0 0 {name=MOp4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3030 0 0 {name=l391 lab=cp}
C {lab_pin.sym} 1280 3000 0 0 {name=l392 lab=gate_p}
C {lab_pin.sym} 1320 2970 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 1320 3000 0 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3000 0 0 {name=MOp5 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3030 0 0 {name=l395 lab=cp}
C {lab_pin.sym} 1500 3000 0 0 {name=l396 lab=gate_p}
C {lab_pin.sym} 1540 2970 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 1540 3000 0 0 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3000 0 0 {name=MOp6 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 3030 0 0 {name=l399 lab=cp}
C {lab_pin.sym} 1720 3000 0 0 {name=l400 lab=gate_p}
C {lab_pin.sym} 1760 2970 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1760 3000 0 0 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 3000 0 0 {name=MOp7 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3030 0 0 {name=l403 lab=cp}
C {lab_pin.sym} 1940 3000 0 0 {name=l404 lab=gate_p}
C {lab_pin.sym} 1980 2970 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 1980 3000 0 0 {name=l406 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 3000 0 0 {name=MOp8 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 3030 0 0 {name=l407 lab=cp}
C {lab_pin.sym} 2160 3000 0 0 {name=l408 lab=gate_p}
C {lab_pin.sym} 2200 2970 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 2200 3000 0 0 {name=l410 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MOp9 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=l411 lab=cp}
C {lab_pin.sym} 180 3200 0 0 {name=l412 lab=gate_p}
C {lab_pin.sym} 220 3170 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 220 3200 0 0 {name=l414 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3200 0 0 {name=MOp10 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3230 0 0 {name=l415 lab=cp}
C {lab_pin.sym} 400 3200 0 0 {name=l416 lab=gate_p}
C {lab_pin.sym} 440 3170 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 440 3200 0 0 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3400 0 0 {name=MRn3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3430 0 0 {name=l419 lab=xn}
C {lab_pin.sym} 180 3400 0 0 {name=l420 lab=gate_n}
C {lab_pin.sym} 220 3370 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} 220 3400 0 0 {name=l422 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3400 0 0 {name=MRn4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3430 0 0 {name=l423 lab=xn}
C {lab_pin.sym} 400 3400 0 0 {name=l424 lab=gate_n}
C {lab_pin.sym} 440 3370 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 440 3400 0 0 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3400 0 0 {name=MRn5 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3430 0 0 {name=l427 lab=xn}
C {lab_pin.sym} 620 3400 0 0 {name=l428 lab=gate_n}
C {lab_pin.sym} 660 3370 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 660 3400 0 0 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 3400 0 0 {name=MRn6 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 3430 0 0 {name=l431 lab=xn}
C {lab_pin.sym} 840 3400 0 0 {name=l432 lab=gate_n}
C {lab_pin.sym} 880 3370 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 880 3400 0 0 {name=l434 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3400 0 0 {name=MRn7 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3430 0 0 {name=l435 lab=xn}
C {lab_pin.sym} 1060 3400 0 0 {name=l436 lab=gate_n}
C {lab_pin.sym} 1100 3370 0 0 {name=l437 lab=vdd}
C {lab_pin.sym} 1100 3400 0 0 {name=l438 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3400 0 0 {name=MOn4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3430 0 0 {name=l439 lab=cn}
C {lab_pin.sym} 1280 3400 0 0 {name=l440 lab=gate_n}
C {lab_pin.sym} 1320 3370 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 1320 3400 0 0 {name=l442 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3400 0 0 {name=MOn5 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3430 0 0 {name=l443 lab=cn}
C {lab_pin.sym} 1500 3400 0 0 {name=l444 lab=gate_n}
C {lab_pin.sym} 1540 3370 0 0 {name=l445 lab=vdd}
C {lab_pin.sym} 1540 3400 0 0 {name=l446 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3400 0 0 {name=MOn6 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 3430 0 0 {name=l447 lab=cn}
C {lab_pin.sym} 1720 3400 0 0 {name=l448 lab=gate_n}
C {lab_pin.sym} 1760 3370 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} 1760 3400 0 0 {name=l450 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 3400 0 0 {name=MOn7 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3430 0 0 {name=l451 lab=cn}
C {lab_pin.sym} 1940 3400 0 0 {name=l452 lab=gate_n}
C {lab_pin.sym} 1980 3370 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} 1980 3400 0 0 {name=l454 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 3400 0 0 {name=MOn8 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 3430 0 0 {name=l455 lab=cn}
C {lab_pin.sym} 2160 3400 0 0 {name=l456 lab=gate_n}
C {lab_pin.sym} 2200 3370 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 2200 3400 0 0 {name=l458 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=MOn9 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 0 {name=l459 lab=cn}
C {lab_pin.sym} 180 3600 0 0 {name=l460 lab=gate_n}
C {lab_pin.sym} 220 3570 0 0 {name=l461 lab=vdd}
C {lab_pin.sym} 220 3600 0 0 {name=l462 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3600 0 0 {name=MOn10 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3630 0 0 {name=l463 lab=cn}
C {lab_pin.sym} 400 3600 0 0 {name=l464 lab=gate_n}
C {lab_pin.sym} 440 3570 0 0 {name=l465 lab=vdd}
C {lab_pin.sym} 440 3600 0 0 {name=l466 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3800 0 0 {name=MN30 l=36u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3770 0 0 {name=l467 lab=yp}
C {lab_pin.sym} 180 3800 0 0 {name=l468 lab=ib_amp}
C {lab_pin.sym} 220 3830 0 0 {name=l469 lab=vss}
C {lab_pin.sym} 220 3800 0 0 {name=l470 lab=vss}
T {half unit, centres v_ocm at typical} 140 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3800 0 0 {name=MN31 l=36u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3770 0 0 {name=l471 lab=yn}
C {lab_pin.sym} 400 3800 0 0 {name=l472 lab=ib_amp}
C {lab_pin.sym} 440 3830 0 0 {name=l473 lab=vss}
C {lab_pin.sym} 440 3800 0 0 {name=l474 lab=vss}
T {p2 and p3 units, as MRp1 and MOp1} 140 3045 0 0 0.2 0.2 {}
T {p3 units, as MOp1} 140 3245 0 0 0.2 0.2 {}
T {p2 and p3 units, as MRn1 and MOn1} 140 3445 0 0 0.2 0.2 {}
T {p3 units, as MOn1} 140 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 4000 0 0 {name=CCp2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3970 0 0 {name=l601 lab=yp}
C {lab_pin.sym} 200 4030 0 0 {name=l602 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 4000 0 0 {name=CCp3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 3970 0 0 {name=l603 lab=yp}
C {lab_pin.sym} 420 4030 0 0 {name=l604 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 4000 0 0 {name=CCp4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 3970 0 0 {name=l605 lab=yp}
C {lab_pin.sym} 640 4030 0 0 {name=l606 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 4200 0 0 {name=CCn2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4170 0 0 {name=l607 lab=yn}
C {lab_pin.sym} 200 4230 0 0 {name=l608 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 4200 0 0 {name=CCn3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 4170 0 0 {name=l609 lab=yn}
C {lab_pin.sym} 420 4230 0 0 {name=l610 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 4200 0 0 {name=CCn4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 4170 0 0 {name=l611 lab=yn}
C {lab_pin.sym} 640 4230 0 0 {name=l612 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 4400 0 0 {name=COp2 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4370 0 0 {name=l613 lab=outp}
C {lab_pin.sym} 200 4430 0 0 {name=l614 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 4400 0 0 {name=COp3 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 4370 0 0 {name=l615 lab=outp}
C {lab_pin.sym} 420 4430 0 0 {name=l616 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 4400 0 0 {name=COp4 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 4370 0 0 {name=l617 lab=outp}
C {lab_pin.sym} 640 4430 0 0 {name=l618 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 4600 0 0 {name=COn2 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4570 0 0 {name=l619 lab=outn}
C {lab_pin.sym} 200 4630 0 0 {name=l620 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 4600 0 0 {name=COn3 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 4570 0 0 {name=l621 lab=outn}
C {lab_pin.sym} 420 4630 0 0 {name=l622 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 4600 0 0 {name=COn4 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 4570 0 0 {name=l623 lab=outn}
C {lab_pin.sym} 640 4630 0 0 {name=l624 lab=vss}
T {units of CCp, CCn, COp and COn} 140 4645 0 0 0.2 0.2 {}
