* logic state of code 16 on band 10 as align drives it, each line through
* the logic's output resistance (benches/logic_out.inc): code2 to code0 and
* half low, and the bank's decoded lines, where code 16 turns on the bases
* of segments 1 and 2 (thermometer, rtl/align.sv)
rb1 band1 vdd_logic {logic_high_r}
rb0 band0 0 {logic_low_r}
rc2 code2 0 {logic_low_r}
rc1 code1 0 {logic_low_r}
rc0 code0 0 {logic_low_r}
rh half 0 {logic_low_r}
rseg1_on seg1_on vdd_logic {logic_high_r}
rseg1_code2_on seg1_code2_on 0 {logic_low_r}
rseg1_code1_on seg1_code1_on 0 {logic_low_r}
rseg1_code0_on seg1_code0_on 0 {logic_low_r}
rseg1_half_on seg1_half_on 0 {logic_low_r}
rseg2_on seg2_on vdd_logic {logic_high_r}
rseg2_code2_on seg2_code2_on 0 {logic_low_r}
rseg2_code1_on seg2_code1_on 0 {logic_low_r}
rseg2_code0_on seg2_code0_on 0 {logic_low_r}
rseg2_half_on seg2_half_on 0 {logic_low_r}
rseg3_on seg3_on 0 {logic_low_r}
rseg3_code2_on seg3_code2_on 0 {logic_low_r}
rseg3_code1_on seg3_code1_on 0 {logic_low_r}
rseg3_code0_on seg3_code0_on 0 {logic_low_r}
rseg3_half_on seg3_half_on 0 {logic_low_r}
