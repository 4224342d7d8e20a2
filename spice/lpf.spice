* differential-input low-pass, gain 2, pole 300 Hz

.subckt lpf_core vdd vss inp inn vmid vout fb ibias

* inverting leg, R = 2 units, R' = 4 units
XR1 inn n1 vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR2 n1 sum_n vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR3 fb f1 vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR4 f1 f2 vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR5 f2 f3 vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR6 f3 sum_n vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XC1 sum_n fb cap_cmim w=129e-6 l=129e-6 m=1

* non-inverting leg, matched to the inverting one
XR7 inp p1 vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR8 p1 sum_p vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR9 vmid m1 vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR10 m1 m2 vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR11 m2 m3 vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XR12 m3 sum_p vss rhigh w=0.5e-6 l=1636e-6 m=1 b=0
XC2 sum_p vmid cap_cmim w=129e-6 l=129e-6 m=1

XA1 vdd vss sum_p sum_n vout ibias opamp

* wire loads
XC3 sum_n vss cparasitic C=10f
XC4 sum_p vss cparasitic C=10f
XC5 vout vss cparasitic C=20f
XC6 fb vss cparasitic C=10f
.ends

.subckt lpf vdd vss inp inn vmid vout ibias
X1 vdd vss inp inn vmid vout vout ibias lpf_core
.ends
