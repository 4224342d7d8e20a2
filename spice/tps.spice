* variable phase shifter, first-order lag all-pass

.subckt tps_core vdd vss in out fb ibias band1 band0 code2 code1 code0 half
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on
XB1 vdd vss in bank band1 band0 code2 code1 code0 half
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on tps_bank
XA1 vdd vss bank sum out ibias opamp_tps

* unity inverting gain, matched pair
XR1 in sum vss rppd w=0.5e-6 l=394e-6 m=1 b=0
XR2 fb sum vss rppd w=0.5e-6 l=394e-6 m=1 b=0

* wire loads
XC1 sum vss cparasitic C=10f
XC2 out vss cparasitic C=20f
XC3 fb vss cparasitic C=10f
.ends

.subckt tps vdd vss in out ibias band1 band0 code2 code1 code0 half
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on
X1 vdd vss in out out ibias band1 band0 code2 code1 code0 half
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on tps_core
.ends
