* foglid lock-on, whole circuit with the alignment logic acting
.include spice/foglid.spice
.include benches/transient.inc
.include benches/logic_out.inc

.param freq=20k
.param amplitude=1m
* the reset state (I+, code 1) drives this far behind the tone when it starts
.param start_phase=238
.param ref_amplitude=0.12
* the tone starts once the reset state's drive phase is read
.param tone_start=1.5m
.param drop_time=26.0m
* first clock edge; make lockon-phases moves it by a quarter of the tone period
.param clock_delay=2.0m
.csparam freq={freq}
.csparam start_phase={start_phase}
.csparam tone_start={tone_start}
.csparam clock_delay={clock_delay}

* supplies: analog alone in vdd, the comparator's buffer in vdd_logic
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

* tone, 2 mV differential, through 10 kOhm on each input; its phase (in
* tone_phase, radians) is set while the run is stopped at tone_start
vtone_phase tone_phase 0 0
venvelope envelope 0 pwl(0 0 {tone_start} 0 {tone_start + 1u} 1 {drop_time} 1 {drop_time + 1u} 0.05)
btone_p src_p 0 v = 0.35 + {amplitude} * sin(2 * pi * {freq} * time + v(tone_phase)) * v(envelope)
btone_n src_n 0 v = 0.35 - {amplitude} * sin(2 * pi * {freq} * time + v(tone_phase)) * v(envelope)
rsrc_p src_p inp 10k
rsrc_n src_n inn 10k

* reference at 0.6 VDD through 1 kOhm
vref ref_src 0 dc {0.6 * vdd} sin({0.6 * vdd} {ref_amplitude} {freq})
rref ref_src ref 1k

* clock and reset straight into the logic's bridge, static band pins through 1 kOhm
vclk clk 0 pulse(0 {vdd} {clock_delay} 20n 20n 1.25m 2.5m)
vrst rst_n 0 pwl(0 {vdd} 10u {vdd} 10.02u 0 0.2m 0 0.20002m {vdd})
vband1 band1_src 0 {vdd}
vband0 band0_src 0 0
rband1 band1_src band1 1k
rband0 band0_src band0 1k
xbuf_cmp cmp_buf cmp vdd_logic 0 sg13g2_buf_1

