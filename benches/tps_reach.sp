tps_reach: variable shifter reach on each band, code 31 against code 0
.include spice/tps.spice

.param band1=0 band0=1 code=0
vdd vdd 0 {vdd}
ibias vdd ibias dc 2u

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

* splitter input stand-in
cload tps_out 0 1p
rsplit tps_out split 100k
csplit split 0 100f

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
.endc
.end
