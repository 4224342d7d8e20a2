ampmod input-referred noise at 20 kHz, source resistors excluded
.include spice/lpf.spice

vsup vdd 0 {vdd}
vdrvp drv_p 0 0
vdrvn drv_n 0 {vdd}

xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

xamp vdd 0 inp inn outp outn drv_p drv_n ib_amp gate_p gate_p gate_n gate_n ampmod
xlpf vdd 0 outp outn vmid vout ib_lpf lpf

* one differential source, so that .noise refers to the differential input
vtone tone 0 dc 0 ac 1
vcm cm 0 0.35
etonep tonep cm tone 0 0.5
etonen tonen cm tone 0 -0.5
rsp tonep inp 10k noisy=0
rsn tonen inn 10k noisy=0

.control
set num_threads=1
noise v(outp, outn) vtone lin 3 10k 30k
setplot noise1

* meas does not work on noise plots, so the middle point of the sweep is read
if abs(frequency[1] - 20k) > 1
  echo "error: the noise sweep has no point at 20 kHz"
  quit 1
end
let noise_nv = 1e9 * inoise_spectrum[1]
let noise_10k_nv = 1e9 * inoise_spectrum[0]
let noise_30k_nv = 1e9 * inoise_spectrum[2]
echo "noise_10k_nv = $&noise_10k_nv"
echo "noise_30k_nv = $&noise_30k_nv"
echo "noise_nv = $&noise_nv"
.endc
.end
