model core: modulator gain and swing with the switches held, filter gain, pole and offset
.include spice/lpf.spice

.param freq=20k band=2
.csparam freq={freq}
vsup vdd 0 {vdd}
vdrvp drv_p 0 0
vdrvn drv_n 0 {vdd}

xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

xamp vdd 0 inp inn outp outn drv_p drv_n ib_amp gate_p gate_p gate_n gate_n ampmod
xlpf vdd 0 outp outn vmid vout ib_lpf lpf

* tone through the 10 kOhm source on each input
vcm cm 0 0.35
vtonep tonep cm dc 0 ac 0.5 0
etonen tonen cm tonep cm -1
rsp tonep inp 10k
rsn tonen inn 10k

.control
set num_threads=1
save outp outn vout vmid

* each analysis starts from no plot, so one that fails leaves its results
* at their impossible values instead of reading the previous plot

* filter offset, against the modulator's own output offset
destroy all
let out_op = 1e9
let in_op = 1e9
op
let out_op = v(vout) - v(vmid)
let in_op = v(outp) - v(outn)
if out_op > 1e6 | in_op > 1e6
  echo "core: the operating point failed"
  quit 1
end
set out_op = "$&out_op"
set in_op = "$&in_op"

destroy all
let lpf_gain = -1
let mod_gain_db = -1000
let lpf_pole_hz = -1
ac dec 20 1 1meg
let mod_db = db(v(outp) - v(outn))
let ratio = (v(vout) - v(vmid)) / (v(outp) - v(outn))
let ratio_db = db(ratio)
let lpf_gain = mag(ratio[0])
let pole_db = db(lpf_gain) - 3.0103
meas ac mod_gain_db find mod_db at=$&freq
meas ac lpf_pole_hz when ratio_db=$&pole_db fall=1
if lpf_gain < 0 | mod_gain_db < -100 | lpf_pole_hz < 0
  echo "core: the ac analysis or a measurement failed"
  quit 1
end
let lpf_offset_v = $out_op - lpf_gain * $in_op
let mod_gain = exp(mod_gain_db * ln(10) / 20)
echo "mod_gain = $&mod_gain"
echo "lpf_gain = $&lpf_gain"
echo "lpf_pole_hz = $&lpf_pole_hz"
echo "lpf_offset_v = $&lpf_offset_v"

* output swing, switches held, differential input swept far past the linear range
destroy all
let mod_swing_v = -1
dc vtonep -20m 20m 0.25m
let swing = v(outp) - v(outn)
let mod_swing_v = (vecmax(swing) - vecmin(swing)) / 2
if mod_swing_v < 0 | length(swing) < 161
  echo "core: the dc sweep failed"
  quit 1
end
echo "mod_swing_v = $&mod_swing_v"
.endc
.end
