model comparator: trip points from a slow triangle around vmid, prefilter pole
vsup vdd 0 pwl(0 0 10u {vdd})
vcmp vdd_cmp 0 pwl(0 0 10u {vdd})
xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xlpf ib_lpf ib_lpf 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xamp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* filter output around vmid, which the buffer senses without loading
evmid center 0 vmid 0 1
vsweep drive center pwl(0 -20m 1m -20m 41m 20m 81m -20m) ac 1
rout drive inp 1k
x1 vdd_cmp 0 inp vmid out ib_cmp comparator

.control
set num_threads=1
save out inp vmid vdd_cmp x1.fp
destroy all
let t_rise = -1
let t_fall = -1
tran 5u 81m 0 20u
let level = v(out) - vecmax(v(vdd_cmp)) / 2
let input = v(inp) - v(vmid)
meas tran t_rise when level=0 rise=1 from=1m
meas tran t_fall when level=0 fall=1 from=41m
if t_rise < 0 | t_fall < 0
  echo "comparator: no trip point"
  quit 1
end
let v_rise = 1e9
let v_fall = 1e9
meas tran v_rise find input at=t_rise
meas tran v_fall find input at=t_fall
if v_rise > 1e6 | v_fall > 1e6
  echo "comparator: no input at a trip point"
  quit 1
end
let cmp_hysteresis_v = v_rise - v_fall
let cmp_offset_v = (v_rise + v_fall) / 2
echo "cmp_hysteresis_v = $&cmp_hysteresis_v"
echo "cmp_offset_v = $&cmp_offset_v"

* prefilter, from the input pin to its capacitor
destroy all
let pole_db = 1e9
let cmp_pole_hz = -1
ac dec 20 10 1meg
let prefilter_db = db(v(x1.fp) / v(inp))
let pole_db = prefilter_db[0] - 3.0103
let cmp_pole_hz = -1
meas ac cmp_pole_hz when prefilter_db=$&pole_db fall=1
if pole_db > 1e6 | cmp_pole_hz < 0
  echo "comparator: the ac analysis failed or found no prefilter pole"
  quit 1
end
echo "cmp_pole_hz = $&cmp_pole_hz"
.endc
.end
