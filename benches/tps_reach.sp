tps_reach: variable shifter reach on each band, code 31 against code 0
.include spice/tps.spice

.param band1=0 band0=1 code=0
vdd vdd 0 {vdd}
xbias vdd 0 vmid ib_lpf ibias ib_cmp ib_amp bias
xload_lpf ib_lpf ib_lpf 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* reference at 0.6 VDD through the source resistance
vref source 0 dc {0.6*vdd} ac 1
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

X1 vdd 0 ref tps_out ibias band1 band0 code4 code3 code2 code1 code0 half tps

* splitter and limiter as the load
vsel sel 0 0
vpol pol 0 0
xsplit vdd 0 tps_out sel split_i split_q lim_in splitter
xlim vdd 0 lim_in pol drv_p drv_n limiter

.control
set num_threads=1

* band 10k
alterparam band1 = 0
alterparam band0 = 1
alterparam code = 0
reset
ac lin 1 10k 10k
let phase = 180/pi*cph(v(tps_out)/v(source))
set phase0 = "$&phase"
alterparam code = 31
reset
ac lin 1 10k 10k
let phase = 180/pi*cph(v(tps_out)/v(source))
let reach = $phase0 - phase
if reach > 0 & reach < 180
  echo "phase0_deg_10k = $phase0"
  echo "phase31_deg_10k = $&phase"
  echo "reach_deg = $&reach"
else
  echo "reach at 10k out of range"
  quit 1
end

* band 20k
alterparam band1 = 1
alterparam band0 = 0
alterparam code = 0
reset
ac lin 1 20k 20k
let phase = 180/pi*cph(v(tps_out)/v(source))
set phase0 = "$&phase"
alterparam code = 31
reset
ac lin 1 20k 20k
let phase = 180/pi*cph(v(tps_out)/v(source))
let reach = $phase0 - phase
if reach > 0 & reach < 180
  echo "phase0_deg_20k = $phase0"
  echo "phase31_deg_20k = $&phase"
  echo "reach_deg = $&reach"
else
  echo "reach at 20k out of range"
  quit 1
end

* band 30k
alterparam band1 = 1
alterparam band0 = 1
alterparam code = 0
reset
ac lin 1 30k 30k
let phase = 180/pi*cph(v(tps_out)/v(source))
set phase0 = "$&phase"
alterparam code = 31
reset
ac lin 1 30k 30k
let phase = 180/pi*cph(v(tps_out)/v(source))
let reach = $phase0 - phase
if reach > 0 & reach < 180
  echo "phase0_deg_30k = $phase0"
  echo "phase31_deg_30k = $&phase"
  echo "reach_deg = $&reach"
else
  echo "reach at 30k out of range"
  quit 1
end
* upper band edges: a tone just below the next band's frequency
alterparam band1 = 0
alterparam band0 = 1
alterparam code = 0
reset
ac lin 1 19.9k 19.9k
let phase = 180/pi*cph(v(tps_out)/v(source))
set phase0 = "$&phase"
alterparam code = 31
reset
ac lin 1 19.9k 19.9k
let phase = 180/pi*cph(v(tps_out)/v(source))
let reach = $phase0 - phase
if reach > 0 & reach < 180
  echo "reach_edge_deg = $&reach"
else
  echo "reach at 19.9k out of range"
  quit 1
end
alterparam band1 = 1
alterparam band0 = 0
alterparam code = 0
reset
ac lin 1 29.9k 29.9k
let phase = 180/pi*cph(v(tps_out)/v(source))
set phase0 = "$&phase"
alterparam code = 31
reset
ac lin 1 29.9k 29.9k
let phase = 180/pi*cph(v(tps_out)/v(source))
let reach = $phase0 - phase
if reach > 0 & reach < 180
  echo "reach_edge_deg = $&reach"
else
  echo "reach at 29.9k out of range"
  quit 1
end
.endc
.end
