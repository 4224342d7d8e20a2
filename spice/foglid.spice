* foglid analog top: amplifier-modulator, filter, reference path, comparator, bias
.include spice/lpf.spice
.include spice/tps.spice

.subckt foglid vdd vss inp inn ref vout vmid cmp band1 band0 code2 code1 code0 half sel pol
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on
xbias vdd vss vmid ib_lpf ib_tps ib_cmp ib_amp bias

* signal path
xamp vdd vss inp inn outp outn drv_p drv_n ib_amp shift_p shift_p shift_n shift_n ampmod
xlpf vdd vss outp outn vmid vout ib_lpf lpf
xcmp vdd vss vout vmid cmp ib_cmp comparator

* reference path
xtps vdd vss ref tps_out ib_tps band1 band0 code2 code1 code0 half
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on tps
xsplit vdd vss tps_out sel split_i split_q lim_in splitter
xlim vdd vss lim_in pol drv_p drv_n limiter
.ends foglid
