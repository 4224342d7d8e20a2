Foglid
======

Foglid is a pilot-tone lock-in detector for the monitor photodiode of an
optical transceiver, on IHP SG13G2 with 1.2 V sg13_lv devices only. It
recovers a 100 uV tone between 10 and 30 kHz, aligns its own reference phase
with two quadrant tests and a 5-bit successive-approximation search, and
draws under 450 uW from one supply of 1.08 to 1.32 V. The amplifier is a
flipped-voltage-follower (FVF) transconductor whose output cascodes are the
demodulator switches, so the tone is amplified and demodulated in one stage.

```
 inp,inn ──► ampmod ──outp,outn──► lpf ──vout──► comparator ──cmp──► align (SV) ──► code[4:0] half
  (10 kOhm)    ▲  FVF gm, R_L/R_x       G=2, 300 Hz      ▲ RC prefilter, hysteresis     sel pol locked
               │  cascodes = switches                    vmid (rhigh divider) ──► lpf reference
               │ drv_p,drv_n
 ref ──► tps (all-pass, cap bank, R bank by band) ──► splitter (RC-CR, I and Q) ──► select ──► limiter ──► drv_p, drv_n
 (DC)     opamp_tps                                    rhigh + cap_cmim              sel        pair picks pol, two self-biased chains
 bias: current reference (self-biased, start-up) ──► every block
```

## Results

Every figure below is from the schematic (xschem netlists with estimated
wire loads, no extraction) at typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
0 C) and fast (ff, 1.32 V, 85 C), and is taken from the last `.ci/run` on a
clean clone, whose `signoff run` simulated every bench at the three corners
and the lock-on with four mismatch seeds at each. The rows that are not met,
and the parts not built yet, are listed in `signoff/pending`.

| Row | Figure at typical | Limit | Bench | Other corners |
|---|---|---|---|---|
| Lock-on residual phase (lock_tt) | 1.505 deg | within +/-8 deg | `lockon` | 0.65 deg (slow), 0.36 deg (fast) |
| Lock-on residual phase, four mismatch seeds (lock_on) | 1.601 to 1.979 deg | within +/-8 deg | `lockon` | 0.702 to 7.411 deg (slow: seeds 3 and 4 end at code 3, the others at code 2), 0.380 to 3.590 deg (fast) |
| Filter output after lock-on | 274.0 mV | 212 to 303 mV | `lockon` | 333.4 mV (slow, over the limit; 326.0 to 340.8 mV with the mismatch seeds), 246.8 mV (fast) |
| Tone after the drop to 100 uV | 12.66 mV | (12.7 mV nominal, no row) | `lockon` | |
| Analog power | 204.2 uW | at most 450 uW | `lockon` | |
| Drive edges in 10 ms, both polarities | 421 to 422 | at least 400 | `tone_path` | 419 to 422 at slow, 421 to 422 at fast, four mismatch seeds each |
| Filter output with the drive held in phase | 273.9 mV, `cmp` high | 212 to 303 mV | `held_drive` | typical only |
| Modulator gain, switches held | 40.7 dB | 38.5 to 41.5 dB | `ampmod_ac` | 42.5 dB (slow), 39.9 dB (fast) |
| Input-referred noise at 20 kHz | 24.3 nV/rtHz | at most 25 | `ampmod_noise` | 23.9 (slow), 25.5 (fast) |
| Shifter reach, code 31 against 0 | 108.6 deg | at least 95 deg | `tps_reach` | 117.3 deg (slow), 98.6 deg (fast) |
| Shifter reach at the upper band edges | 128.2 deg | at least 95 deg | `tps_reach` | 135.0 deg (slow), 119.8 deg (fast) |
| Filter op-amp phase margin | 78.1 deg | at least 55 deg | `lpf_loop` | 82.5 deg (slow), 72.8 deg (fast) |
| Shifter op-amp phase margin | 83.1 deg | at least 55 deg | `tps_loop` | 86.5 deg (slow), 78.6 deg (fast) |
| FVF loop phase margin, lower of differential and common mode | 55.3 deg | at least 45 deg | `fvf_loop` | 66.6 deg (slow), 51.4 deg (fast) |
| Bias start-up from the start of the supply ramp | 6.5 us | at most 250 us | `startup` | 8.1 us (slow), 5.1 us (fast) |
| Limiter start-up from the start of the supply ramp | 153 us | at most 250 us | `startup` | 207 us (slow), 98 us (fast) |
| P1 and P2 V_SD at 0.28 and 0.43 V input common mode | 308 and 158 mV | at least 100 mV | `ampmod_op` | 131 and 4 mV (slow), 413 and 352 mV (fast) |
| Limiter delay skew of the drive's centre, 32 against 140 mV | 40.7 ns | within +/-69 ns | `limiter_delay` | 47.5 ns (slow), 36.4 ns (fast) |
| Comparator hysteresis and offset | 5.06 mV, -0.018 mV | 3 to 7 mV, within +/-1 mV | `comparator_dc` | 4.68 mV (slow), 5.54 mV (fast) |
| Ripple behind the comparator's prefilter, 2 mV in quadrature | 0.25 mV | at most 2 mV | `lpf_ripple` | 0.23 mV (slow), 0.63 mV (fast) |

