lpf_loop: filter op-amp phase margin in its closed loop
.include spice/lpf.spice

vdd vdd 0 {vdd}

* bias cell, its other outputs into diode loads
xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xload_tps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xload_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* ampmod outputs, 0.47 V common mode through R_L
vsp sp 0 0.47
vsn sn 0 0.47
rsp sp outp 100k
rsn sn outn 100k

X1 vdd 0 outp outn vmid vout fb ib_lpf lpf_core

* loop opened between the op-amp output and the feedback network
vinj fb vout dc 0 ac 1
iinj 0 fb dc 0 ac 0

xcmp vdd 0 vout vmid cmp ib_cmp comparator

.control
set num_threads=1
op
print v(vout) v(x1.sum_p) v(vmid) i(vdd)

* a DC solution can leave the self-biased bias cell off (40 to 58 uA when on)
let supply_ua = -1e6 * i(vdd)
if supply_ua < 20
  echo "lpf_loop: bias cell did not start"
  quit 1
end

ac dec 40 1 100meg
let tv = -v(vout)/v(fb)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 100meg
let ia = i(vinj)
let ti = ia/(1-ia)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf_hz = -1
let phase_deg = 0
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
meas ac low_db find loop_db at=100
if ugf_hz > 0
  * the loop gain peaks between 1 and 3 kHz, where its phase can pass
  * +180 deg, so the margin is taken modulo 360 deg
  let pm = 180 + phase_deg
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
  echo "loop_gain_db = $&low_db"
else
  echo "loop gain never crosses 0 dB"
  quit 1
end
.endc
.end
