model demod: modulator lag, demodulated gain and offset with the filter load and the limiter's drive
.include spice/lpf.spice
.include benches/transient.inc

.param freq=20k band=2
.param amplitude=1m
* windows of twelve tone periods after the start-up and after each change
.param window={12 / freq}
.param start_a=0.5m
.param start_b={start_a + window + 0.1m}
.param start_c={start_b + window + 0.1m}
.param start_d={start_c + window + 0.1m}
.param stop_d={start_d + window}
.csparam freq={freq}
.csparam amplitude={amplitude}
.csparam start_a={start_a}
.csparam start_b={start_b}
.csparam start_c={start_c}
.csparam start_d={start_d}
.csparam stop_d={stop_d}

vsup vdd 0 {vdd}
xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* tone: phase 0 in window a, 90 deg in window b, none in c and d
vphase tone_phase 0 pwl(0 0 {start_b - 0.1m} 0 {start_b - 0.1m + 1u} 1.5707963268)
venvelope envelope 0 pwl(0 1 {start_c - 0.1m} 1 {start_c - 0.1m + 1u} 0)
btone_p src_p 0 v = 0.35 + {amplitude} * sin(2 * pi * {freq} * time + v(tone_phase)) * v(envelope)
btone_n src_n 0 v = 0.35 - {amplitude} * sin(2 * pi * {freq} * time + v(tone_phase)) * v(envelope)
rsrc_p src_p inp 10k
rsrc_n src_n inn 10k

* shifter output level into the splitter; Q selected in window d
vshift tps_out 0 dc {0.6 * vdd} sin({0.6 * vdd} 0.12 {freq})
vsel sel_src 0 pwl(0 0 {start_d - 0.1m} 0 {start_d - 0.1m + 20n} {vdd})
rsel sel_src sel 1k
vpol pol_src 0 0
rpol pol_src pol 1k

xsplit vdd 0 tps_out sel split_i split_q lim_in splitter
xlim vdd 0 lim_in pol drv_p drv_n limiter
xamp vdd 0 inp inn outp outn drv_p drv_n ib_amp shift_p shift_p shift_n shift_n ampmod
xlpf vdd 0 outp outn vmid vout ib_lpf lpf

.control
set num_threads=1
set xtrtol=7
save v(src_p) v(src_n) v(drv_p) v(vdd) v(outp) v(outn) v(split_i) v(split_q)
destroy all
let last_time = -1
tran $&max_step $&stop_d 0 $&max_step
let last_time = time[length(time) - 1]
if last_time < stop_d * 0.9999
  echo "demod: transient stopped early"
  quit 1
end

* demodulated means, each over twelve tone periods
let stop_a = start_a + 12 / freq
let stop_b = start_b + 12 / freq
let stop_c = start_c + 12 / freq
let output = v(outp) - v(outn)
let mean_a = 1e9
let mean_b = 1e9
let mean_c = 1e9
let centre_i = 1e9
let centre_q = 1e9
meas tran mean_a avg output from=$&start_a to=$&stop_a
meas tran mean_b avg output from=$&start_b to=$&stop_b
meas tran mean_c avg output from=$&start_c to=$&stop_c
meas tran centre_i avg v(split_i) from=$&start_a to=$&stop_a
meas tran centre_q avg v(split_q) from=$&start_d to=$&stop_d
if mean_a > 1e6 | mean_b > 1e6 | mean_c > 1e6 | centre_i > 1e6 | centre_q > 1e6
  echo "demod: a measurement failed"
  quit 1
end
echo "mean_a_v = $&mean_a"
echo "mean_b_v = $&mean_b"
echo "mean_c_v = $&mean_c"
echo "tone_v = $&amplitude"
echo "start_a_s = $&start_a"
echo "stop_a_s = $&stop_a"
echo "start_d_s = $&start_d"
echo "stop_d_s = $&stop_d"

* drive against the tone, and against the splitter outputs, for the phase script
let tone = v(src_p) - v(src_n)
let drv = v(drv_p)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata demod_tone.dat tone drv supply
let tone = v(split_i) - centre_i
wrdata demod_i.dat tone drv supply
let tone = v(split_q) - centre_q
wrdata demod_q.dat tone drv supply
.endc
.end
