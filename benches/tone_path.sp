* foglid tone path, drive edges with the logic state held
.include spice/foglid.spice
.include benches/transient.inc
.include benches/logic_out.inc

.param freq=20k
.param amplitude=1m
.param flip_time=5.5m

vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

vtone_p src_p 0 dc 0.35 sin(0.35 {amplitude} {freq})
vtone_n src_n 0 dc 0.35 sin(0.35 {-amplitude} {freq})
rsrc_p src_p inp 10k
rsrc_n src_n inn 10k

vref ref_src 0 dc {0.6 * vdd} sin({0.6 * vdd} 0.12 {freq})
rref ref_src ref 1k

* code 16, band 10, I selected; 0.5 ms to settle, then 10 ms, the polarity flipping halfway
vpol pol_src 0 pwl(0 0 {flip_time} 0 {flip_time + logic_rise} {vdd})
.include benches/code16.inc
rs sel 0 {logic_low_r}
rp pol_src pol {logic_r}
xbuf_cmp cmp_buf cmp vdd_logic 0 sg13g2_buf_1

xdut vdd 0 inp inn ref vout vmid cmp band1 band0 code2 code1 code0 half sel pol
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on foglid

.control
set num_threads=1
set xtrtol=7
save v(xdut.drv_p) v(vdd) v(vout) v(vmid)
tran $&max_step 10.5m 0 $&max_step
* cost of the run
rusage totiter traniter tranpoints accept rejected loadtime trantime

let drv = v(xdut.drv_p)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata edges.dat drv supply
let stop_ms = time[length(time) - 1] * 1e3
echo "stop_ms = $&stop_ms"

* filter output at the end, an analog figure that mismatch moves beside the edge count
let output = v(vout) - v(vmid)
let output_v = 1e9
meas tran output_v avg output from=10.0m to=10.5m
if output_v > 1e6
  echo "tone_path: a measurement failed"
  quit 1
end
let output_mv = output_v * 1e3
echo "output_mv = $&output_mv"
.endc
.end
