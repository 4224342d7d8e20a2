v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=sel}
C {opin.sym} -400 -120 0 0 {name=p5 lab=split_i}
C {opin.sym} -400 -100 0 0 {name=p6 lab=split_q}
C {opin.sym} -400 -80 0 0 {name=p7 lab=out}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RI1 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=lag1}
T {unit, 156k} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RI2 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=lag1}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=lag2}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RI3 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=lag2}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=lag3}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RI4 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=lag3}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=lag4}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RI5 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=lag4}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=lag5}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RI6 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=lag5}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=split_i}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CI model=cap_cmim w=81.65u l=81.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=split_i}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
T {10 pF, rc for 17 khz} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CQ model=cap_cmim w=81.65u l=81.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=in}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=split_q}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RT1 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=top1}
T {10 units} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=RT2 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=top1}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=top2}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=RT3 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=top2}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=top3}
C {sg13g2_pr/rhigh.sym} 2200 0 0 0 {name=RT4 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l23 lab=top3}
C {lab_pin.sym} 2200 30 0 0 {name=l24 lab=top4}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=RT5 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l25 lab=top4}
C {lab_pin.sym} 0 270 0 0 {name=l26 lab=top5}
C {sg13g2_pr/rhigh.sym} 200 240 0 0 {name=RT6 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 210 0 0 {name=l27 lab=top5}
C {lab_pin.sym} 200 270 0 0 {name=l28 lab=top6}
C {sg13g2_pr/rhigh.sym} 400 240 0 0 {name=RT7 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 210 0 0 {name=l29 lab=top6}
C {lab_pin.sym} 400 270 0 0 {name=l30 lab=top7}
C {sg13g2_pr/rhigh.sym} 600 240 0 0 {name=RT8 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 210 0 0 {name=l31 lab=top7}
C {lab_pin.sym} 600 270 0 0 {name=l32 lab=top8}
C {sg13g2_pr/rhigh.sym} 800 240 0 0 {name=RT9 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 210 0 0 {name=l33 lab=top8}
C {lab_pin.sym} 800 270 0 0 {name=l34 lab=top9}
C {sg13g2_pr/rhigh.sym} 1000 240 0 0 {name=RT10 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 210 0 0 {name=l35 lab=top9}
C {lab_pin.sym} 1000 270 0 0 {name=l36 lab=split_q}
C {sg13g2_pr/rhigh.sym} 1200 240 0 0 {name=RB1 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 210 0 0 {name=l37 lab=split_q}
C {lab_pin.sym} 1200 270 0 0 {name=l38 lab=bottom1}
T {15 units} 1140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 240 0 0 {name=RB2 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 210 0 0 {name=l39 lab=bottom1}
C {lab_pin.sym} 1400 270 0 0 {name=l40 lab=bottom2}
C {sg13g2_pr/rhigh.sym} 1600 240 0 0 {name=RB3 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 210 0 0 {name=l41 lab=bottom2}
C {lab_pin.sym} 1600 270 0 0 {name=l42 lab=bottom3}
C {sg13g2_pr/rhigh.sym} 1800 240 0 0 {name=RB4 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 210 0 0 {name=l43 lab=bottom3}
C {lab_pin.sym} 1800 270 0 0 {name=l44 lab=bottom4}
C {sg13g2_pr/rhigh.sym} 2000 240 0 0 {name=RB5 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 210 0 0 {name=l45 lab=bottom4}
C {lab_pin.sym} 2000 270 0 0 {name=l46 lab=bottom5}
C {sg13g2_pr/rhigh.sym} 2200 240 0 0 {name=RB6 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 210 0 0 {name=l47 lab=bottom5}
C {lab_pin.sym} 2200 270 0 0 {name=l48 lab=bottom6}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=RB7 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l49 lab=bottom6}
C {lab_pin.sym} 0 510 0 0 {name=l50 lab=bottom7}
C {sg13g2_pr/rhigh.sym} 200 480 0 0 {name=RB8 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 0 {name=l51 lab=bottom7}
C {lab_pin.sym} 200 510 0 0 {name=l52 lab=bottom8}
C {sg13g2_pr/rhigh.sym} 400 480 0 0 {name=RB9 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 450 0 0 {name=l53 lab=bottom8}
C {lab_pin.sym} 400 510 0 0 {name=l54 lab=bottom9}
C {sg13g2_pr/rhigh.sym} 600 480 0 0 {name=RB10 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 0 {name=l55 lab=bottom9}
C {lab_pin.sym} 600 510 0 0 {name=l56 lab=bottom10}
C {sg13g2_pr/rhigh.sym} 800 480 0 0 {name=RB11 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 450 0 0 {name=l57 lab=bottom10}
C {lab_pin.sym} 800 510 0 0 {name=l58 lab=bottom11}
C {sg13g2_pr/rhigh.sym} 1000 480 0 0 {name=RB12 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 450 0 0 {name=l59 lab=bottom11}
C {lab_pin.sym} 1000 510 0 0 {name=l60 lab=bottom12}
C {sg13g2_pr/rhigh.sym} 1200 480 0 0 {name=RB13 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 450 0 0 {name=l61 lab=bottom12}
C {lab_pin.sym} 1200 510 0 0 {name=l62 lab=bottom13}
C {sg13g2_pr/rhigh.sym} 1400 480 0 0 {name=RB14 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 450 0 0 {name=l63 lab=bottom13}
C {lab_pin.sym} 1400 510 0 0 {name=l64 lab=bottom14}
C {sg13g2_pr/rhigh.sym} 1600 480 0 0 {name=RB15 w=0.5u l=48.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 450 0 0 {name=l65 lab=bottom14}
C {lab_pin.sym} 1600 510 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l67 lab=sel_n}
C {lab_pin.sym} 1780 480 0 0 {name=l68 lab=sel}
C {lab_pin.sym} 1820 510 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l71 lab=sel_n}
C {lab_pin.sym} 1980 480 0 0 {name=l72 lab=sel}
C {lab_pin.sym} 2020 450 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2020 480 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 450 0 0 {name=l75 lab=out}
C {lab_pin.sym} 2180 480 0 0 {name=l76 lab=sel_n}
C {lab_pin.sym} 2220 510 0 0 {name=l77 lab=split_i}
C {lab_pin.sym} 2220 480 0 0 {name=l78 lab=vss}
T {0.72 v signal, both halves} 2140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l79 lab=split_i}
C {lab_pin.sym} -20 720 0 0 {name=l80 lab=sel}
C {lab_pin.sym} 20 690 0 0 {name=l81 lab=out}
C {lab_pin.sym} 20 720 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l83 lab=out}
C {lab_pin.sym} 180 720 0 0 {name=l84 lab=sel}
C {lab_pin.sym} 220 750 0 0 {name=l85 lab=split_q}
C {lab_pin.sym} 220 720 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l87 lab=split_q}
C {lab_pin.sym} 380 720 0 0 {name=l88 lab=sel_n}
C {lab_pin.sym} 420 690 0 0 {name=l89 lab=out}
C {lab_pin.sym} 420 720 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l91 lab=dummy}
C {lab_pin.sym} 580 720 0 0 {name=l92 lab=sel}
C {lab_pin.sym} 620 750 0 0 {name=l93 lab=split_i}
C {lab_pin.sym} 620 720 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l95 lab=split_i}
C {lab_pin.sym} 780 720 0 0 {name=l96 lab=sel_n}
C {lab_pin.sym} 820 690 0 0 {name=l97 lab=dummy}
C {lab_pin.sym} 820 720 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l99 lab=dummy}
C {lab_pin.sym} 980 720 0 0 {name=l100 lab=sel_n}
C {lab_pin.sym} 1020 750 0 0 {name=l101 lab=split_q}
C {lab_pin.sym} 1020 720 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l103 lab=split_q}
C {lab_pin.sym} 1180 720 0 0 {name=l104 lab=sel}
C {lab_pin.sym} 1220 690 0 0 {name=l105 lab=dummy}
C {lab_pin.sym} 1220 720 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1400 720 0 0 {name=CC6 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 690 0 0 {name=l107 lab=dummy}
C {lab_pin.sym} 1400 750 0 0 {name=l108 lab=dummy_bias}
T {4 pF, corner well under 10 kHz} 1340 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 720 0 0 {name=RF6 w=0.5u l=1562.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 690 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1600 750 0 0 {name=l110 lab=dummy_bias}
T {5 meg, as at the limiter's input} 1540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 960 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 930 0 0 {name=l127 lab=split_i}
C {lab_pin.sym} 200 990 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 960 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l129 lab=split_q}
C {lab_pin.sym} 400 990 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 960 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 930 0 0 {name=l131 lab=out}
C {lab_pin.sym} 600 990 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 960 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l133 lab=dummy}
C {lab_pin.sym} 800 990 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 960 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l135 lab=dummy_bias}
C {lab_pin.sym} 1000 990 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -1500 0 0 {name=CWN1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 -1530 0 0 {name=lwCWN1a lab=sel_n}
C {lab_pin.sym} 0 -1470 0 0 {name=lwCWN1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=MNG6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=lg1 lab=vss}
C {lab_pin.sym} 1780 720 0 0 {name=lg2 lab=dummy_bias}
C {lab_pin.sym} 1820 750 0 0 {name=lg3 lab=vss}
C {lab_pin.sym} 1820 720 0 0 {name=lg4 lab=vss}
T {gate of the limiter's input pair} 1740 770 0 0 0.2 0.2 {}
