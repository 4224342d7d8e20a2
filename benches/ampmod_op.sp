ampmod operating point from a short transient at input common mode 0.28, 0.35 and 0.43 V
.include spice/lpf.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vdrvp drv_p 0 0
vdrvn drv_n 0 pwl(0 0 10u {vdd})

xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

xamp vdd 0 inp inn outp outn drv_p drv_n ib_amp gate_p gate_p gate_n gate_n ampmod
xlpf vdd 0 outp outn vmid vout ib_lpf lpf

vcm cm 0 0.35
rsp cm inp 10k
rsn cm inn 10k

.control
set num_threads=1
save vdd inp inn outp outn gate_p gate_n xamp.xp xamp.xn xamp.yp xamp.yn xamp.cp xamp.cn vsup#branch
let results = vector(9)
let centres = vector(3)
let level = 0

* P1 input, P2 feedback, P3 copy, each figure the lower of the two halves
foreach cm 0.28 0.35 0.43
  alter vcm dc = $cm
  tran 0.2u 150u
  let last = length(time) - 1
  let sd1p = v(xamp.xp)[last] - v(xamp.yp)[last]
  let sd1n = v(xamp.xn)[last] - v(xamp.yn)[last]
  let sd2p = v(vdd)[last] - v(xamp.xp)[last]
  let sd2n = v(vdd)[last] - v(xamp.xn)[last]
  let sd3p = v(vdd)[last] - v(xamp.cp)[last]
  let sd3n = v(vdd)[last] - v(xamp.cn)[last]
  let results[level] = 500 * (sd1p + sd1n - abs(sd1p - sd1n))
  let results[level + 1] = 500 * (sd2p + sd2n - abs(sd2p - sd2n))
  let results[level + 2] = 500 * (sd3p + sd3n - abs(sd3p - sd3n))
  let level = level + 3
  let ocm = 1000 * (v(outp)[last] + v(outn)[last]) / 2
  let yp = 1000 * v(xamp.yp)[last]
  let supply = -1e6 * i(vsup)[last]
  echo "cm $cm: y $&yp mV, ocm $&ocm mV, supply $&supply uA"
  let centres[level / 3 - 1] = ocm
end

let vsd_p1_028_mv = results[0]
let vsd_p2_028_mv = results[1]
let vsd_p3_028_mv = results[2]
let vsd_p1_035_mv = results[3]
let vsd_p2_035_mv = results[4]
let vsd_p3_035_mv = results[5]
let vsd_p1_043_mv = results[6]
let vsd_p2_043_mv = results[7]
let vsd_p3_043_mv = results[8]
let vsd_min_028_mv = vecmin(results[0,2])
let vsd_min_035_mv = vecmin(results[3,5])
let vsd_min_043_mv = vecmin(results[6,8])
let vsd_p2_p3_035_mv = vsd_p3_035_mv - vsd_p2_035_mv
echo "vsd_p1_028_mv = $&vsd_p1_028_mv"
echo "vsd_p2_028_mv = $&vsd_p2_028_mv"
echo "vsd_p3_028_mv = $&vsd_p3_028_mv"
echo "vsd_p1_035_mv = $&vsd_p1_035_mv"
echo "vsd_p2_035_mv = $&vsd_p2_035_mv"
echo "vsd_p3_035_mv = $&vsd_p3_035_mv"
echo "vsd_p1_043_mv = $&vsd_p1_043_mv"
echo "vsd_p2_043_mv = $&vsd_p2_043_mv"
echo "vsd_p3_043_mv = $&vsd_p3_043_mv"
echo "vsd_min_028_mv = $&vsd_min_028_mv"
echo "vsd_min_035_mv = $&vsd_min_035_mv"
echo "vsd_min_043_mv = $&vsd_min_043_mv"
echo "vsd_p3_less_p2_mv = $&vsd_p2_p3_035_mv"
let ocm_mv = centres[1]
echo "ocm_mv = $&ocm_mv"
.endc
.end
