comparator trip points from a slow triangle on inp around vmid

vsup vdd 0 pwl(0 0 10u {vdd})
vcmp vdd_cmp 0 pwl(0 0 10u {vdd})

xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xlpf ib_lpf ib_lpf 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xamp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* filter output around vmid, which the buffer senses without loading
evmid center 0 vmid 0 1
vsweep drive center pwl(0 -20m 1m -20m 41m 20m 81m -20m)
rout drive inp 1k

x1 vdd_cmp 0 inp vmid out ib_cmp comparator

.control
set num_threads=1
save out inp vmid vdd_cmp i(vcmp) x1.fp x1.fn
tran 5u 81m 0 20u
let level = v(out) - vecmax(v(vdd_cmp)) / 2
let input = v(inp) - v(vmid)
meas tran t_rise when level=0 rise=1 from=1m
meas tran t_fall when level=0 fall=1 from=41m
meas tran v_rise find input at=t_rise
meas tran v_fall find input at=t_fall
meas tran current avg i(vcmp) from=2m to=39m
let hysteresis_mv = 1000 * (v_rise - v_fall)
let offset_mv = 500 * (v_rise + v_fall)
let supply_ua = -1e6 * current
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
