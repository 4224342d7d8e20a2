v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -980 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -940 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -920 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -900 0 0 {name=p5 lab=out}
C {iopin.sym} -600 -880 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {2 uA reference diode} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M5 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M20 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l9 lab=bias_p}
C {lab_pin.sym} 380 600 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 630 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M21 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l13 lab=bias_c}
C {lab_pin.sym} 580 600 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l17 lab=fold_a}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 120 430 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 120 400 0 0 {name=l20 lab=vss}
T {drains fold up, so the input reaches near vdd} 140 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=fold_b}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 320 430 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M15 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l25 lab=bias_p}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=bias_p}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M9 l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l29 lab=fold_a}
C {lab_pin.sym} 80 0 0 0 {name=l30 lab=bias_p}
C {lab_pin.sym} 120 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M10 l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l33 lab=fold_b}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=bias_p}
C {lab_pin.sym} 320 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R2 w=0.5e-6 l=197e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 600 -70 0 0 {name=l38 lab=cascode_source}
T {0.2 V across the sources M9 and M10} 640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=bias_c}
C {lab_pin.sym} 580 0 0 0 {name=l40 lab=bias_c}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=cascode_source}
C {lab_pin.sym} 620 0 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l43 lab=first}
C {lab_pin.sym} 80 200 0 0 {name=l44 lab=bias_c}
C {lab_pin.sym} 120 170 0 0 {name=l45 lab=fold_a}
C {lab_pin.sym} 120 200 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l47 lab=second}
C {lab_pin.sym} 280 200 0 0 {name=l48 lab=bias_c}
C {lab_pin.sym} 320 170 0 0 {name=l49 lab=fold_b}
C {lab_pin.sym} 320 200 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l51 lab=first}
C {lab_pin.sym} 80 800 0 0 {name=l52 lab=second}
C {lab_pin.sym} 120 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 120 800 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l55 lab=second}
C {lab_pin.sym} 280 800 0 0 {name=l56 lab=second}
C {lab_pin.sym} 320 830 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M6 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l59 lab=out}
C {lab_pin.sym} 780 400 0 0 {name=l60 lab=first}
C {lab_pin.sym} 820 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l62 lab=vss}
T {same density as M13, no systematic offset} 840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M7 l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l63 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l64 lab=bias_p}
C {lab_pin.sym} 820 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l67 lab=first}
C {lab_pin.sym} 1000 130 0 0 {name=l68 lab=zero}
T {nulling resistor near 1/gm of M6} 1040 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l69 lab=zero}
C {lab_pin.sym} 1000 230 0 0 {name=l70 lab=out}
T {miller capacitor} 1040 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l71 lab=fold_a}
C {lab_pin.sym} 1200 30 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l73 lab=fold_b}
C {lab_pin.sym} 1300 30 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l75 lab=first}
C {lab_pin.sym} 1400 30 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l77 lab=second}
C {lab_pin.sym} 1500 30 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 1600 30 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l81 lab=out}
C {lab_pin.sym} 1700 30 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l83 lab=inp}
C {lab_pin.sym} 1800 30 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l85 lab=inn}
C {lab_pin.sym} 1900 30 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l87 lab=bias_p}
C {lab_pin.sym} 2000 30 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l89 lab=bias_c}
C {lab_pin.sym} 2100 30 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -1500 0 0 {name=CWN1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -1530 0 0 {name=lwCWN1a lab=zero}
C {lab_pin.sym} 0 -1470 0 0 {name=lwCWN1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -1500 0 0 {name=CWN2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -1530 0 0 {name=lwCWN2a lab=cascode_source}
C {lab_pin.sym} 200 -1470 0 0 {name=lwCWN2b lab=vss}
