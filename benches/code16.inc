* logic state of code 16 on band 10 through kit buffers, as align drives it:
* code2 to code0 and half low, and the bank's decoded lines, where code 16
* turns on the bases of segments 1 and 2 (thermometer, rtl/align.sv)
xbuf_b1 band1 vdd_logic vdd_logic 0 sg13g2_buf_1
xbuf_b0 band0 0 vdd_logic 0 sg13g2_buf_1
xbuf_c2 code2 0 vdd_logic 0 sg13g2_buf_1
xbuf_c1 code1 0 vdd_logic 0 sg13g2_buf_1
xbuf_c0 code0 0 vdd_logic 0 sg13g2_buf_1
xbuf_h half 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg1_on seg1_on vdd_logic vdd_logic 0 sg13g2_buf_1
xbuf_seg1_code2_on seg1_code2_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg1_code1_on seg1_code1_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg1_code0_on seg1_code0_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg1_half_on seg1_half_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg2_on seg2_on vdd_logic vdd_logic 0 sg13g2_buf_1
xbuf_seg2_code2_on seg2_code2_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg2_code1_on seg2_code1_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg2_code0_on seg2_code0_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg2_half_on seg2_half_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg3_on seg3_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg3_code2_on seg3_code2_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg3_code1_on seg3_code1_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg3_code0_on seg3_code0_on 0 vdd_logic 0 sg13g2_buf_1
xbuf_seg3_half_on seg3_half_on 0 vdd_logic 0 sg13g2_buf_1
