ampmod gain alone, switches held, bias from the bias cell, filter load from the bench

vsup vdd 0 {vdd}
vdrvp drv_p 0 0
vdrvn drv_n 0 {vdd}

* the bias cell's schematic, its other outputs loaded as the filter op-amp
* and the shifter and comparator mirrors load them
.include build/bias.spice
xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xlpf ib_lpf ib_lpf 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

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
