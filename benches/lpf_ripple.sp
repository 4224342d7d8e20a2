lpf_ripple: filter output ripple with the tone in quadrature
.include spice/lpf.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 2u

* 2 mV tone at 90 deg after the amplifier-modulator: 200 mV peak differential times a square
vtone tone 0 dc 0 sin(0 1 20k)
vsquare square 0 pulse(1 -1 12.5u 50n 50n 24.95u 50u)
bsp sp 0 v = 0.47 + 0.1*v(tone)*v(square)
bsn sn 0 v = 0.47 - 0.1*v(tone)*v(square)
rsp sp outp 100k
rsn sn outn 100k

* vmid divider
rm1 vdd vmid 400k
rm2 vmid 0 400k

X1 vdd 0 outp outn vmid vout ibias lpf

* comparator prefilter stand-in, matched on both inputs
rload vout cmpin 2meg
cload cmpin 0 40p
rref vmid cmpref 2meg
cref cmpref 0 40p

.control
set num_threads=1
tran 0.1u 5m 0 0.1u
let ripple = v(vout) - v(vmid)
let vmax = -1
let vmin = 1
meas tran vmax max ripple from=4m to=5m
meas tran vmin min ripple from=4m to=5m
let filtered = v(cmpin) - v(cmpref)
let fmax = -1
let fmin = 1
meas tran fmax max filtered from=4m to=5m
meas tran fmin min filtered from=4m to=5m
let ripple_mv = 1000*(vmax - vmin)
let prefilter_ripple_mv = 1000*(fmax - fmin)
let center_mv = 500*(vmax + vmin)
if vmax > vmin & fmax > fmin
  echo "ripple_mv = $&ripple_mv"
  echo "prefilter_ripple_mv = $&prefilter_ripple_mv"
  echo "center_mv = $&center_mv"
else
  echo "ripple not measured"
  quit 1
end
.endc
.end
