* foglid start-up after a 10 us supply ramp, bias and limiter
.include spice/foglid.spice
.include benches/transient.inc
.include benches/logic_out.inc

.param freq=20k
.param ramp=10u

vdd vdd 0 pwl(0 0 {ramp} {vdd})

* tone off, inputs at their common mode through 10 kOhm
vcm cm 0 0.35
rsrc_p cm inp 10k
rsrc_n cm inn 10k

* reference follows the supply, through 1 kOhm
bref ref_src 0 v = (0.6 + 0.1 * sin(6.283185307 * {freq} * time)) * v(vdd)
rref ref_src ref 1k

* logic held in its reset state (code 1, I+), band 10, through the logic's
* output resistance, its high lines following the supply
vlogic_hi hi 0 pwl(0 0 {ramp} {vdd})
rb1 band1 hi {logic_high_r}
rb0 band0 0 {logic_low_r}
rc2 code2 0 {logic_low_r}
rc1 code1 0 {logic_low_r}
rc0 code0 hi {logic_high_r}
rh half 0 {logic_low_r}
rseg1_on seg1_on 0 {logic_low_r}
rseg1_code2_on seg1_code2_on 0 {logic_low_r}
rseg1_code1_on seg1_code1_on 0 {logic_low_r}
rseg1_code0_on seg1_code0_on 0 {logic_low_r}
rseg1_half_on seg1_half_on 0 {logic_low_r}
rseg2_on seg2_on 0 {logic_low_r}
rseg2_code2_on seg2_code2_on 0 {logic_low_r}
rseg2_code1_on seg2_code1_on 0 {logic_low_r}
rseg2_code0_on seg2_code0_on 0 {logic_low_r}
rseg2_half_on seg2_half_on 0 {logic_low_r}
rseg3_on seg3_on 0 {logic_low_r}
rseg3_code2_on seg3_code2_on 0 {logic_low_r}
rseg3_code1_on seg3_code1_on 0 {logic_low_r}
rseg3_code0_on seg3_code0_on 0 {logic_low_r}
rseg3_half_on seg3_half_on 0 {logic_low_r}
rs sel 0 {logic_low_r}
rp pol 0 {logic_low_r}
xbuf_cmp cmp_buf cmp vdd 0 sg13g2_buf_1

xdut vdd 0 inp inn ref vout vmid cmp band1 band0 code2 code1 code0 half sel pol
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on foglid

.control
set num_threads=1
save v(xdut.xbias.ng) v(xdut.drv_p) v(vdd)
tran $&max_step 800u 0 $&max_step
* cost of the run
rusage totiter traniter tranpoints accept rejected loadtime trantime
let last_time = time[length(time) - 1]
if last_time < 799u
  echo "startup: transient stopped early"
  quit 1
end

* times from the start of the supply ramp

* bias: the reference current, as the voltage over its resistor, within 5% of its final value
meas tran final_reference avg v(xdut.xbias.ng) from=750u to=800u
if final_reference < 0.05
  echo "startup: the bias reference did not start"
  quit 1
end
let low_band = final_reference * 0.95
let high_band = final_reference * 1.05
meas tran last_low when v(xdut.xbias.ng)=low_band cross=last
let settle = last_low
meas tran peak max v(xdut.xbias.ng) from=$&last_low to=800u
if peak > high_band
  meas tran last_high when v(xdut.xbias.ng)=high_band cross=last
  let settle = last_high
end
let bias_us = settle * 1e6

* limiter: the first falling drive edge from which five periods keep the tone period
meas tran supply_level avg v(vdd) from=750u to=800u
let mid = supply_level / 2
let period = 1 / 20k
meas tran fall1 when v(xdut.drv_p)=mid fall=1
meas tran fall2 when v(xdut.drv_p)=mid fall=2
meas tran fall3 when v(xdut.drv_p)=mid fall=3
meas tran fall4 when v(xdut.drv_p)=mid fall=4
meas tran fall5 when v(xdut.drv_p)=mid fall=5
meas tran fall6 when v(xdut.drv_p)=mid fall=6
meas tran fall7 when v(xdut.drv_p)=mid fall=7
meas tran fall8 when v(xdut.drv_p)=mid fall=8
meas tran fall9 when v(xdut.drv_p)=mid fall=9
meas tran fall10 when v(xdut.drv_p)=mid fall=10
meas tran fall11 when v(xdut.drv_p)=mid fall=11
meas tran fall12 when v(xdut.drv_p)=mid fall=12
let falls = vector(12)
let falls[0] = fall1
let falls[1] = fall2
let falls[2] = fall3
let falls[3] = fall4
let falls[4] = fall5
let falls[5] = fall6
let falls[6] = fall7
let falls[7] = fall8
let falls[8] = fall9
let falls[9] = fall10
let falls[10] = fall11
let falls[11] = fall12
let t_first = -1
let index = 0
while index < 7
  let steady = 1
  let k = index
  while k < index + 5
    if abs(falls[k + 1] - falls[k] - period) > 0.02 * period
      let steady = 0
    end
    let k = k + 1
  end
  if steady = 1
    let t_first = falls[index]
    let index = 7
  end
  let index = index + 1
end
if t_first < 0
  echo "startup: the drive never settles"
  quit 1
end
let limiter_us = t_first * 1e6
echo "bias_us = $&bias_us"
echo "limiter_us = $&limiter_us"
.endc
.end
