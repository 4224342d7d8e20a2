ampmod operating point from a short transient at input common mode 0.35, 0.28 and 0.43 V

vsup vdd 0 pwl(0 0 10u {vdd})
vdrvp drv_p 0 0
vdrvn drv_n 0 pwl(0 0 10u {vdd})

xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xlpf ib_lpf ib_lpf 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

xamp vdd 0 inp inn outp outn drv_p drv_n ib_amp gate_p gate_p gate_n gate_n ampmod

vcm cm 0 0.35
rsp cm inp 10k
rsn cm inn 10k

* lpf input stand-in
vvirt virt 0 0.47
xloadp outp virt 0 rhigh w=0.5e-6 l=2232e-6 m=1 b=0
xloadn outn virt 0 rhigh w=0.5e-6 l=2232e-6 m=1 b=0
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save all
let results = vector(9)
let level = 0

foreach cm 0.35 0.28 0.43
  alter vcm dc = $cm
  tran 0.2u 150u
  let last = length(time) - 1
  let sd1p = v(xamp.xp)[last] - v(xamp.yp)[last]
  let sd1n = v(xamp.xn)[last] - v(xamp.yn)[last]
  let sd2p = v(vdd)[last] - v(xamp.xp)[last]
  let sd2n = v(vdd)[last] - v(xamp.xn)[last]
  let sd1 = 500 * (sd1p + sd1n - abs(sd1p - sd1n))
  let sd2 = 500 * (sd2p + sd2n - abs(sd2p - sd2n))
  let results[level] = sd1
  let results[level + 1] = sd2
  let level = level + 2
  let ocm = 1000 * (v(outp)[last] + v(outn)[last]) / 2
  let yp = 1000 * v(xamp.yp)[last]
  let supply = -1e6 * i(vsup)[last]
  echo "cm $cm: vsd_p1 $&sd1 vsd_p2 $&sd2 mV, y $&yp mV, ocm $&ocm mV, supply $&supply uA"
end

let vsd_p1_mv = results[0]
let vsd_p2_mv = results[1]
let vsd_min_028_mv = (results[2] + results[3] - abs(results[2] - results[3])) / 2
let vsd_min_043_mv = (results[4] + results[5] - abs(results[4] - results[5])) / 2
echo "vsd_p1_mv = $&vsd_p1_mv"
echo "vsd_p2_mv = $&vsd_p2_mv"
echo "vsd_min_028_mv = $&vsd_min_028_mv"
echo "vsd_min_043_mv = $&vsd_min_043_mv"
.endc
.end
