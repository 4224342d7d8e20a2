lpf_ripple: filter and comparator inputs with 2 mV in quadrature through the amplifier-modulator
.include spice/lpf.spice
.include benches/logic_out.inc

vdd vdd 0 {vdd}

xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xload_tps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* 2 mV tone through 10 kOhm on each input
vtone_p src_p 0 dc 0.35 sin(0.35 1m 20k)
vtone_n src_n 0 dc 0.35 sin(0.35 -1m 20k)
rsrc_p src_p inp 10k
rsrc_n src_n inn 10k

* drive 90 deg behind the tone, through the logic's output resistance
vdrv_p drv_p_src 0 pulse({vdd} 0 12.5u {logic_fall} {logic_rise} {25u - (logic_rise + logic_fall) / 2} 50u)
vdrv_n drv_n_src 0 pulse(0 {vdd} 12.5u {logic_rise} {logic_fall} {25u - (logic_rise + logic_fall) / 2} 50u)
rdrv_p drv_p_src drv_p {logic_r}
rdrv_n drv_n_src drv_n {logic_r}

xamp vdd 0 inp inn outp outn drv_p drv_n ib_amp shift_p shift_p shift_n shift_n ampmod
xlpf vdd 0 outp outn vmid vout ib_lpf lpf
xcmp vdd 0 vout vmid cmp ib_cmp comparator

.control
set num_threads=1
save vout vmid cmp xcmp.fp xcmp.fn
tran 0.2u 5m 0 0.2u
let ripple = v(vout) - v(vmid)
let filtered = v(xcmp.fp) - v(xcmp.fn)
meas tran vmax max ripple from=4m to=5m
meas tran vmin min ripple from=4m to=5m
meas tran fmax max filtered from=4m to=5m
meas tran fmin min filtered from=4m to=5m
meas tran center avg ripple from=4m to=5m
let ripple_mv = 1000 * (vmax - vmin)
let prefilter_ripple_mv = 1000 * (fmax - fmin)
let center_mv = 1000 * center
echo "ripple_mv = $&ripple_mv"
echo "prefilter_ripple_mv = $&prefilter_ripple_mv"
echo "center_mv = $&center_mv"
.endc
.end
