model reference: shifter phase at every code and half step, splitter quadrature, reset state's drive
.include spice/tps.spice
.include benches/transient.inc

.param freq=20k band=2
.param code=0 hbit=0 select=0
.csparam freq={freq}
vdd vdd 0 {vdd}
xbias vdd 0 vmid ib_lpf ibias ib_cmp ib_amp bias
xload_lpf ib_lpf ib_lpf 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* reference at 0.6 VDD through the source resistance, 0.12 V in the transient
vref source 0 dc {0.6*vdd} ac 1 sin({0.6*vdd} 0.12 {freq})
rsource source ref 1k

* band, code and half-step bits
vband1 band1 0 {vdd*floor(band/2)}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vhalf half 0 {vdd*hbit}
.include benches/pieces.inc

X1 vdd 0 ref tps_out ibias band1 band0 code2 code1 code0 half
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on tps

* splitter and limiter as the load
vsel sel 0 {vdd*select}
vpol pol 0 0
xsplit vdd 0 tps_out sel split_i split_q lim_in splitter
xlim vdd 0 lim_in pol drv_p drv_n limiter

.control
set num_threads=1

* lag of the shifter output behind the reference; each point starts from no
* plot, so a failed analysis leaves its lag at an impossible value instead of
* reading the previous point's plot
set code = 0
repeat 32
  alterparam code = $code
  foreach hbit 0 1
    alterparam hbit = $hbit
    reset
    destroy all
    let lag = 1e9
    ac lin 1 $&freq $&freq
    let lag = -180/pi*cph(v(tps_out)/v(source))
    if lag > 1e6
      echo "reference: the ac point at code $code, half $hbit failed"
      quit 1
    end
    echo "tps: $code $hbit $&lag"
  end
  let next = $code + 1
  set code = "$&next"
end

* quadrature at code 16, each output selected into the limiter
alterparam code = 16
alterparam hbit = 0
alterparam select = 0
reset
destroy all
let phase_i = 1e9
ac lin 1 $&freq $&freq
let phase_i = 180/pi*cph(v(split_i)/v(tps_out))
if phase_i > 1e6
  echo "reference: the ac point of the splitter's I output failed"
  quit 1
end
set phase_i = "$&phase_i"
alterparam select = 1
reset
destroy all
let lead = 1e9
ac lin 1 $&freq $&freq
let lead = 180/pi*cph(v(split_q)/v(tps_out)) - $phase_i
if lead > 1e6
  echo "reference: the ac point of the splitter's Q output failed"
  quit 1
end
echo "split_lead_deg = $&lead"

* reset state's drive behind the reference sine, after the limiter's start-up
alterparam code = 1
alterparam hbit = 0
alterparam select = 0
reset
destroy all
let stop_time = 1.45m
let last_time = -1
tran $&max_step $&stop_time 0 $&max_step
let last_time = time[length(time) - 1]

* the window that the lock-on deck reads before its tone starts, in the
* transient's plot
let drive_from = 0.9m
let drive_to = 1.45m
if last_time < drive_to * 0.9999
  echo "reference: transient stopped early"
  quit 1
end
let tone = v(source) - 0.6 * v(vdd)
let drv = v(drv_p)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata reference_drive.dat tone drv supply
echo "drive_from_s = $&drive_from"
echo "drive_to_s = $&drive_to"
.endc
.end
