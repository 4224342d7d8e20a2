* foglid sign chain, drive held near phase with the tone
.include spice/foglid.spice
.include benches/transient.inc
.include benches/logic_out.inc

.param freq=20k
.param amplitude=1m
* I+ at code 16 then drives in phase with the tone (phase_error_deg)
.param tone_deg=-70.6

vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

vtone_p src_p 0 dc 0.35 sin(0.35 {amplitude} {freq} 0 0 {tone_deg})
vtone_n src_n 0 dc 0.35 sin(0.35 {-amplitude} {freq} 0 0 {tone_deg})
rsrc_p src_p inp 10k
rsrc_n src_n inn 10k

vref ref_src 0 dc {0.6 * vdd} sin({0.6 * vdd} 0.12 {freq})
rref ref_src ref 1k

* logic state I+, code 16, band 10, through the logic's output resistance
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
save v(src_p) v(src_n) v(xdut.drv_p) v(vdd) v(vout) v(vmid) v(cmp_buf)
tran $&max_step 5m 0 $&max_step
* cost of the run
rusage totiter traniter tranpoints accept rejected loadtime trantime
let last_time = time[length(time) - 1]
if last_time < 4.99m
  echo "held_drive: transient stopped early"
  quit 1
end

let tone = v(src_p) - v(src_n)
let drv = v(xdut.drv_p)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata phase.dat tone drv supply

let output = v(vout) - v(vmid)
let output_v = 1e9
let cmp_v = -1
meas tran output_v avg output from=4.5m to=5m
meas tran cmp_v avg v(cmp_buf) from=4.5m to=5m
meas tran supply_level avg v(vdd) from=4.5m to=5m
if output_v > 1e6 | cmp_v < 0
  echo "held_drive: a measurement failed"
  quit 1
end
let output_mv = output_v * 1e3
let cmp_high = cmp_v / supply_level
echo "output_mv = $&output_mv"
echo "cmp_high = $&cmp_high"
.endc
.end
