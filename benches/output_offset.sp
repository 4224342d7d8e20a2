* foglid filter output offset, drive running and no tone
.include spice/foglid.spice
.include benches/transient.inc
.include benches/logic_out.inc

.param freq=20k

vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

* no tone, inputs at their common mode through the source impedance
vin_p src_p 0 dc 0.35
vin_n src_n 0 dc 0.35
rsrc_p src_p inp 10k
rsrc_n src_n inn 10k

vref ref_src 0 dc {0.6 * vdd} sin({0.6 * vdd} 0.12 {freq})
rref ref_src ref 1k

* code 16, band 10, I selected, polarity +
.include benches/code16.inc
rs sel 0 {logic_low_r}
rp pol 0 {logic_low_r}
xbuf_cmp cmp_buf cmp vdd_logic 0 sg13g2_buf_1

xdut vdd 0 inp inn ref vout vmid cmp band1 band0 code2 code1 code0 half sel pol
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on foglid

.control
set num_threads=1
set xtrtol=7
save v(vout) v(vmid) v(xdut.xcmp.fp) v(xdut.xcmp.fn)
* the limiter starts within 0.25 ms and the filter's tau is up to 0.78 ms
* (slow), so the last millisecond follows more than 6 tau of settling
tran $&max_step 6m 0 $&max_step
* cost of the run
rusage totiter traniter tranpoints accept rejected loadtime trantime
let last_time = time[length(time) - 1]
if last_time < 0.00599
  echo "output_offset: transient stopped early"
  quit 1
end

let output = v(vout) - v(vmid)
let filtered = v(xdut.xcmp.fp) - v(xdut.xcmp.fn)
let offset_v = 1e9
let filtered_max = -1e9
let filtered_min = 1e9
* twenty tone periods
meas tran offset_v avg output from=5m to=6m
meas tran filtered_max max filtered from=5m to=6m
meas tran filtered_min min filtered from=5m to=6m
if offset_v > 1e6 | filtered_max < -1e6 | filtered_min > 1e6
  echo "output_offset: a measurement failed"
  quit 1
end

let offset_mv = offset_v * 1e3
let ripple_mv = (filtered_max - filtered_min) * 1e3
echo "offset_mv = $&offset_mv"
echo "ripple_mv = $&ripple_mv"
.endc
.end
