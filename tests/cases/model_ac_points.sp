model deck test: three ac points of an RC low-pass, the second can be made to fail
* 1 kOhm and 1 nF lag the output by 3.595, 7.162 and 10.67 deg at 10, 20
* and 30 kHz. second_load=0 divides by zero in the load's current, so the
* second point's operating point fails; checked=0 leaves out the checks
* after each point.
.param load=1
.param second_load=1
.param checked=1
.param farads=1n
.csparam second_load={second_load}
.csparam checked={checked}
vin in 0 dc 0.5 ac 1
r1 in out 1k
c1 out 0 {farads}
bload out 0 i = 1e-12 * v(out) / {load}

.control
set num_threads=1
let point = 1
foreach hz 10k 20k 30k
  if point eq 2
    alterparam load = $&second_load
  else
    alterparam load = 1
  end
  reset
  if checked eq 1
    destroy all
    let lag = 1e9
  end
  ac lin 1 $hz $hz
  let lag = -180/pi*cph(v(out)/v(in))
  if checked eq 1
    if lag > 1e6
      echo "points: the ac point at $hz failed"
      quit 1
    end
  end
  echo "lag_$hz = $&lag"
  let point = point + 1
end
.endc
.end
