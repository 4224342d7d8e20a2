ampmod gain alone, switches held, bias and filter load from the bench

vsup vdd 0 {vdd}
vdrvp drv_p 0 0
vdrvn drv_n 0 {vdd}

* bias cell's output at typical; it gives 3.8 to 5.2 uA over the corners,
* and the gain is a ratio of rhigh units
iamp vdd ib_amp 4.3u

xamp vdd 0 inp inn outp outn drv_p drv_n ib_amp gate_p gate_p gate_n gate_n ampmod

* filter input, 8.9 MOhm to the op-amp's summing node on each side
vsum sum 0 0.47
rlp outp sum 8.9meg
rln outn sum 8.9meg

* tone through the 10 kOhm source on each input
vcm cm 0 0.35
vtonep tonep cm dc 0 ac 0.5 0
vtonen tonen cm dc 0 ac 0.5 180
rsp tonep inp 10k
rsn tonen inn 10k

.control
set num_threads=1
save outp outn
ac dec 50 1k 1meg
let gain = db(v(outp) - v(outn))
meas ac gain_10k find gain at=10k
meas ac gain_20k find gain at=20k
meas ac gain_30k find gain at=30k
echo "gain_db = $&gain_10k"
echo "gain_db = $&gain_20k"
echo "gain_db = $&gain_30k"
.endc
.end
