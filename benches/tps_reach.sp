tps_reach: variable shifter phase at every code on each band, reach and steps
.include spice/tps.spice

.param band=1 code=0 hbit=0
vdd vdd 0 {vdd}
xbias vdd 0 vmid ib_lpf ibias ib_cmp ib_amp bias
xload_lpf ib_lpf ib_lpf 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* reference at 0.6 VDD through the source resistance
vref source 0 dc {0.6*vdd} ac 1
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
vsel sel 0 0
vpol pol 0 0
xsplit vdd 0 tps_out sel split_i split_q lim_in splitter
xlim vdd 0 lim_in pol drv_p drv_n limiter

.control
set num_threads=1

* every code on each band, half step off and on
foreach band 1 2 3
  alterparam band = $band
  let freq = 10e3*$band
  set freq = "$&freq"
  set code = 0
  set stepmax = 0
  set stepmin = 180
  set ratiomax = 0
  set ratiomin = 10
  repeat 32
    alterparam code = $code
    alterparam hbit = 0
    reset
    ac lin 1 $freq $freq
    let phase = 180/pi*cph(v(tps_out)/v(source))
    if $code = 0
      set first = "$&phase"
      echo "band $band, $freq Hz: code, phase (deg), step from the code below (deg), half step (deg)"
    else
      let step = $previous - phase
      set step = "$&step"
      let ratio = $halfstep/step
      if step > $stepmax
        set stepmax = "$&step"
      end
      if step < $stepmin
        set stepmin = "$&step"
      end
      if ratio > $ratiomax
        set ratiomax = "$&ratio"
      end
      if ratio < $ratiomin
        set ratiomin = "$&ratio"
      end
    end
    set previous = "$&phase"
    alterparam hbit = 1
    reset
    ac lin 1 $freq $freq
    let halfstep = $previous - 180/pi*cph(v(tps_out)/v(source))
    set halfstep = "$&halfstep"
    if $code = 0
      echo "  $code $previous - $halfstep"
    else
      echo "  $code $previous $step $halfstep"
    end
    let next = $code + 1
    set code = "$&next"
    destroy all
  end
  let reach = $first - $previous
  let ratio = $halfstep/$step
  if ratio > $ratiomax
    set ratiomax = "$&ratio"
  end
  if ratio < $ratiomin
    set ratiomin = "$&ratio"
  end
  if reach > 0 & reach < 180
    echo "reach_deg = $&reach"
    echo "step_max_deg = $stepmax"
    echo "step_min_deg = $stepmin"
    echo "half_ratio_min = $ratiomin"
    echo "half_ratio_max = $ratiomax"
  else
    echo "reach on band $band out of range"
    quit 1
  end
end

* upper band edges: a tone just below the next band's frequency
foreach band 1 2
  alterparam band = $band
  alterparam hbit = 0
  let freq = 10e3*$band + 9.9e3
  set freq = "$&freq"
  alterparam code = 0
  reset
  ac lin 1 $freq $freq
  let phase = 180/pi*cph(v(tps_out)/v(source))
  set first = "$&phase"
  alterparam code = 31
  reset
  ac lin 1 $freq $freq
  let reach = $first - 180/pi*cph(v(tps_out)/v(source))
  if reach > 0 & reach < 180
    echo "reach_edge_deg = $&reach"
  else
    echo "reach at $freq Hz out of range"
    quit 1
  end
  destroy all
end
.endc
.end
