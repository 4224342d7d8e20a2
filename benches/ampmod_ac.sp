ampmod gain with the switches held, drv_p low and drv_n high
.include spice/lpf.spice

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
vtonen tonen cm dc 0 ac 0.5 180
rsp tonep inp 10k
rsn tonen inn 10k

.control
set num_threads=1
save outp outn inp inn
ac dec 50 1k 10meg
let gain = db(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_10k find gain at=10k
meas ac gain_20k find gain at=20k
meas ac gain_30k find gain at=30k
meas ac phase_20k find phase at=20k
meas ac bandwidth when gain=gain_10k-3 fall=1
echo "gain_db = $&gain_10k"
echo "gain_db = $&gain_20k"
echo "gain_db = $&gain_30k"
echo "phase_20k_deg = $&phase_20k"
echo "bandwidth_hz = $&bandwidth"
set wr_singlescale
set wr_vecnames
wrdata ampmod_gain.dat gain phase
.endc
.end
