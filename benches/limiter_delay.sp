* limiter delay at 32 and 140 mV through the splitter, centre of the drive's low interval

.param f0 = 20k
.param amp = 0.05

vsup vdd 0 {vdd}
vgnd vss 0 0
vref tps_out 0 dc {0.6*vdd} sin({0.6*vdd} {amp} {f0})
vsel sel 0 0
vpol pol 0 0

xsplit vdd vss tps_out sel split_i split_q lim_in splitter
xlim vdd vss lim_in pol drv_p drv_n limiter

* switch gates of the amplifier-modulator and their wire
cp drv_p 0 70f
cn drv_n 0 70f

.control
set num_threads=1
let period = 1/20k
let t_end = 16*period
let t_window = 12*period
let target = vector(2)
let target[0] = 0.032
let target[1] = 0.140
let delay = vector(2)
let amplitude = vector(2)
let drive = 0.05
let i = 0
while i < 2
  let gain = -1
  alterparam amp = $&drive
  reset
  tran 50n $&t_end $&t_window 50n
  meas tran in_max max v(lim_in) from=$&t_window to=$&t_end
  meas tran in_min min v(lim_in) from=$&t_window to=$&t_end
  let gain = (in_max - in_min)/2/drive
  if gain <= 0
    echo "error: no swing at the limiter input"
    quit 1
  end
  let drive = target[i]/gain
  alterparam amp = $&drive
  reset
  let t_cross = -1
  let t_cross_down = -1
  let t_fall = -1
  let t_rise = -1
  tran 50n $&t_end $&t_window 50n
  meas tran in_max max v(lim_in) from=$&t_window to=$&t_end
  meas tran in_min min v(lim_in) from=$&t_window to=$&t_end
  meas tran in_mean avg v(lim_in) from=$&t_window to=$&t_end
  let t_from = t_window + 0.5*period
  meas tran t_cross when v(lim_in)=$&in_mean rise=1 from=$&t_from
  let t_search = t_cross - 0.25*period
  meas tran supply avg v(vdd) from=$&t_window to=$&t_end
  let half = supply/2
  meas tran t_cross_down when v(lim_in)=$&in_mean fall=1 from=$&t_cross
  meas tran t_fall when v(drv_p)=$&half fall=1 from=$&t_search
  meas tran t_rise when v(drv_p)=$&half rise=1 from=$&t_fall
  if t_cross < 0 or t_cross_down < 0 or t_fall < 0 or t_rise < 0
    echo "error: crossing not found"
    quit 1
  end

  * the drivers switch at a low trip point for make-before-break, so their
  * edges move apart with the input's slope; the delay is that of the centre
  * of the low interval, as in the phase error
  let amplitude[i] = (in_max - in_min)/2
  let delay[i] = (t_fall + t_rise - t_cross - t_cross_down)/2
  let i = i + 1
end
let a32 = amplitude[0]*1000
let a140 = amplitude[1]*1000
let d32 = delay[0]*1e9
let d140 = delay[1]*1e9
let skew = d32 - d140
echo "amplitude_32_mv = $&a32"
echo "amplitude_140_mv = $&a140"
echo "delay_32_ns = $&d32"
echo "delay_140_ns = $&d140"
echo "skew_ns = $&skew"
.endc
.end
