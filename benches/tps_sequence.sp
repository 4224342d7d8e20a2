tps_sequence: shifter phase at the end of each code held in a transient, against its ac phase
.include spice/tps.spice

.param freq=20k
.param hold=0.6m
.param edge=5n
.param periods=8
.param code=1 hbit=0
.csparam freq={freq}
.csparam hold={hold}
.csparam periods={periods}

vdd vdd 0 {vdd}
xbias vdd 0 vmid ib_lpf ibias ib_cmp ib_amp bias
xload_lpf ib_lpf ib_lpf 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* reference at 0.6 VDD through the source resistance
vref source 0 dc {0.6*vdd} ac 1 sin({0.6*vdd} 0.12 {freq})
rsource source ref 1k

* band 20k
vband1 band1 0 {vdd}
vband0 band0 0 0

* codes 1, 16, 8, 12, 14, 15, 31, 7, 23, 24, each held for one hold time; the
* ac analysis takes the dc values
vcode4 code4 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
+ pwl(0 0 {1*hold} 0 {1*hold + edge} {vdd} {2*hold} {vdd} {2*hold + edge} 0 {6*hold} 0 {6*hold + edge} {vdd}
+ {7*hold} {vdd} {7*hold + edge} 0 {8*hold} 0 {8*hold + edge} {vdd})
vcode3 code3 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
+ pwl(0 0 {2*hold} 0 {2*hold + edge} {vdd} {7*hold} {vdd} {7*hold + edge} 0 {9*hold} 0 {9*hold + edge} {vdd})
vcode2 code2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
+ pwl(0 0 {3*hold} 0 {3*hold + edge} {vdd} {9*hold} {vdd} {9*hold + edge} 0)
vcode1 code1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
+ pwl(0 0 {4*hold} 0 {4*hold + edge} {vdd} {9*hold} {vdd} {9*hold + edge} 0)
vcode0 code0 0 dc {vdd*(code - 2*floor(code/2))}
+ pwl(0 {vdd} {1*hold} {vdd} {1*hold + edge} 0 {5*hold} 0 {5*hold + edge} {vdd} {9*hold} {vdd} {9*hold + edge} 0)
vhalf half 0 {vdd*hbit}
.include benches/pieces.inc

X1 vdd 0 ref tps_out ibias band1 band0 code2 code1 code0 half
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on tps

* splitter and limiter as the load
vsel sel 0 0
vpol pol 0 0
xsplit vdd 0 tps_out sel split_i split_q lim_in splitter
xlim vdd 0 lim_in pol drv_p drv_n limiter

.control
set num_threads=1
save v(tps_out)

* the sequence
let stop_time = 10 * hold
tran 0.2u $&stop_time 0 0.2u
* cost of the run
rusage totiter traniter tranpoints accept rejected loadtime trantime
let last_time = time[length(time) - 1]
if last_time < stop_time - 1n
  echo "tps_sequence: transient stopped early"
  quit 1
end
set sequence_plot = $curplot
let sine = sin(2 * pi * freq * time)
let cosine = cos(2 * pi * freq * time)
let window = periods / freq

* each code: the transient's phase over the last periods of its hold, then ac
set error_max = 0
set hold_index = 1
echo "code, transient phase (deg), ac phase (deg), difference (deg)"
foreach code 1 16 8 12 14 15 31 7 23 24
  setplot $sequence_plot
  let window_end = $hold_index * hold
  let window_start = window_end - window
  let level = 1e9
  meas tran level avg v(tps_out) from=$&window_start to=$&window_end
  if level > 1e6
    echo "tps_sequence: mean at code $code failed"
    quit 1
  end
  let centred = v(tps_out) - level
  let product_sine = centred * sine
  let product_cosine = centred * cosine
  let in_phase = 1e9
  let quadrature = 1e9
  meas tran in_phase integ product_sine from=$&window_start to=$&window_end
  meas tran quadrature integ product_cosine from=$&window_start to=$&window_end
  if in_phase > 1e6 | quadrature > 1e6
    echo "tps_sequence: correlation at code $code failed"
    quit 1
  end

  * an output well below the reference's 0.12 V reads no phase
  let amplitude = 2 * sqrt(in_phase^2 + quadrature^2) / window
  if amplitude < 0.05
    echo "tps_sequence: output at code $code is $&amplitude V"
    quit 1
  end
  let phase = 180/pi * ph(in_phase + j(quadrature))
  set transient = "$&phase"

  alterparam code = $code
  reset
  ac lin 1 $&freq $&freq
  let ac_phase = 180/pi * cph(v(tps_out)/v(source))
  let difference = $transient - ac_phase
  let difference = difference - 360 * floor((difference + 180) / 360)
  echo "  $code $transient $&ac_phase $&difference"
  if abs(difference) > $error_max
    let error = abs(difference)
    set error_max = "$&error"
  end
  let next = $hold_index + 1
  set hold_index = "$&next"
end
echo "sequence_error_deg = $error_max"
.endc
.end
