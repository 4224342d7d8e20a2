fvf local loop phase margin, both halves opened together at the shift and gate ports
.include spice/lpf.spice

vsup vdd 0 {vdd}
vdrvp drv_p 0 0
vdrvn drv_n 0 {vdd}

xbias vdd 0 vmid ib_lpf ib_tps ib_cmp ib_amp bias
xtps ib_tps ib_tps 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

xamp vdd 0 inp inn outp outn drv_p drv_n ib_amp shift_p gate_p shift_n gate_n ampmod
xlpf vdd 0 outp outn vmid vout ib_lpf lpf

* injection at each break: a series voltage source and a shunt current source
vinjp shift_p gate_p dc 0 ac 0
vinjn shift_n gate_n dc 0 ac 0
iinjp 0 shift_p dc 0 ac 0
iinjn 0 shift_n dc 0 ac 0

vcm cm 0 0.35
rsp cm inp 10k
rsn cm inn 10k

.control
set num_threads=1
save shift_p gate_p vinjp#branch
let margins = vector(2)
let index = 0

* phase 180 drives the halves in antiphase (differential), 0 in phase (common mode)
foreach other 180 0
  alter vinjp acmag = 1
  alter vinjn acmag = 1
  alter vinjn acphase = $other
  ac dec 40 100 1g
  let tv = -v(shift_p) / v(gate_p)
  set voltage_plot = $curplot

  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter iinjp acmag = 1
  alter iinjn acmag = 1
  alter iinjn acphase = $other
  ac dec 40 100 1g
  let forward = i(vinjp)
  let ti = (1 - forward) / forward
  alter iinjp acmag = 0
  alter iinjn acmag = 0

  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac dc_gain find loop_mag at=100
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_at_crossover find loop_phase at=crossover
  let margins[index] = 180 + phase_at_crossover
  let gain_db = db(dc_gain)
  echo "drive phase $other: loop gain $&gain_db dB, crossover $&crossover Hz"
  let index = index + 1
end

let pm_dm_deg = margins[0]
let pm_cm_deg = margins[1]
let pm_deg = (pm_dm_deg + pm_cm_deg - abs(pm_dm_deg - pm_cm_deg)) / 2
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