Of the whole-circuit runs of that `.ci/run`, 15 of 15 lock-on runs (three
corners, each nominal and with four mismatch seeds), 12 of 12 `tone_path`
runs (three corners, four mismatch seeds each), 1 of 1 `held_drive` run and
3 of 3 `startup` runs reached their end; none was retried, and none printed
a co-simulation error. The modulator's cascode sources and outputs now carry
MIM capacitors, which keep Newton's iterates near the rails at each switch
edge; before them one lock-on run at slow stopped at 22.69 ms (design
notes). Those capacitors are kit devices with their own mismatch draws,
which changes every later draw of a seed, so the mismatch figures come from
new samples. At slow, seeds 3 and 4 end one code higher than the nominal
run, 7.41 deg from the tone: within the limit of 8 deg, over the 5 deg of
the stretch row lock_on_stretch (listed in `signoff/pending`); the offsets
behind that are still to be analysed (design notes). The filter output at
slow is over its limit because the gain is 42.5 dB there (the FVF feedback
PMOS in triode, design review R15). The model, the logic's bench and flow,
and the drawn core are not built yet.

## Use

    make lockon    # whole circuit, lock-on at typical, prints its figures
    make test      # own tests, then signoff run on each configuration, then the pending list

`make` builds the netlists from `xschem/` into `build/` and the alignment
logic for Icarus. The project needs ngspice 45 with its XSPICE code models
(d_cosim with `ivlng.so`), Icarus Verilog, xschem, tclsh, make and the IHP
SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command
installed on the machine: only its last line, `SIGNOFF PASS`, is a sign-off.
`.ci/run` installs what is missing and runs `make test` from a clean build.

## Run times

The whole-circuit decks share `benches/transient.inc`: gear, reltol 1e-3 and
a largest step of 0.2 us, chosen by the number of `tone_path` runs that
finish over the corners and seeds (design notes). A lock-on run of 30 ms
took 18 to 24 min of wall time on one thread in the last `.ci/run` (17.7
to 22.7 min at fast, 19.5 to 24.1 min at slow, 18.8 to 23.7 min at
typical), read from the times of each run's deck and log, over the 2.5 min
target of the plan. A `tone_path` run took 5 to 8 min, `held_drive` 3 min
and a `startup` run under 1 min. That `.ci/run`, on a fresh clone with an
empty HOME and 8 cores, took 53 min of wall time (3181 s), over the 30 min
that CI aims at. It ended in SIGNOFF OPEN: all that failed is listed in
`signoff/pending`. It had no copy of the lock beside it, so its lock check
was N/A; the `.ci/run` before it, with the lock beside it, passed the lock
check, ended in SIGNOFF OPEN in 50 min and gave the same figures (identical
values). A `.ci/run` before those two, on the modulator's capacitors alone,
gave the same figures too and ended in SIGNOFF FAIL for one reason alone:
three pending rows (model_tt, model_slow and model_fast, stretch rows that
signoff prints as not measured) had no failure under them. They were then
removed from `signoff/pending`; the `model` entry there still lists the
model.

## Runs outside CI

These runs were made once on the same design and decks as the last
`.ci/run`, on the schematic (no extraction), except where a row says
otherwise, and their results are recorded here.

