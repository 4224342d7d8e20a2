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
C {sg13g2_pr/rhigh.sym} -400 0 0 0 {name=R1 w=0.5e-6 l=1636e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -400 30 0 0 {name=l2 lab=rp}
T {two units, 10.5 MOhm, gates only} -360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 100 0 0 {name=R2 w=0.5e-6 l=1636e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l3 lab=rp}
C {lab_pin.sym} -400 130 0 0 {name=l4 lab=fp}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 0 {name=C1 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 170 0 0 {name=l5 lab=fp}
C {lab_pin.sym} -400 230 0 0 {name=l6 lab=vss}
T {7.6 pF, 2 kHz pole} -360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 0 0 0 {name=R3 w=0.5e-6 l=1636e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l7 lab=inn}
C {lab_pin.sym} -200 30 0 0 {name=l8 lab=rn}
T {matched to the inp side} -160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 100 0 0 {name=R4 w=0.5e-6 l=1636e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 0 {name=l9 lab=rn}
C {lab_pin.sym} -200 130 0 0 {name=l10 lab=fn}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=C2 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=l11 lab=fn}
C {lab_pin.sym} -200 230 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {2 uA reference diode, short for a low vgs} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M5 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 220 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l20 lab=vss}
T {three times the reference} 240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l21 lab=left}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=fp}
C {lab_pin.sym} 120 230 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 120 200 0 0 {name=l24 lab=vss}
T {weak inversion, large and long for low offset} 140 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=right}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=fn}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=left}
C {lab_pin.sym} 20 30 0 0 {name=l31 lab=left}
C {lab_pin.sym} 20 0 0 0 {name=l32 lab=vdd}
T {diode load, long for matching} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=right}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=right}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -150 0 0 {name=M6 l=3u w=14.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -180 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 130 -150 0 0 {name=l38 lab=right}
C {lab_pin.sym} 170 -120 0 0 {name=l39 lab=left}
C {lab_pin.sym} 170 -150 0 0 {name=l40 lab=vdd}
T {1.2 times the load for 5 mV hysteresis.
The output conductance of the input pair takes part of the loop gain,
so the ratio is well above the 1.08 that weak inversion alone would need.} 150 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=M7 l=3u w=14.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -180 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 230 -150 0 0 {name=l42 lab=left}
C {lab_pin.sym} 270 -120 0 0 {name=l43 lab=right}
C {lab_pin.sym} 270 -150 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M8 l=3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l46 lab=right}
C {lab_pin.sym} 620 30 0 0 {name=l47 lab=turn}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vdd}
T {quarter of the load current} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=left}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=stage}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=turn}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=turn}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vss}
T {output mirror} 640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=stage}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=turn}
C {lab_pin.sym} 820 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=stage}
C {lab_pin.sym} 1020 30 0 0 {name=l63 lab=outb}
C {lab_pin.sym} 1020 0 0 0 {name=l64 lab=vdd}
T {small, light load on the stage} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l65 lab=outb}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=stage}
C {lab_pin.sym} 1020 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l70 lab=outb}
C {lab_pin.sym} 1220 30 0 0 {name=l71 lab=out}
C {lab_pin.sym} 1220 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l73 lab=out}
C {lab_pin.sym} 1180 200 0 0 {name=l74 lab=outb}
C {lab_pin.sym} 1220 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l77 lab=inp}
C {lab_pin.sym} 1400 30 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l79 lab=inn}
C {lab_pin.sym} 1500 30 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l81 lab=fp}
C {lab_pin.sym} 1600 30 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l83 lab=fn}
C {lab_pin.sym} 1700 30 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l85 lab=tail}
C {lab_pin.sym} 1800 30 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l87 lab=left}
C {lab_pin.sym} 1900 30 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l89 lab=right}
C {lab_pin.sym} 2000 30 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l91 lab=turn}
C {lab_pin.sym} 2100 30 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l93 lab=stage}
C {lab_pin.sym} 2200 30 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l95 lab=outb}
C {lab_pin.sym} 2300 30 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l97 lab=out}
C {lab_pin.sym} 2400 30 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} 2500 30 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -250 0 0 {name=C15 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -280 0 0 {name=l101 lab=left}
C {lab_pin.sym} 500 -220 0 0 {name=l102 lab=right}
T {4.5 pF across the latch: for a 20 mV input step at
typical its flip, 0.1 V to -0.1 V across the pair, takes
8.8 us against 1.2 us without, so the whole-circuit step
of 0.4 us meets the flip in many steps; 18 us more delay
against the 2.5 ms clock. The comparator is not drawn;
its layout should split this into two halves with their
plates swapped, so each side carries half the bottom plate} 540 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C16 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l103 lab=stage}
C {lab_pin.sym} 900 430 0 0 {name=l104 lab=vss}
T {1 pF on the high-impedance stage, whose channels
alone set its level: in the same step it reaches
mid-supply 2.3 us after the pair balances, against
0.1 us without, so its swing spans several 0.4 us steps} 940 330 0 0 0.2 0.2 {}
