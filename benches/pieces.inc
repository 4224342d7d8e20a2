* bank pieces of segments 1 to 3, decoded from the code4 to code0 and half nodes as
* align decodes them; products of the levels keep the edges of the bits
bseg1_on seg1_on 0 v = v(code4) + v(code3) - v(code4) * v(code3) / {vdd}
bseg2_on seg2_on 0 v = v(code4)
bseg3_on seg3_on 0 v = v(code4) * v(code3) / {vdd}

bseg1_code2_on seg1_code2_on 0 v = v(seg1_on) * v(code2) / {vdd}
bseg1_code1_on seg1_code1_on 0 v = v(seg1_on) * v(code1) / {vdd}
bseg1_code0_on seg1_code0_on 0 v = v(seg1_on) * v(code0) / {vdd}
bseg1_half_on seg1_half_on 0 v = v(seg1_on) * v(half) / {vdd}

bseg2_code2_on seg2_code2_on 0 v = v(seg2_on) * v(code2) / {vdd}
bseg2_code1_on seg2_code1_on 0 v = v(seg2_on) * v(code1) / {vdd}
bseg2_code0_on seg2_code0_on 0 v = v(seg2_on) * v(code0) / {vdd}
bseg2_half_on seg2_half_on 0 v = v(seg2_on) * v(half) / {vdd}

bseg3_code2_on seg3_code2_on 0 v = v(seg3_on) * v(code2) / {vdd}
bseg3_code1_on seg3_code1_on 0 v = v(seg3_on) * v(code1) / {vdd}
bseg3_code0_on seg3_code0_on 0 v = v(seg3_on) * v(code0) / {vdd}
bseg3_half_on seg3_half_on 0 v = v(seg3_on) * v(half) / {vdd}
