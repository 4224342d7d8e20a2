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
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RF1 w=0.5u l=6250u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=replica}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=bias}
T {20 meg from a replica, so no miller drop of the input resistance} 140 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l45 lab=pick_p}
C {lab_pin.sym} -20 240 0 0 {name=l46 lab=pol_n}
C {lab_pin.sym} 20 270 0 0 {name=l47 lab=phase_p}
C {lab_pin.sym} 20 240 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l49 lab=phase_p}
C {lab_pin.sym} 180 240 0 0 {name=l50 lab=pol}
C {lab_pin.sym} 220 210 0 0 {name=l51 lab=pick_p}
C {lab_pin.sym} 220 240 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l53 lab=pick_p}
C {lab_pin.sym} 380 240 0 0 {name=l54 lab=pol}
C {lab_pin.sym} 420 270 0 0 {name=l55 lab=phase_n}
C {lab_pin.sym} 420 240 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l57 lab=phase_n}
C {lab_pin.sym} 580 240 0 0 {name=l58 lab=pol_n}
C {lab_pin.sym} 620 210 0 0 {name=l59 lab=pick_p}
C {lab_pin.sym} 620 240 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l61 lab=pick_n}
C {lab_pin.sym} 780 240 0 0 {name=l62 lab=pol_n}
C {lab_pin.sym} 820 270 0 0 {name=l63 lab=phase_n}
C {lab_pin.sym} 820 240 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l65 lab=phase_n}
C {lab_pin.sym} 980 240 0 0 {name=l66 lab=pol}
C {lab_pin.sym} 1020 210 0 0 {name=l67 lab=pick_n}
C {lab_pin.sym} 1020 240 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l69 lab=pick_n}
C {lab_pin.sym} 1180 240 0 0 {name=l70 lab=pol}
C {lab_pin.sym} 1220 270 0 0 {name=l71 lab=phase_p}
C {lab_pin.sym} 1220 240 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l73 lab=phase_p}
C {lab_pin.sym} 1380 240 0 0 {name=l74 lab=pol_n}
C {lab_pin.sym} 1420 210 0 0 {name=l75 lab=pick_n}
C {lab_pin.sym} 1420 240 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MNA10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l77 lab=hold_p}
C {lab_pin.sym} 1580 240 0 0 {name=l78 lab=pick_p}
C {lab_pin.sym} 1620 270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=l80 lab=vss}
T {drivers never both high} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MNB10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l81 lab=hold_p}
C {lab_pin.sym} 1780 240 0 0 {name=l82 lab=drv_n}
C {lab_pin.sym} 1820 270 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=MPA10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l85 lab=nor_10}
C {lab_pin.sym} 1980 240 0 0 {name=l86 lab=pick_p}
C {lab_pin.sym} 2020 210 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 240 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 240 0 0 {name=MPB10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l89 lab=hold_p}
C {lab_pin.sym} 2180 240 0 0 {name=l90 lab=drv_n}
C {lab_pin.sym} 2220 210 0 0 {name=l91 lab=nor_10}
C {lab_pin.sym} 2220 240 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNA11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l93 lab=hold_n}
C {lab_pin.sym} -20 480 0 0 {name=l94 lab=pick_n}
C {lab_pin.sym} 20 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MNB11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l97 lab=hold_n}
C {lab_pin.sym} 180 480 0 0 {name=l98 lab=drv_p}
C {lab_pin.sym} 220 510 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MPA11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l101 lab=nor_11}
C {lab_pin.sym} 380 480 0 0 {name=l102 lab=pick_n}
C {lab_pin.sym} 420 450 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MPB11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l105 lab=hold_n}
C {lab_pin.sym} 580 480 0 0 {name=l106 lab=drv_p}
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