* alignment logic, RTL in Icarus
aadc [clk rst_n cmp_buf] [clk_d rst_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1n fall_delay=1n
alogic [clk_d rst_d cmp_d] [c4 c3 c2 c1 c0 h s p l
+ seg3_on_d seg2_on_d seg1_on_d seg3_code2_on_d seg2_code2_on_d seg1_code2_on_d
+ seg3_code1_on_d seg2_code1_on_d seg1_code1_on_d seg3_code0_on_d seg2_code0_on_d seg1_code0_on_d
+ seg3_half_on_d seg2_half_on_d seg1_half_on_d] align
* d_cosim cannot take back a step that Icarus has run past; with its output
* delay longer than the largest step it never cuts an accepted step short,
* so the logic's outputs follow the clock edge by 0.25 us, not 1 ns
.model align d_cosim simulation="ivlng" sim_args=["$ROOT/build/align.vvp"] delay={1.25 * max_step}
adac [c4 c3 c2 c1 c0 h s p l
+ seg3_on_d seg2_on_d seg1_on_d seg3_code2_on_d seg2_code2_on_d seg1_code2_on_d
+ seg3_code1_on_d seg2_code1_on_d seg1_code1_on_d seg3_code0_on_d seg2_code0_on_d seg1_code0_on_d
+ seg3_half_on_d seg2_half_on_d seg1_half_on_d]
+ [code4 code3 code2_l code1_l code0_l half_l sel_l pol_l locked
+ seg3_on_l seg2_on_l seg1_on_l seg3_code2_on_l seg2_code2_on_l seg1_code2_on_l
+ seg3_code1_on_l seg2_code1_on_l seg1_code1_on_l seg3_code0_on_l seg2_code0_on_l seg1_code0_on_l
+ seg3_half_on_l seg2_half_on_l seg1_half_on_l] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise={logic_rise} t_fall={logic_fall}

* each line into the circuit through the logic's output resistance; code4
* and code3 reach it only through the decoded segment lines, and locked not at all
rc2 code2_l code2 {logic_r}
rc1 code1_l code1 {logic_r}
rc0 code0_l code0 {logic_r}
rh half_l half {logic_r}
rs sel_l sel {logic_r}
rp pol_l pol {logic_r}

* bank pieces of segments 1 to 3
rseg1_on seg1_on_l seg1_on {logic_r}
rseg1_code2_on seg1_code2_on_l seg1_code2_on {logic_r}
rseg1_code1_on seg1_code1_on_l seg1_code1_on {logic_r}
rseg1_code0_on seg1_code0_on_l seg1_code0_on {logic_r}
rseg1_half_on seg1_half_on_l seg1_half_on {logic_r}
rseg2_on seg2_on_l seg2_on {logic_r}
rseg2_code2_on seg2_code2_on_l seg2_code2_on {logic_r}
rseg2_code1_on seg2_code1_on_l seg2_code1_on {logic_r}
rseg2_code0_on seg2_code0_on_l seg2_code0_on {logic_r}
rseg2_half_on seg2_half_on_l seg2_half_on {logic_r}
rseg3_on seg3_on_l seg3_on {logic_r}
rseg3_code2_on seg3_code2_on_l seg3_code2_on {logic_r}
rseg3_code1_on seg3_code1_on_l seg3_code1_on {logic_r}
rseg3_code0_on seg3_code0_on_l seg3_code0_on {logic_r}
rseg3_half_on seg3_half_on_l seg3_half_on {logic_r}

xdut vdd 0 inp inn ref vout vmid cmp band1 band0 code2 code1 code0 half sel pol
+ seg1_on seg1_code2_on seg1_code1_on seg1_code0_on seg1_half_on
+ seg2_on seg2_code2_on seg2_code1_on seg2_code0_on seg2_half_on
+ seg3_on seg3_code2_on seg3_code1_on seg3_code0_on seg3_half_on foglid

.control
set num_threads=1
* ngspice drops trtol to 1 with XSPICE devices in the deck; 7 keeps the
* step count of the analog-only decks
set xtrtol=7
save v(src_p) v(src_n) v(xdut.drv_p) v(vdd) v(locked) v(vout) v(vmid) i(vdd)
save v(code4) v(code3) v(code2) v(code1) v(code0)

* reset state's drive phase, before the tone starts
let stop_time = tone_start - 50u
stop when time > $&stop_time
tran $&max_step 31.5m 0 $&max_step
if time[length(time) - 1] < stop_time
  echo "lockon: transient stopped before the tone started"
  quit 1
end
let threshold = v(vdd)[length(time) - 1] / 2
let read_from = tone_start - 0.6m
let lags = vector(10)
let reference = 0
let index = 0
while index < 10
  let fall_time = -1
  let rise_time = -1
  let count = index + 1
  meas tran fall_time when v(xdut.drv_p)=$&threshold fall=$&count td=$&read_from
  meas tran rise_time when v(xdut.drv_p)=$&threshold rise=1 td=$&fall_time
  if fall_time < read_from | rise_time < fall_time | rise_time > stop_time
    echo "lockon: no drive edges to read the start phase from"
    quit 1
  end

  * the tone's phase at the centre of the drive's low interval, less its peak
  let lag = 360 * freq * (fall_time + rise_time) / 2 - 90
  let lags[index] = lag - 360 * floor((lag - reference + 180) / 360)
  if index eq 0
    let reference = lags[0]
  end
  let index = index + 1
end
let drive_lag = mean(lags)
let start_wrapped = start_phase - 360 * floor((start_phase + 180) / 360)
let tone_deg = start_wrapped - drive_lag
let tone_rad = tone_deg * pi / 180
alter vtone_phase dc = $&tone_rad
delete all
resume
* cost of the run
rusage totiter traniter tranpoints accept rejected loadtime trantime
let last_time = time[length(time) - 1]
if last_time < 0.0314
  echo "lockon: transient stopped early"
  quit 1
end
echo "start_read_deg = $&drive_lag"
echo "tone_deg = $&tone_deg"

* start phase, reset state (code 1, I+), and the locked phase are read by the post script
let tone = v(src_p) - v(src_n)
let drv = v(xdut.drv_p)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata phase.dat tone drv supply

meas tran supply_level avg v(vdd) from=25.5m to=26.0m
let threshold = supply_level / 2
let output = v(vout) - v(vmid)
let code_value = (v(code4) gt threshold) * 16 + (v(code3) gt threshold) * 8 + (v(code2) gt threshold) * 4 + (v(code1) gt threshold) * 2 + (v(code0) gt threshold)
let lock_time = -1
let output_v = 1e9
let early_v = 1e9
let tone_v = 1e9
let supply_current = 1
let code_read = -1
meas tran lock_time when v(locked)=$&threshold rise=1
meas tran output_v avg output from=25.5m to=26.0m
* 2.5 ms after the final switch, short of the 4 ms that the reading waits
meas tran early_v avg output from=24.0m to=24.5m
* 5 ms (9 tau) after the drop, so under 0.1 mV of the locked output remains
meas tran tone_v avg output from=31.0m to=31.5m
meas tran supply_current avg i(vdd) from=25.5m to=26.0m
meas tran code_read find code_value at=26.0m
if lock_time < 0 | output_v > 1e6 | early_v > 1e6 | tone_v > 1e6 | supply_current > 0 | code_read < 0
  echo "lockon: a measurement failed"
  quit 1
end

let lock_ms = lock_time * 1e3
let output_mv = output_v * 1e3
let early_mv = early_v * 1e3
let tone_mv = tone_v * 1e3
let power_uw = -supply_current * supply_level * 1e6
let code = code_read
echo "lock_ms = $&lock_ms"
echo "output_mv = $&output_mv"
echo "early_mv = $&early_mv"
echo "tone_mv = $&tone_mv"
echo "power_uw = $&power_uw"
echo "code = $&code"

* waveforms for the datasheet's plot
wrdata lockon_wave.dat output code_value

* filter output just ahead of each clock edge, for the model's comparison
let edge = 1
while edge <= 10
  let edge_time = clock_delay + (edge - 1) * 2.5m - 0.5u
  let edge_v = 1e9
  meas tran edge_v find output at=$&edge_time
  if edge_v > 1e6
    echo "lockon: no filter output at clock edge $&edge"
    quit 1
  end
  let edge_mv = edge_v * 1e3
  echo "edge: $&edge $&edge_mv"
  let edge = edge + 1
end
.endc
.end
