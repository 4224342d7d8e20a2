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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {2 uA reference diode} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 430 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l8 lab=vss}
T {tail, long for output resistance} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=8u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=first}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
T {weak inversion at the landed density for headroom, 1280 um2 for offset} 140 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=8u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {mirror, long for matching, W/L of 2 for the pair headroom at slow} 140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M3 l=6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l17 lab=first}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 120 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M6 l=2u w=22u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=first}
C {lab_pin.sym} 520 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=vdd}
T {a tenth wider than the load density, centres the systematic offset} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M7 l=2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=out}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l33 lab=first}
C {lab_pin.sym} 700 130 0 0 {name=l34 lab=zero}
T {nulling resistor near 1/gm of M6} 740 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=C1 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l35 lab=zero}
C {lab_pin.sym} 700 230 0 0 {name=l36 lab=out}
T {miller capacitor, 4.7 pF keeps the crossover below the mirror pole} 740 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=first}
C {lab_pin.sym} 900 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 1000 30 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1100 30 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1200 30 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l45 lab=inp}
C {lab_pin.sym} 1300 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 1400 30 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -1500 0 0 {name=CWN1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -1530 0 0 {name=lwCWN1a lab=zero}
C {lab_pin.sym} 0 -1470 0 0 {name=lwCWN1b lab=vss}
