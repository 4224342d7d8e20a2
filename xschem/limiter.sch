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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bias}
T {4 pF, corner well under 10 kHz} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RF1 w=0.5u l=3125u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=replica}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=bias}
T {10 meg from a replica, so the gain does not divide it} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNG1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=amp1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {long l for gain, low crowbar} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPG1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=amp1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=amp2}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=amp1}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
T {matches the first trip point} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=amp2}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=amp1}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=phase_n}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=amp2}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l25 lab=phase_n}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=amp2}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l29 lab=phase_p}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=phase_n}
C {lab_pin.sym} 1620 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l33 lab=phase_p}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=phase_n}
C {lab_pin.sym} 1820 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l37 lab=pol_n}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=pol}
C {lab_pin.sym} 2020 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l41 lab=pol_n}
C {lab_pin.sym} 2180 0 0 0 {name=l42 lab=pol}
C {lab_pin.sym} 2220 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MNA10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l77 lab=hold_p}
C {lab_pin.sym} 1580 240 0 0 {name=l78 lab=pick_p}
C {lab_pin.sym} 1620 270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=l80 lab=vss}
T {turn-off waits for the delayed input, so the switches make before they break} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MNB10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l81 lab=hold_p}
C {lab_pin.sym} 1780 240 0 0 {name=l82 lab=late_p}
C {lab_pin.sym} 1820 270 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=MPA10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l85 lab=nor_10}
C {lab_pin.sym} 1980 240 0 0 {name=l86 lab=pick_p}
C {lab_pin.sym} 2020 210 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 240 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 240 0 0 {name=MPB10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l89 lab=hold_p}
C {lab_pin.sym} 2180 240 0 0 {name=l90 lab=late_p}
C {lab_pin.sym} 2220 210 0 0 {name=l91 lab=nor_10}
C {lab_pin.sym} 2220 240 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNA11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l93 lab=hold_n}
C {lab_pin.sym} -20 480 0 0 {name=l94 lab=pick_n}
C {lab_pin.sym} 20 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MNB11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l97 lab=hold_n}
C {lab_pin.sym} 180 480 0 0 {name=l98 lab=late_n}
C {lab_pin.sym} 220 510 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MPA11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l101 lab=nor_11}
C {lab_pin.sym} 380 480 0 0 {name=l102 lab=pick_n}
C {lab_pin.sym} 420 450 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MPB11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l105 lab=hold_n}
C {lab_pin.sym} 580 480 0 0 {name=l106 lab=late_n}
C {lab_pin.sym} 620 450 0 0 {name=l107 lab=nor_11}
C {lab_pin.sym} 620 480 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l109 lab=buf_p}
C {lab_pin.sym} 780 480 0 0 {name=l110 lab=hold_p}
C {lab_pin.sym} 820 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l113 lab=buf_p}
C {lab_pin.sym} 980 480 0 0 {name=l114 lab=hold_p}
C {lab_pin.sym} 1020 450 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1020 480 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l117 lab=buf_n}
C {lab_pin.sym} 1180 480 0 0 {name=l118 lab=hold_n}
C {lab_pin.sym} 1220 510 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l121 lab=buf_n}
C {lab_pin.sym} 1380 480 0 0 {name=l122 lab=hold_n}
C {lab_pin.sym} 1420 450 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MN14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l125 lab=drv_p}
C {lab_pin.sym} 1580 480 0 0 {name=l126 lab=buf_p}
C {lab_pin.sym} 1620 510 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=l128 lab=vss}
T {70 ff of switch gates} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=MP14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l129 lab=drv_p}
C {lab_pin.sym} 1780 480 0 0 {name=l130 lab=buf_p}
C {lab_pin.sym} 1820 450 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 480 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MN15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l133 lab=drv_n}
C {lab_pin.sym} 1980 480 0 0 {name=l134 lab=buf_n}
C {lab_pin.sym} 2020 510 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 480 0 0 {name=MP15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 510 0 0 {name=l137 lab=drv_n}
C {lab_pin.sym} 2180 480 0 0 {name=l138 lab=buf_n}
C {lab_pin.sym} 2220 450 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2220 480 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l141 lab=bias}
C {lab_pin.sym} 0 750 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 720 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l143 lab=amp1}
C {lab_pin.sym} 200 750 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 720 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l145 lab=amp2}
C {lab_pin.sym} 400 750 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 720 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 690 0 0 {name=l147 lab=phase_p}
C {lab_pin.sym} 600 750 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 720 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l149 lab=phase_n}
C {lab_pin.sym} 800 750 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l151 lab=pick_p}
C {lab_pin.sym} 1000 750 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 720 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l153 lab=pick_n}
C {lab_pin.sym} 1200 750 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 720 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 690 0 0 {name=l155 lab=drv_p}
C {lab_pin.sym} 1400 750 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 720 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l157 lab=drv_n}
C {lab_pin.sym} 1600 750 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MNAR l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=lrA1 lab=replica}
C {lab_pin.sym} -20 -800 0 0 {name=lrA2 lab=replica}
C {lab_pin.sym} 20 -770 0 0 {name=lrA3 lab=vss}
C {lab_pin.sym} 20 -800 0 0 {name=lrA4 lab=vss}
T {replica of the first inverter, its trip point} -60 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MPAR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -770 0 0 {name=lrA5 lab=replica}
C {lab_pin.sym} 180 -800 0 0 {name=lrA6 lab=replica}
C {lab_pin.sym} 220 -830 0 0 {name=lrA7 lab=vdd}
C {lab_pin.sym} 220 -800 0 0 {name=lrA8 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 400 -800 0 0 {name=CWRA model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 -830 0 0 {name=lrA9 lab=replica}
C {lab_pin.sym} 400 -770 0 0 {name=lrA10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -1100 0 0 {name=CWN1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 -1130 0 0 {name=lwCWN1a lab=hold_p}
C {lab_pin.sym} 0 -1070 0 0 {name=lwCWN1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -1100 0 0 {name=CWN2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 -1130 0 0 {name=lwCWN2a lab=hold_n}
C {lab_pin.sym} 200 -1070 0 0 {name=lwCWN2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -1100 0 0 {name=CWN3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 -1130 0 0 {name=lwCWN3a lab=nor_10}
C {lab_pin.sym} 400 -1070 0 0 {name=lwCWN3b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -1100 0 0 {name=CWN4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -1130 0 0 {name=lwCWN4a lab=nor_11}
C {lab_pin.sym} 600 -1070 0 0 {name=lwCWN4b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -1100 0 0 {name=CWN5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 -1130 0 0 {name=lwCWN5a lab=buf_p}
C {lab_pin.sym} 800 -1070 0 0 {name=lwCWN5b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -1100 0 0 {name=CWN6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 -1130 0 0 {name=lwCWN6a lab=buf_n}
C {lab_pin.sym} 1000 -1070 0 0 {name=lwCWN6b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -1100 0 0 {name=CWN7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -1130 0 0 {name=lwCWN7a lab=pol_n}
C {lab_pin.sym} 1200 -1070 0 0 {name=lwCWN7b lab=vss}
T {polarity swap in static gates, no pass gate idling at zero drain-source voltage} -60 -1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1900 0 0 {name=MPAS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1930 0 0 {name=lm1 lab=vdd}
C {lab_pin.sym} -20 -1900 0 0 {name=lm2 lab=phase_p}
C {lab_pin.sym} 20 -1870 0 0 {name=lm3 lab=keep_p}
C {lab_pin.sym} 20 -1900 0 0 {name=lm4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1900 0 0 {name=MPBS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1930 0 0 {name=lm5 lab=vdd}
C {lab_pin.sym} 180 -1900 0 0 {name=lm6 lab=pol_n}
C {lab_pin.sym} 220 -1870 0 0 {name=lm7 lab=keep_p}
C {lab_pin.sym} 220 -1900 0 0 {name=lm8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1900 0 0 {name=MNAS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1930 0 0 {name=lm9 lab=keep_p}
C {lab_pin.sym} 380 -1900 0 0 {name=lm10 lab=phase_p}
C {lab_pin.sym} 420 -1870 0 0 {name=lm11 lab=stack_S1}
C {lab_pin.sym} 420 -1900 0 0 {name=lm12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1900 0 0 {name=MNBS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1930 0 0 {name=lm13 lab=stack_S1}
C {lab_pin.sym} 580 -1900 0 0 {name=lm14 lab=pol_n}
C {lab_pin.sym} 620 -1870 0 0 {name=lm15 lab=vss}
C {lab_pin.sym} 620 -1900 0 0 {name=lm16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1900 0 0 {name=MPAS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1930 0 0 {name=lm17 lab=vdd}
C {lab_pin.sym} 880 -1900 0 0 {name=lm18 lab=phase_n}
C {lab_pin.sym} 920 -1870 0 0 {name=lm19 lab=swap_p}
C {lab_pin.sym} 920 -1900 0 0 {name=lm20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1900 0 0 {name=MPBS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -1930 0 0 {name=lm21 lab=vdd}
C {lab_pin.sym} 1080 -1900 0 0 {name=lm22 lab=pol}
C {lab_pin.sym} 1120 -1870 0 0 {name=lm23 lab=swap_p}
C {lab_pin.sym} 1120 -1900 0 0 {name=lm24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -1900 0 0 {name=MNAS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -1930 0 0 {name=lm25 lab=swap_p}
C {lab_pin.sym} 1280 -1900 0 0 {name=lm26 lab=phase_n}
C {lab_pin.sym} 1320 -1870 0 0 {name=lm27 lab=stack_S2}
C {lab_pin.sym} 1320 -1900 0 0 {name=lm28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1900 0 0 {name=MNBS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1930 0 0 {name=lm29 lab=stack_S2}
C {lab_pin.sym} 1480 -1900 0 0 {name=lm30 lab=pol}
C {lab_pin.sym} 1520 -1870 0 0 {name=lm31 lab=vss}
C {lab_pin.sym} 1520 -1900 0 0 {name=lm32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1900 0 0 {name=MPAS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1930 0 0 {name=lm33 lab=vdd}
C {lab_pin.sym} 1780 -1900 0 0 {name=lm34 lab=keep_p}
C {lab_pin.sym} 1820 -1870 0 0 {name=lm35 lab=pick_p}
C {lab_pin.sym} 1820 -1900 0 0 {name=lm36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1900 0 0 {name=MPBS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1930 0 0 {name=lm37 lab=vdd}
C {lab_pin.sym} 1980 -1900 0 0 {name=lm38 lab=swap_p}
C {lab_pin.sym} 2020 -1870 0 0 {name=lm39 lab=pick_p}
C {lab_pin.sym} 2020 -1900 0 0 {name=lm40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1900 0 0 {name=MNAS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -1930 0 0 {name=lm41 lab=pick_p}
C {lab_pin.sym} 2180 -1900 0 0 {name=lm42 lab=keep_p}
C {lab_pin.sym} 2220 -1870 0 0 {name=lm43 lab=stack_S3}
C {lab_pin.sym} 2220 -1900 0 0 {name=lm44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1900 0 0 {name=MNBS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1930 0 0 {name=lm45 lab=stack_S3}
C {lab_pin.sym} 2380 -1900 0 0 {name=lm46 lab=swap_p}
C {lab_pin.sym} 2420 -1870 0 0 {name=lm47 lab=vss}
C {lab_pin.sym} 2420 -1900 0 0 {name=lm48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -2200 0 0 {name=MPAS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -2230 0 0 {name=lm49 lab=vdd}
C {lab_pin.sym} -20 -2200 0 0 {name=lm50 lab=phase_n}
C {lab_pin.sym} 20 -2170 0 0 {name=lm51 lab=keep_n}
C {lab_pin.sym} 20 -2200 0 0 {name=lm52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -2200 0 0 {name=MPBS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -2230 0 0 {name=lm53 lab=vdd}
C {lab_pin.sym} 180 -2200 0 0 {name=lm54 lab=pol_n}
C {lab_pin.sym} 220 -2170 0 0 {name=lm55 lab=keep_n}
C {lab_pin.sym} 220 -2200 0 0 {name=lm56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -2200 0 0 {name=MNAS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -2230 0 0 {name=lm57 lab=keep_n}
C {lab_pin.sym} 380 -2200 0 0 {name=lm58 lab=phase_n}
C {lab_pin.sym} 420 -2170 0 0 {name=lm59 lab=stack_S4}
C {lab_pin.sym} 420 -2200 0 0 {name=lm60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -2200 0 0 {name=MNBS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -2230 0 0 {name=lm61 lab=stack_S4}
C {lab_pin.sym} 580 -2200 0 0 {name=lm62 lab=pol_n}
C {lab_pin.sym} 620 -2170 0 0 {name=lm63 lab=vss}
C {lab_pin.sym} 620 -2200 0 0 {name=lm64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -2200 0 0 {name=MPAS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -2230 0 0 {name=lm65 lab=vdd}
C {lab_pin.sym} 880 -2200 0 0 {name=lm66 lab=phase_p}
C {lab_pin.sym} 920 -2170 0 0 {name=lm67 lab=swap_n}
C {lab_pin.sym} 920 -2200 0 0 {name=lm68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -2200 0 0 {name=MPBS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -2230 0 0 {name=lm69 lab=vdd}
C {lab_pin.sym} 1080 -2200 0 0 {name=lm70 lab=pol}
C {lab_pin.sym} 1120 -2170 0 0 {name=lm71 lab=swap_n}
C {lab_pin.sym} 1120 -2200 0 0 {name=lm72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -2200 0 0 {name=MNAS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -2230 0 0 {name=lm73 lab=swap_n}
C {lab_pin.sym} 1280 -2200 0 0 {name=lm74 lab=phase_p}
C {lab_pin.sym} 1320 -2170 0 0 {name=lm75 lab=stack_S5}
C {lab_pin.sym} 1320 -2200 0 0 {name=lm76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -2200 0 0 {name=MNBS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -2230 0 0 {name=lm77 lab=stack_S5}
C {lab_pin.sym} 1480 -2200 0 0 {name=lm78 lab=pol}
C {lab_pin.sym} 1520 -2170 0 0 {name=lm79 lab=vss}
C {lab_pin.sym} 1520 -2200 0 0 {name=lm80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -2200 0 0 {name=MPAS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -2230 0 0 {name=lm81 lab=vdd}
C {lab_pin.sym} 1780 -2200 0 0 {name=lm82 lab=keep_n}
C {lab_pin.sym} 1820 -2170 0 0 {name=lm83 lab=pick_n}
C {lab_pin.sym} 1820 -2200 0 0 {name=lm84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -2200 0 0 {name=MPBS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -2230 0 0 {name=lm85 lab=vdd}
C {lab_pin.sym} 1980 -2200 0 0 {name=lm86 lab=swap_n}
C {lab_pin.sym} 2020 -2170 0 0 {name=lm87 lab=pick_n}
C {lab_pin.sym} 2020 -2200 0 0 {name=lm88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -2200 0 0 {name=MNAS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -2230 0 0 {name=lm89 lab=pick_n}
C {lab_pin.sym} 2180 -2200 0 0 {name=lm90 lab=keep_n}
C {lab_pin.sym} 2220 -2170 0 0 {name=lm91 lab=stack_S6}
C {lab_pin.sym} 2220 -2200 0 0 {name=lm92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -2200 0 0 {name=MNBS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -2230 0 0 {name=lm93 lab=stack_S6}
C {lab_pin.sym} 2380 -2200 0 0 {name=lm94 lab=swap_n}
C {lab_pin.sym} 2420 -2170 0 0 {name=lm95 lab=vss}
C {lab_pin.sym} 2420 -2200 0 0 {name=lm96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -2600 0 0 {name=CWN8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -2630 0 0 {name=lwCWN8a lab=keep_p}
C {lab_pin.sym} 0 -2570 0 0 {name=lwCWN8b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -2600 0 0 {name=CWN9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -2630 0 0 {name=lwCWN9a lab=swap_p}
C {lab_pin.sym} 200 -2570 0 0 {name=lwCWN9b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -2600 0 0 {name=CWN10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 -2630 0 0 {name=lwCWN10a lab=keep_n}
C {lab_pin.sym} 400 -2570 0 0 {name=lwCWN10b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -2600 0 0 {name=CWN11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -2630 0 0 {name=lwCWN11a lab=swap_n}
C {lab_pin.sym} 600 -2570 0 0 {name=lwCWN11b lab=vss}
T {delay of a few ns, long l, so the two drivers form no latch} -60 -3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -3000 0 0 {name=MPD1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -3030 0 0 {name=ld1 lab=vdd}
C {lab_pin.sym} -20 -3000 0 0 {name=ld2 lab=pick_p}
C {lab_pin.sym} 20 -2970 0 0 {name=ld3 lab=early_p}
C {lab_pin.sym} 20 -3000 0 0 {name=ld4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -3000 0 0 {name=MND1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -3030 0 0 {name=ld5 lab=early_p}
C {lab_pin.sym} 180 -3000 0 0 {name=ld6 lab=pick_p}
C {lab_pin.sym} 220 -2970 0 0 {name=ld7 lab=vss}
C {lab_pin.sym} 220 -3000 0 0 {name=ld8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -3000 0 0 {name=MPD2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -3030 0 0 {name=ld9 lab=vdd}
C {lab_pin.sym} 480 -3000 0 0 {name=ld10 lab=early_p}
C {lab_pin.sym} 520 -2970 0 0 {name=ld11 lab=late_p}
C {lab_pin.sym} 520 -3000 0 0 {name=ld12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -3000 0 0 {name=MND2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -3030 0 0 {name=ld13 lab=late_p}
C {lab_pin.sym} 680 -3000 0 0 {name=ld14 lab=early_p}
C {lab_pin.sym} 720 -2970 0 0 {name=ld15 lab=vss}
C {lab_pin.sym} 720 -3000 0 0 {name=ld16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -3000 0 0 {name=MPD3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -3030 0 0 {name=ld17 lab=vdd}
C {lab_pin.sym} 980 -3000 0 0 {name=ld18 lab=pick_n}
C {lab_pin.sym} 1020 -2970 0 0 {name=ld19 lab=early_n}
C {lab_pin.sym} 1020 -3000 0 0 {name=ld20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -3000 0 0 {name=MND3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -3030 0 0 {name=ld21 lab=early_n}
C {lab_pin.sym} 1180 -3000 0 0 {name=ld22 lab=pick_n}
C {lab_pin.sym} 1220 -2970 0 0 {name=ld23 lab=vss}
C {lab_pin.sym} 1220 -3000 0 0 {name=ld24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -3000 0 0 {name=MPD4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -3030 0 0 {name=ld25 lab=vdd}
C {lab_pin.sym} 1480 -3000 0 0 {name=ld26 lab=early_n}
C {lab_pin.sym} 1520 -2970 0 0 {name=ld27 lab=late_n}
C {lab_pin.sym} 1520 -3000 0 0 {name=ld28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -3000 0 0 {name=MND4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -3030 0 0 {name=ld29 lab=late_n}
C {lab_pin.sym} 1680 -3000 0 0 {name=ld30 lab=early_n}
C {lab_pin.sym} 1720 -2970 0 0 {name=ld31 lab=vss}
C {lab_pin.sym} 1720 -3000 0 0 {name=ld32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -3400 0 0 {name=CWN12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -3430 0 0 {name=lwCWN12a lab=early_p}
C {lab_pin.sym} 0 -3370 0 0 {name=lwCWN12b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -3400 0 0 {name=CWN13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -3430 0 0 {name=lwCWN13a lab=late_p}
C {lab_pin.sym} 200 -3370 0 0 {name=lwCWN13b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -3400 0 0 {name=CWN14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 -3430 0 0 {name=lwCWN14a lab=early_n}
C {lab_pin.sym} 400 -3370 0 0 {name=lwCWN14b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -3400 0 0 {name=CWN15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -3430 0 0 {name=lwCWN15a lab=late_n}
C {lab_pin.sym} 600 -3370 0 0 {name=lwCWN15b lab=vss}
