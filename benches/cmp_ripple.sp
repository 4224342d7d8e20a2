comparator prefilter ripple, inp 5 mV above vmid with a 20 kHz triangle of 12 mV peak

vsup vdd 0 pwl(0 0 10u {vdd})
vcmp vdd_cmp 0 pwl(0 0 10u {vdd})

xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xlpf ib_lpf ib_lpf 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xamp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* chopped fvf offset at 3 sigma and fast, through the op-amp output
evmid center 0 vmid 0 1
vripple drive center pwl(0 -7m 25u 17m 50u -7m) r=0
rout drive inp 1k

x1 vdd_cmp 0 inp vmid out ib_cmp comparator

.control
set num_threads=1
save out inp vmid vdd_cmp x1.fp x1.fn
tran 0.2u 6m 0 0.2u
let filtered = v(x1.fp) - v(x1.fn)
let level = v(out) - vecmax(v(vdd_cmp)) / 2
meas tran fmax max filtered from=3m to=6m
meas tran fmin min filtered from=3m to=6m
meas tran lowest min level from=4m to=6m
meas tran center avg filtered from=3m to=6m
let ripple_mv = 1000 * (fmax - fmin)
let center_mv = 1000 * center
let limit = 0.4 * vecmax(v(vdd_cmp))
let out_high = lowest gt limit
echo "ripple_mv = $&ripple_mv"
echo "center_mv = $&center_mv"
echo "out_high = $&out_high"
.endc
.end
