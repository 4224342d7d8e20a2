tps_loop: shifter op-amp phase margin in its closed loop, each band at codes 0 and 31
.include spice/tps.spice

.param band1=0 band0=1 code=0
vdd vdd 0 {vdd}
ibias vdd ibias dc 2u

* reference at 0.6 VDD through the source resistance
vref source 0 dc {0.6*vdd}
rsource source ref 1k

* band and code bits
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vhalf half 0 0
.include benches/pieces.inc

X1 vdd 0 ref tps_out fb ibias band1 band0 code2 code1 code0 half
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on tps_core

* loop opened between the op-amp output and the feedback resistor
vinj fb tps_out dc 0 ac 1
iinj 0 fb dc 0 ac 0

* splitter and limiter as the load
vsel sel 0 0
vpol pol 0 0
xsplit vdd 0 tps_out sel split_i split_q lim_in splitter
xlim vdd 0 lim_in pol drv_p drv_n limiter

.control
set num_threads=1

* band 10k, code 0
alterparam band1 = 0
alterparam band0 = 1
alterparam code = 0
reset
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 100 100meg
let tv = -v(tps_out)/v(fb)
set voltage_plot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 100meg
let ia = i(vinj)
let ti = ia/(1 - ia)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf_hz = -1
let phase_deg = 0
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
meas ac low_db find loop_db at=100
if ugf_hz > 0
  let pm = 180 + phase_deg
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
  echo "loop_gain_db = $&low_db"
else
  echo "loop gain at 10k, code 0 never crosses 0 dB"
  quit 1
end

* band 10k, code 31
alterparam band1 = 0
alterparam band0 = 1
alterparam code = 31
reset
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 100 100meg
let tv = -v(tps_out)/v(fb)
set voltage_plot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 100meg
let ia = i(vinj)
let ti = ia/(1 - ia)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf_hz = -1
let phase_deg = 0
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
meas ac low_db find loop_db at=100
if ugf_hz > 0
  let pm = 180 + phase_deg
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
  echo "loop_gain_db = $&low_db"
else
  echo "loop gain at 10k, code 31 never crosses 0 dB"
  quit 1
end

* band 20k, code 0
alterparam band1 = 1
alterparam band0 = 0
alterparam code = 0
reset
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 100 100meg
let tv = -v(tps_out)/v(fb)
set voltage_plot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 100meg
let ia = i(vinj)
let ti = ia/(1 - ia)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf_hz = -1
let phase_deg = 0
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
meas ac low_db find loop_db at=100
if ugf_hz > 0
  let pm = 180 + phase_deg
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
  echo "loop_gain_db = $&low_db"
else
  echo "loop gain at 20k, code 0 never crosses 0 dB"
  quit 1
end

* band 20k, code 31
alterparam band1 = 1
alterparam band0 = 0
alterparam code = 31
reset
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 100 100meg
let tv = -v(tps_out)/v(fb)
set voltage_plot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 100meg
let ia = i(vinj)
let ti = ia/(1 - ia)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf_hz = -1
let phase_deg = 0
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
meas ac low_db find loop_db at=100
if ugf_hz > 0
  let pm = 180 + phase_deg
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
  echo "loop_gain_db = $&low_db"
else
  echo "loop gain at 20k, code 31 never crosses 0 dB"
  quit 1
end

* band 30k, code 0
alterparam band1 = 1
alterparam band0 = 1
alterparam code = 0
reset
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 100 100meg
let tv = -v(tps_out)/v(fb)
set voltage_plot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 100meg
let ia = i(vinj)
let ti = ia/(1 - ia)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf_hz = -1
let phase_deg = 0
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
meas ac low_db find loop_db at=100
if ugf_hz > 0
  let pm = 180 + phase_deg
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
  echo "loop_gain_db = $&low_db"
else
  echo "loop gain at 30k, code 0 never crosses 0 dB"
  quit 1
end

* band 30k, code 31
alterparam band1 = 1
alterparam band0 = 1
alterparam code = 31
reset
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 100 100meg
let tv = -v(tps_out)/v(fb)
set voltage_plot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 100meg
let ia = i(vinj)
let ti = ia/(1 - ia)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf_hz = -1
let phase_deg = 0
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
meas ac low_db find loop_db at=100
if ugf_hz > 0
  let pm = 180 + phase_deg
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
  echo "loop_gain_db = $&low_db"
else
  echo "loop gain at 30k, code 31 never crosses 0 dB"
  quit 1
end
.endc
.end
