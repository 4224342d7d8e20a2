v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -160 0 0 {name=p3 lab=vmid}
C {opin.sym} -200 -140 0 0 {name=p4 lab=ib_lpf}
C {opin.sym} -200 -120 0 0 {name=p5 lab=ib_tps}
C {opin.sym} -200 -100 0 0 {name=p6 lab=ib_cmp}
C {opin.sym} -200 -80 0 0 {name=p7 lab=ib_amp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=nd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {vgs sets the current} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN2 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=nd}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=ng}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {weak inversion for headroom} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 0 0 0 {name=RB1 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=rb1}
T {ampmod unit} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 0 0 0 {name=RB2 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=rb1}
C {lab_pin.sym} 860 30 0 0 {name=l12 lab=rb2}
C {sg13g2_pr/rhigh.sym} 1080 0 0 0 {name=RB3 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 lab=rb2}
C {lab_pin.sym} 1080 30 0 0 {name=l14 lab=rb3}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RB4 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=rb3}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=rb4}
C {sg13g2_pr/rhigh.sym} 1520 0 0 0 {name=RB5 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=rb4}
C {lab_pin.sym} 1520 30 0 0 {name=l18 lab=rb5}
C {sg13g2_pr/rhigh.sym} 1740 0 0 0 {name=RB6 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -30 0 0 {name=l19 lab=rb5}
C {lab_pin.sym} 1740 30 0 0 {name=l20 lab=rb6}
C {sg13g2_pr/rhigh.sym} 1960 0 0 0 {name=RB7 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -30 0 0 {name=l21 lab=rb6}
C {lab_pin.sym} 1960 30 0 0 {name=l22 lab=rb7}
C {sg13g2_pr/rhigh.sym} 2180 0 0 0 {name=RB8 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 -30 0 0 {name=l23 lab=rb7}
C {lab_pin.sym} 2180 30 0 0 {name=l24 lab=rb8}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RB9 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l25 lab=rb8}
C {lab_pin.sym} 200 230 0 0 {name=l26 lab=rb9}
C {sg13g2_pr/rhigh.sym} 420 200 0 0 {name=RB10 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=rb9}
C {lab_pin.sym} 420 230 0 0 {name=l28 lab=rb10}
C {sg13g2_pr/rhigh.sym} 640 200 0 0 {name=RB11 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l29 lab=rb10}
C {lab_pin.sym} 640 230 0 0 {name=l30 lab=rb11}
C {sg13g2_pr/rhigh.sym} 860 200 0 0 {name=RB12 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 170 0 0 {name=l31 lab=rb11}
C {lab_pin.sym} 860 230 0 0 {name=l32 lab=rb12}
C {sg13g2_pr/rhigh.sym} 1080 200 0 0 {name=RB13 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 170 0 0 {name=l33 lab=rb12}
C {lab_pin.sym} 1080 230 0 0 {name=l34 lab=rb13}
C {sg13g2_pr/rhigh.sym} 1300 200 0 0 {name=RB14 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l35 lab=rb13}
C {lab_pin.sym} 1300 230 0 0 {name=l36 lab=rb14}
C {sg13g2_pr/rhigh.sym} 1520 200 0 0 {name=RB15 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 170 0 0 {name=l37 lab=rb14}
C {lab_pin.sym} 1520 230 0 0 {name=l38 lab=rb15}
C {sg13g2_pr/rhigh.sym} 1740 200 0 0 {name=RB16 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 170 0 0 {name=l39 lab=rb15}
C {lab_pin.sym} 1740 230 0 0 {name=l40 lab=rb16}
C {sg13g2_pr/rhigh.sym} 1960 200 0 0 {name=RB17 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 170 0 0 {name=l41 lab=rb16}
C {lab_pin.sym} 1960 230 0 0 {name=l42 lab=rb17}
C {sg13g2_pr/rhigh.sym} 2180 200 0 0 {name=RB18 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 170 0 0 {name=l43 lab=rb17}
C {lab_pin.sym} 2180 230 0 0 {name=l44 lab=rb18}
C {sg13g2_pr/rhigh.sym} 200 400 0 0 {name=RB19 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l45 lab=rb18}
C {lab_pin.sym} 200 430 0 0 {name=l46 lab=rb19}
C {sg13g2_pr/rhigh.sym} 420 400 0 0 {name=RB20 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l47 lab=rb19}
C {lab_pin.sym} 420 430 0 0 {name=l48 lab=rb20}
C {sg13g2_pr/rhigh.sym} 640 400 0 0 {name=RB21 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 370 0 0 {name=l49 lab=rb20}
C {lab_pin.sym} 640 430 0 0 {name=l50 lab=rb21}
C {sg13g2_pr/rhigh.sym} 860 400 0 0 {name=RB22 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 370 0 0 {name=l51 lab=rb21}
C {lab_pin.sym} 860 430 0 0 {name=l52 lab=rb22}
C {sg13g2_pr/rhigh.sym} 1080 400 0 0 {name=RB23 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 0 0 {name=l53 lab=rb22}
C {lab_pin.sym} 1080 430 0 0 {name=l54 lab=rb23}
C {sg13g2_pr/rhigh.sym} 1300 400 0 0 {name=RB24 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l55 lab=rb23}
C {lab_pin.sym} 1300 430 0 0 {name=l56 lab=rb24}
C {sg13g2_pr/rhigh.sym} 1520 400 0 0 {name=RB25 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 370 0 0 {name=l57 lab=rb24}
C {lab_pin.sym} 1520 430 0 0 {name=l58 lab=rb25}
C {sg13g2_pr/rhigh.sym} 1740 400 0 0 {name=RB26 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 370 0 0 {name=l59 lab=rb25}
C {lab_pin.sym} 1740 430 0 0 {name=l60 lab=rb26}
C {sg13g2_pr/rhigh.sym} 1960 400 0 0 {name=RB27 w=13e-6 l=12.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 370 0 0 {name=l61 lab=rb26}
C {lab_pin.sym} 1960 430 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 400 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 430 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 2160 400 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 2200 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2200 400 0 0 {name=l66 lab=vdd}
T {diode, 4 units} 2120 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 180 600 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 220 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 400 600 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 440 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 440 600 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 660 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 600 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 630 0 0 {name=l79 lab=nd}
C {lab_pin.sym} 840 600 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 880 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l82 lab=vdd}
T {feeds mn1} 800 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 600 0 0 {name=MP6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l83 lab=ib_lpf}
C {lab_pin.sym} 1060 600 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 1100 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1100 600 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MP7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l87 lab=ib_tps}
C {lab_pin.sym} 1280 600 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 1320 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 600 0 0 {name=MP8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 630 0 0 {name=l91 lab=ib_cmp}
C {lab_pin.sym} 1500 600 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 1540 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 600 0 0 {name=MP9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 630 0 0 {name=l95 lab=ib_amp}
C {lab_pin.sym} 1720 600 0 0 {name=l96 lab=pg}
C {lab_pin.sym} 1760 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1760 600 0 0 {name=l98 lab=vdd}
T {ampmod, 2 units} 1680 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 600 0 0 {name=MP10 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 630 0 0 {name=l99 lab=ib_amp}
C {lab_pin.sym} 1940 600 0 0 {name=l100 lab=pg}
C {lab_pin.sym} 1980 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 600 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 630 0 0 {name=l103 lab=start}
C {lab_pin.sym} 2160 600 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2200 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2200 600 0 0 {name=l106 lab=vdd}
T {weak pull-up} 2120 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l107 lab=start}
C {lab_pin.sym} 180 800 0 0 {name=l108 lab=ng}
C {lab_pin.sym} 220 830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l110 lab=vss}
T {sinks once running} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l111 lab=pg}
C {lab_pin.sym} 400 800 0 0 {name=l112 lab=start}
C {lab_pin.sym} 440 830 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l114 lab=vss}
T {kicks the mirror} 360 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 800 0 0 {name=RM1 w=0.5e-6 l=200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 640 830 0 0 {name=l116 lab=vmid}
T {vmid divider} 580 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 800 0 0 {name=RM2 w=0.5e-6 l=200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 770 0 0 {name=l117 lab=vmid}
C {lab_pin.sym} 860 830 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 800 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1080 770 0 0 {name=l119 lab=pg}
C {lab_pin.sym} 1080 830 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l121 lab=nd}
C {lab_pin.sym} 1300 830 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l123 lab=ng}
C {lab_pin.sym} 1520 830 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 800 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1740 770 0 0 {name=l125 lab=ib_lpf}
C {lab_pin.sym} 1740 830 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1960 800 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1960 770 0 0 {name=l127 lab=ib_tps}
C {lab_pin.sym} 1960 830 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 800 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2180 770 0 0 {name=l129 lab=ib_cmp}
C {lab_pin.sym} 2180 830 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l131 lab=ib_amp}
C {lab_pin.sym} 200 1030 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1000 0 0 {name=CW8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l133 lab=vmid}
C {lab_pin.sym} 420 1030 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -1500 0 0 {name=CWN1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -1530 0 0 {name=lwCWN1a lab=start}
C {lab_pin.sym} 0 -1470 0 0 {name=lwCWN1b lab=vss}