| Run | Result |
|---|---|
| `make lockon-phases`: lock-on at typical with the first clock edge at 0.5 and 0.5125 ms (design review R3) | both end at code 7, with residual phases of 1.505 and 1.508 deg; 17 min each, side by side |
| `make lockon-read`: the locked output at slow 2.5 and 4 ms after the final switch (design review R10) | 317.7 and 333.4 mV, read from the slow lock-on run of the `.ci/run`, which is the same deck at the same corner |
| Lock-on at typical with the kit's tolerances (gear, reltol 1e-4, default vntol and abstol) against the chosen setting | 1.544 deg against 1.505 deg, 0.04 deg apart; code 7 and 274.0 mV in both. The run with the kit's tolerances took 26 min of wall time, beside the `make lockon-phases` runs |
| Lock-on at fast with mismatch seed 4, by hand from the deck that `signoff run` writes, to check the co-simulation's output delay (design notes) | reached 30 ms without a co-simulation error; code 19, 0.617 deg by `tools/phase.tcl`. Run on the design before the modulator's capacitors |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply, analog and logic |
| inp, inn | input | common mode 0.35 V | tone input, PMOS gates, DC coupled, driven through 10 kOhm each |
| ref | input | 0.6 VDD, sine of 0.1 to 0.15 V | reference at the tone frequency, DC coupled into the all-pass |
| clk | input | CMOS, 400 Hz | alignment clock |
| rst_n | input | CMOS, active low | starts the alignment sequence on release |
| band[1:0] | input | CMOS, static | 01 for tones from 10 to below 20 kHz, 10 from 20 to below 30 kHz, 11 for 30 kHz |
| vout | output | vmid + G x demodulated mean | filter output, G = 2 |
| vmid | output | VDD/2 | reference for vout, read vout - vmid |
| locked | output | CMOS | asserted at the end of the alignment |

Each band serves from its own frequency up to the next band's, because the
all-pass reach grows as the tone rises above the band's frequency and shrinks
below it. Alignment needs a tone of at least 2 mV at the inputs. With a
smaller tone the comparator's offset and hysteresis move the zero of the
search by tens of degrees, and `locked` is then asserted on a wrong phase.
`locked` is valid only after an alignment on at least 2 mV, and a 100 uV tone
is read after such an alignment without a new one.

The signs hold for the whole design, the benches and the model. A rising inp
raises the inp-side FVF current. While `drv_p` is low its PMOS cascodes pass
the inp-side current to outp, and vout - vmid is twice the mean of outp -
outn. `cmp` is high while vout is above vmid. At lock, vout - vmid is
positive.

## Alignment

Each rising clk edge first samples `cmp`, which shows the state applied at an
earlier edge, and then applies the next state. The release of `rst_n` is
synchronised by one register, so the first edge after release only waits and
the reset state settles for at least one full period before it is tested.

| Edge | Samples | Then applies |
|---|---|---|
| reset | | code 1, half 0, sel I, pol +, locked 0 |
| 1 | (waits) | |
| 2 | q1 = cmp at (I, +) | sel Q |
| 3 | q2 = cmp at (Q, +) | the search output from (q1, q2), code 10000 |
| 4 | (waits, the first trial settles) | |
| 5 to 9 | one SAR bit each | keep or clear the bit, try the next |
| 9 | (last bit) | final code, half 1, the lock output, locked 1 |

From (q1, q2) the search runs on I+ for (1, 1), Q+ for (0, 1), I- for (0, 0)
and Q- for (1, 0). The lock output is the search output's neighbour 90 deg
away whose output is positive: Q+, I-, Q- and I+ in the same order.
Alignment takes nine clocks (22.5 ms) from the first edge after release.

## Limiter

The selected splitter output reaches one gate of an NMOS pair through 4 pF,
and the other gate sits at half the supply. The pair is degenerated by
100 kOhm on each side, so it stays linear up to the largest limiter input of
140 mV and no clipped signal meets a high-pass. `pol` picks which of the
pair's two drains feeds which of two identical chains. Each chain is a
4 pF coupling capacitor, a self-biased inverter biased from a replica through
5 MOhm, and a driver with a trip point below mid-supply, so the switch that
turns on does so before the other turns off. Each drive node carries 1 pF.
The chains have no stacked gate, latch or delay loop, which keeps the Newton
iterations of long transients bounded at each tone-rate edge (see the design
notes). The pair's offset and the drivers' trip point move the duty cycle,
not the centre of the drive's low interval, which is what the phase error is
read on.

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: ampmod, bias, opamp, opamp_tps, tps_bank, splitter, limiter, comparator |
| `spice/` | levels above the leaves: lpf, tps and the top `foglid` |
| `rtl/align.sv` | alignment logic |
| `benches/` | ngspice decks, one for each row |
| `benches/transient.inc` | method, tolerances and largest step of the whole-circuit decks |
| `tools/phase.tcl` | phase of drv_p against the tone, from a transient |
| `tools/edges.tcl` | drive edges counted in a transient |
| `tools/wrdata.tcl` | reading of ngspice's wrdata output, shared by both |
| `tests/` | tests of the measurement and the logic, planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
