v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=pol}
C {opin.sym} -400 -120 0 0 {name=p5 lab=drv_p}
C {opin.sym} -400 -100 0 0 {name=p6 lab=drv_n}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_p}
T {4 pF, the splitter's dummy matches it} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 0 0 0 {name=RBIAS w=0.5u l=1562.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=cm}
C {lab_pin.sym} 220 30 0 0 {name=l4 lab=gate_p}
T {5 meg, corner near 8 khz, settles in the start-up time} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 0 0 0 {name=RCM1 w=0.5u l=500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=cm}
T {half supply, 1.6 meg each} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 660 0 0 0 {name=RCM2 w=0.5u l=500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l7 lab=cm}
C {lab_pin.sym} 660 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MNIP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=d_p}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=gate_p}
C {lab_pin.sym} 900 30 0 0 {name=l11 lab=src_p}
C {lab_pin.sym} 900 0 0 0 {name=l12 lab=vss}
T {pair, its offset moves only the duty cycle} 820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNIN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 lab=d_n}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=cm}
C {lab_pin.sym} 1120 30 0 0 {name=l15 lab=src_n}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rhigh.sym} 1320 0 0 0 {name=RSP w=0.5u l=31.25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l17 lab=src_p}
C {lab_pin.sym} 1320 30 0 0 {name=l18 lab=tail}
T {100k, linear past 140 mv, so no clipping precedes a high-pass} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1540 0 0 0 {name=RSN w=0.5u l=31.25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 -30 0 0 {name=l19 lab=src_n}
C {lab_pin.sym} 1540 30 0 0 {name=l20 lab=tail}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=RTAIL w=0.5u l=21u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 0 270 0 0 {name=l22 lab=vss}
T {67k, 3 ua tail} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 240 0 0 {name=RLP w=0.5u l=78u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 210 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 220 270 0 0 {name=l24 lab=d_p}
T {250k, gain near 1} 160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 240 0 0 {name=RLN w=0.5u l=78u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 210 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 440 270 0 0 {name=l26 lab=d_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 240 0 0 {name=MNPOL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 210 0 0 {name=l27 lab=pol_n}
C {lab_pin.sym} 640 240 0 0 {name=l28 lab=pol}
C {lab_pin.sym} 680 270 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 680 240 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 240 0 0 {name=MPPOL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l31 lab=pol_n}
C {lab_pin.sym} 860 240 0 0 {name=l32 lab=pol}
C {lab_pin.sym} 900 210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 900 240 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=MNTA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 0 {name=l35 lab=top_a}
C {lab_pin.sym} 1080 240 0 0 {name=l36 lab=pol_n}
C {lab_pin.sym} 1120 270 0 0 {name=l37 lab=d_p}
C {lab_pin.sym} 1120 240 0 0 {name=l38 lab=vss}
T {polarity picks a drain, both drains loaded alike} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 240 0 0 {name=MPTA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 0 {name=l39 lab=top_a}
C {lab_pin.sym} 1300 240 0 0 {name=l40 lab=pol}
C {lab_pin.sym} 1340 210 0 0 {name=l41 lab=d_p}
C {lab_pin.sym} 1340 240 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 240 0 0 {name=MNTA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 210 0 0 {name=l43 lab=top_a}
C {lab_pin.sym} 1520 240 0 0 {name=l44 lab=pol}
C {lab_pin.sym} 1560 270 0 0 {name=l45 lab=d_n}
C {lab_pin.sym} 1560 240 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPTA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l47 lab=top_a}
C {lab_pin.sym} -20 480 0 0 {name=l48 lab=pol_n}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=d_n}
C {lab_pin.sym} 20 480 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 480 0 0 {name=MNTB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l51 lab=top_b}
C {lab_pin.sym} 200 480 0 0 {name=l52 lab=pol_n}
C {lab_pin.sym} 240 510 0 0 {name=l53 lab=d_n}
C {lab_pin.sym} 240 480 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 480 0 0 {name=MPTB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 510 0 0 {name=l55 lab=top_b}
C {lab_pin.sym} 420 480 0 0 {name=l56 lab=pol}
C {lab_pin.sym} 460 450 0 0 {name=l57 lab=d_n}
C {lab_pin.sym} 460 480 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 480 0 0 {name=MNTB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 0 {name=l59 lab=top_b}
C {lab_pin.sym} 640 480 0 0 {name=l60 lab=pol}
C {lab_pin.sym} 680 510 0 0 {name=l61 lab=d_p}
C {lab_pin.sym} 680 480 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 480 0 0 {name=MPTB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 510 0 0 {name=l63 lab=top_b}
C {lab_pin.sym} 860 480 0 0 {name=l64 lab=pol_n}
C {lab_pin.sym} 900 450 0 0 {name=l65 lab=d_p}
C {lab_pin.sym} 900 480 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MNREP l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 0 {name=l67 lab=replica}
C {lab_pin.sym} 1080 480 0 0 {name=l68 lab=replica}
C {lab_pin.sym} 1120 510 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1120 480 0 0 {name=l70 lab=vss}
T {replica of the first inverter, its trip point} 1040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 480 0 0 {name=MPREP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 510 0 0 {name=l71 lab=replica}
C {lab_pin.sym} 1300 480 0 0 {name=l72 lab=replica}
C {lab_pin.sym} 1340 450 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1340 480 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1540 480 0 0 {name=CCA model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1540 450 0 0 {name=l75 lab=top_a}
C {lab_pin.sym} 1540 510 0 0 {name=l76 lab=bias_a}
T {4 pF} 1480 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 720 0 0 {name=RFA w=0.5u l=1562.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l77 lab=replica}
C {lab_pin.sym} 0 750 0 0 {name=l78 lab=bias_a}
T {5 meg from the replica} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 720 0 0 {name=MNA1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 690 0 0 {name=l79 lab=amp_a}
C {lab_pin.sym} 200 720 0 0 {name=l80 lab=bias_a}
C {lab_pin.sym} 240 750 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 240 720 0 0 {name=l82 lab=vss}
T {long l for gain, low crowbar} 160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 720 0 0 {name=MPA1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 750 0 0 {name=l83 lab=amp_a}
C {lab_pin.sym} 420 720 0 0 {name=l84 lab=bias_a}
C {lab_pin.sym} 460 690 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 460 720 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 720 0 0 {name=MNA2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 690 0 0 {name=l87 lab=drv_p}
C {lab_pin.sym} 640 720 0 0 {name=l88 lab=amp_a}
C {lab_pin.sym} 680 750 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 680 720 0 0 {name=l90 lab=vss}
T {low trip point, so a switch turns on before the other turns off; wide, so the 1 pF adds little delay} 600 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 720 0 0 {name=MPA2 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l91 lab=drv_p}
C {lab_pin.sym} 860 720 0 0 {name=l92 lab=amp_a}
C {lab_pin.sym} 900 690 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 900 720 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1100 720 0 0 {name=CCB model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 690 0 0 {name=l95 lab=top_b}
C {lab_pin.sym} 1100 750 0 0 {name=l96 lab=bias_b}
C {sg13g2_pr/rhigh.sym} 1320 720 0 0 {name=RFB w=0.5u l=1562.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 690 0 0 {name=l97 lab=replica}
C {lab_pin.sym} 1320 750 0 0 {name=l98 lab=bias_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 720 0 0 {name=MNB1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 690 0 0 {name=l99 lab=amp_b}
C {lab_pin.sym} 1520 720 0 0 {name=l100 lab=bias_b}
C {lab_pin.sym} 1560 750 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1560 720 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPB1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l103 lab=amp_b}
C {lab_pin.sym} -20 960 0 0 {name=l104 lab=bias_b}
C {lab_pin.sym} 20 930 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 960 0 0 {name=MNB2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 930 0 0 {name=l107 lab=drv_n}
C {lab_pin.sym} 200 960 0 0 {name=l108 lab=amp_b}
C {lab_pin.sym} 240 990 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 240 960 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 960 0 0 {name=MPB2 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 990 0 0 {name=l111 lab=drv_n}
C {lab_pin.sym} 420 960 0 0 {name=l112 lab=amp_b}
C {lab_pin.sym} 460 930 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 460 960 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 660 960 0 0 {name=CDP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l115 lab=drv_p}
C {lab_pin.sym} 660 990 0 0 {name=l116 lab=vss}
T {1 pF, bounds each newton step of the drive} 600 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 960 0 0 {name=CDN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 880 930 0 0 {name=l117 lab=drv_n}
C {lab_pin.sym} 880 990 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 960 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 930 0 0 {name=l119 lab=gate_p}
C {lab_pin.sym} 1100 990 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 960 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l121 lab=cm}
C {lab_pin.sym} 1320 990 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 960 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1540 930 0 0 {name=l123 lab=src_p}
C {lab_pin.sym} 1540 990 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l125 lab=src_n}
C {lab_pin.sym} 0 1230 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 1200 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 220 1230 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1200 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l129 lab=d_p}
C {lab_pin.sym} 440 1230 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1200 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l131 lab=d_n}
C {lab_pin.sym} 660 1230 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 1200 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 1170 0 0 {name=l133 lab=pol_n}
C {lab_pin.sym} 880 1230 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l135 lab=top_a}
C {lab_pin.sym} 1100 1230 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 1200 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l137 lab=top_b}
C {lab_pin.sym} 1320 1230 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1200 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1540 1170 0 0 {name=l139 lab=replica}
C {lab_pin.sym} 1540 1230 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l141 lab=bias_a}
C {lab_pin.sym} 0 1470 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 1440 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l143 lab=bias_b}
C {lab_pin.sym} 220 1470 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1440 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 1410 0 0 {name=l145 lab=amp_a}
C {lab_pin.sym} 440 1470 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1440 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 1410 0 0 {name=l147 lab=amp_b}
C {lab_pin.sym} 660 1470 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 1440 0 0 {name=CW16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 880 1410 0 0 {name=l149 lab=drv_p}
C {lab_pin.sym} 880 1470 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1440 0 0 {name=CW17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 0 {name=l151 lab=drv_n}
C {lab_pin.sym} 1100 1470 0 0 {name=l152 lab=vss}
