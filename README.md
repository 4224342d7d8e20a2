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

The amplifier-modulator core is drawn, and every row that simulates it
runs the project's own netlist of that layout (`layout/extract.tcl`:
Magic's extraction with each device's fingers merged, Magic's
capacitance, the wire resistance of R_x's and R_L's connections and the
input pair's n-wells); the other blocks are simulated from their xschem
netlists. Figures marked "extracted" come from those runs. The figures
below are from the `.ci/run` on a clean clone of commit fb30862,
whose `signoff run` simulated every bench at typical (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 85 C), and the lock-on, the
tone path and the output offset with four mismatch seeds at each. The
rows that are not met, and the parts not built yet, are listed in
`signoff/pending`.

| Row | Figure at typical | Limit | Bench | Other corners |
|---|---|---|---|---|
| Lock-on residual phase (lock_tt), extracted | 1.454 deg, code 10 | within +/-8 deg | `lockon` | 3.502 deg, code 9 (slow), 1.720 deg, code 12 (fast) |
| Lock-on residual phase, four mismatch seeds (lock_on), extracted | 5.082, 5.466, 1.377, 1.579 deg, codes 11, 11, 10, 10 | within +/-8 deg (stretch 5 deg, missed by seeds 1 and 2 at typical) | `lockon` | 3.583, 3.794, 3.372, -0.758 deg, codes 9, 9, 9, 8 (slow); 1.534 to 2.194 deg, code 12 each (fast) |
| Start phase, reset state's drive against the tone (start_phase), extracted | -122.02 deg | -122 +/- 1 deg | `lockon` | -121.94 to -122.04 deg over every corner and seed |
| Filter output after lock-on (locked_output), extracted | 254.9 mV | 212 to 303 mV | `lockon` | 259.1 mV (slow), 228.9 mV (fast); 219.7 to 259.5 mV with the seeds (the row judges the nominal runs) |
| Tone after the drop to 100 uV, extracted | 12.67 mV | (12.7 mV nominal at this gain, no row) | `lockon` | 13.05 mV (slow), 11.59 mV (fast); 8.43 to 14.21 mV with the seeds |
| Analog power, extracted | 204.1 uW | at most 450 uW | `lockon` | |
| Model less transistors (extracted), filter output at the search trials' clock edges, largest | -0.10 mV | within +/-4.6 mV | `lockon` (nominal runs) | 0.46 mV (slow), -0.84 mV (fast) |
| Drive edges in 10 ms, both polarities, extracted | 421 to 422 | at least 400 | `tone_path` | 419 to 422 (slow), 420 to 421 (fast), four mismatch seeds each |
| Filter output offset, drive running and no tone (output_offset), extracted | -1.16 to 0.95 mV | within +/-3 mV | `output_offset` | -1.11 to 0.69 mV (slow), -0.40 to 1.44 mV (fast), four seeds each |
| Ripple behind the comparator's prefilter, drive running and no tone, extracted | 0.02 to 0.11 mV | at most 2 mV | `output_offset` | 0.02 to 0.08 mV (slow), 0.03 to 0.27 mV (fast) |
| Filter output with the drive held in phase, extracted | 254.9 mV, `cmp` high, drive 0.01 deg from the tone | 212 to 303 mV | `held_drive` | typical only |
| Modulator gain, switches held, 10 to 30 kHz, extracted | 40.07 to 40.08 dB | 38.5 to 41.5 dB | `ampmod_ac` | 40.28 to 40.29 dB (slow), 39.15 to 39.16 dB (fast) |
| Gain of the core alone, bias cell and filter load, extracted (`signoff/ampmod.toml`) | 40.07 to 40.08 dB | 38.5 to 41.5 dB | `ampmod_core` | 40.27 to 40.28 dB (slow), 39.16 dB (fast) |
| Input-referred noise at 20 kHz, extracted | 17.0 nV/rtHz | at most 25 | `ampmod_noise` | 17.0 (slow), 18.0 (fast) |
| P1, P2 and P3 V_SD, lowest, at 0.28, 0.35 and 0.43 V input common mode, extracted | 315, 385, 433 mV | at least 100 mV | `ampmod_op` | 404, 334, 254 mV (slow), 138, 208, 288 mV (fast) |
| Shifter reach, code 31 against 0, schematic | 108.1 deg | at least 95 deg | `tps_reach` | 116.7 deg (slow), 98.2 deg (fast) |
| Shifter reach at the upper band edges, schematic | 127.5 deg | at least 95 deg | `tps_reach` | 134.1 deg (slow), 119.2 deg (fast) |
| Largest and smallest phase step between adjacent codes, schematic | 4.44, 2.75 deg | at most 5, at least 0.5 deg | `tps_reach` | 4.42, 2.53 deg (slow), 4.36, 2.80 deg (fast) |
| Shifter transient over codes that cross segments against its AC phase (tps_sequence), schematic | 0.018 deg | at most 0.2 deg | `tps_sequence` | 0.052 deg (slow), 0.045 deg (fast) |
| Filter op-amp phase margin, schematic | 69.0 deg | at least 55 deg | `lpf_loop` | 72.9 deg (slow), 63.5 deg (fast) |
| Shifter op-amp phase margin, schematic | 87.8 deg | at least 55 deg | `tps_loop` | 90.8 deg (slow), 83.6 deg (fast) |
| FVF loop phase margin, lower of differential and common mode, extracted | 55.9 deg | at least 45 deg | `fvf_loop` | 58.7 deg (slow), 51.1 deg (fast) |
| Bias start-up from the start of the supply ramp, extracted | 6.5 us | at most 250 us | `startup` | 8.1 us (slow), 5.1 us (fast) |
| Limiter start-up from the start of the supply ramp, extracted | 153 us | at most 250 us | `startup` | 207 us (slow), 98 us (fast) |
| Limiter delay skew of the drive's centre, 32 against 140 mV, schematic | 40.7 ns | within +/-69 ns | `limiter_delay` | 47.5 ns (slow), 36.4 ns (fast) |
| Comparator hysteresis and offset, schematic | 5.23 mV, -0.005 mV | 3 to 7 mV, within +/-1 mV | `comparator_dc` | 4.85 mV (slow), 5.67 mV (fast) |
| Ripple behind the comparator's prefilter, 2 mV in quadrature, extracted | 0.24 mV | at most 2 mV | `lpf_ripple` | 0.16 mV (slow), 0.59 mV (fast) |
| Drawn area of the ampmod core (`signoff/ampmod.toml`) | 133,016 um2 | at most 160,000 um2 | | DRC clean, LVS match |
| Model: rejection, 100 uV in phase plus 2 mV at 14 kHz, against G x 2 A v_in / pi | -0.82 % | within +/-5 % | `model` | -1.88 % (slow), +0.47 % (fast) |
| Model: lock-on residual phase from 238 deg (model_tt, model_slow, model_fast) | 1.692 deg | within 2 deg of lock_tt, lock_slow, lock_fast | `model` | 3.498 deg (slow), 2.070 deg (fast) |
| Logic bench around the model, failed checks; reset test, unknown output bits | 0; 0 | 0; 0 | `logic` | no corner |
| Stock OpenROAD flow for align: worst setup and hold slack, 5% derate; violations | 77.535 and 0.183 ns; 0 | at least 0; 0 | `flow` | its own slow and fast Liberty corners |

In that run 15 of 15 lock-on runs, 1 of 1 `held_drive` run and 3 of 3
`startup` runs reached their end, and so did 12 of 12 `tone_path` and 12
of 12 `output_offset` runs; none was retried. The nominal lock-on runs
also ran the model at their corner and compared the filter output at each
clock edge (row model_edge_difference). Each lock-on run starts with the
reset state's drive 238 deg behind the tone, read within the run before
the tone starts (design review R18). The residual phase is mostly
systematic: the lock aligns the drive with the amplified tone, which lags
the drive's centre by 2.5 to 2.9 deg, and the half step leaves up to
2.3 deg of quantisation (`doc/corners.rst`). The last search decision
can sit within the comparator's hysteresis: at typical the filter output
at that edge read 1.09 and -0.77 mV with seeds 1 and 2, which end on
code 11, over the stretch row of 5 deg, while the nominal run and seeds
3 and 4 end on code 10; at slow seed 4 (3.95 mV) ends on code 8 and
seed 3 (3.63 mV) on code 9, like the rest (`signoff/pending`). The
model's agreement goals read 0.238, 0.004 and 0.350 deg at typical, slow
and fast,
and the four faults of `signoff/foglid.toml` and the three of
`signoff/ampmod.toml` were caught. For `tone_path` and `output_offset`
signoff notes that an operating point converged only by ngspice's
transient fallback; those runs were traced to mismatch draws whose
iterates run away through the shifter's op-amp, and the fallback now runs
1 ms so that every node reaches its DC level (design notes, operating
point by the transient fallback).

## Use

    make lockon        # whole circuit, lock-on at typical, prints its figures
    make model         # real-number model of the loop, build/model.vvp
    tclsh tools/logic.tcl  # the logic's bench around the model and its reset test (bench logic)
    make test          # own tests, then signoff run on each configuration, then the pending list
    make lockon-sweep CORNER=slow  # lock-on at one corner (default tt) from twelve start phases (outside CI)
    make crossings     # each block's short benches at the crossings of the ranges (outside CI)
    make flow          # stock OpenROAD flow for align, prints its slack and routing figures
    make model-sweep CORNER=slow  # the model's lock-on from every degree of start phase (outside CI)
    make model-interferers CORNER=slow  # the model's rejection case over interferers (outside CI)
    make plots         # the plots in doc/ from their own runs (ImageMagick, outside CI)

`make` builds the netlists from `xschem/` into `build/`, the GDS of the
ampmod core and the alignment logic for Icarus. The project needs ngspice 45 with its XSPICE code models
(d_cosim with `ivlng.so`), Icarus Verilog, xschem, Magic, a Python with
KLayout's module (`$PYTHON_EXE`), tclsh, make and the IHP SG13G2 kit under
`$PDK_ROOT`. The logic flow needs OpenROAD, Yosys and KLayout on the path
and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`). It also needs `signoff`, the sign-off command
installed on the machine: only its last line, `SIGNOFF PASS`, is a sign-off.
`.ci/run` installs what is missing and runs `make test` from a clean build.

## Run times

The whole-circuit decks share `benches/transient.inc`: gear, reltol 1e-3 and
a largest step of 0.4 us. With 0.5 us the clean-clone `.ci/run` of
7da0794 took 23.6 min of wall time and 154.4 min of CPU time (153.3 user,
1.1 system, from `/usr/bin/time`), but the lock-on at slow with seed 3
stopped where both drives were high together (`signoff/pending`), so
that run failed; at 0.4 us that run reaches its end (design notes, both
drives high at slow with seed 3).

The last `.ci/run`, of 302126d (the circuits of fb30862, with comments
and documentation after it), ran on a fresh clone in a temporary folder
with an empty HOME, CI=true and 8 cores, where no lock stood beside it,
so its lock check printed N/A. It took 25.1 min of wall time (1506 s) and
171.5 min of CPU time (170.0 min user and 1.5 min system of the processes
it waited for, from the script's `times`), inside the 50 min and the
250 CPU-min that the project holds itself to and over the 30 min that CI
aims at; a machine of 2 cores would need at least 86 min. Of its 43
whole-circuit runs all 43 reached their end (15 lock-on, 12 `tone_path`,
12 `output_offset`, 1 `held_drive` and 3 `startup` runs); none was
retried. It exited 0 with SIGNOFF PASS for both configurations, and its
lock-on figures differ from those of fb30862 below in the second or
third digit (typical without mismatch: 1.502 against 1.454 deg, code 10
in both; the worst seeded run 5.447 against 5.466 deg).

The `.ci/run` of fb30862, on a fresh clone beside the specification's
lock, with an empty HOME and 8 cores, took 25.4 min of wall time
(1523 s) and 172.9 min of CPU time (171.6 min user and 1.3 min system of
the processes it waited for, from the script's `times`). That is inside
the 50 min of wall time and the 250 min of CPU time that the project
holds itself to, a machine of 2 cores would need about 90 min, and it is
over the 30 min that CI aims at on 8 cores. It ran every bench, the
model, logic and flow benches among them, and exited 0 with SIGNOFF PASS
for `signoff/ampmod.toml` and for `signoff/foglid.toml`, the lock check
passing in both; what is not met is listed in `signoff/pending`. Side by
side, eight at a time, a lock-on deck of 31.5 ms took 5.7 to 7.9 min of
wall time (5.7 to 6.0 min at fast, 6.1 to 7.9 min at slow, 6.0 to
7.0 min at typical), read from the times of each run's deck and log, with
290,961 to 406,125 Newton iterations; a `tone_path` run took 1.8 to
2.4 min, an `output_offset` run 1.1 to 1.4 min, `held_drive` 52 s and a
`startup` run 11 s. The lock-on alone (`make lockon`, typical without
mismatch, nothing else running on the machine) took 5.6 min for its deck
(337 s, 302,207 iterations, 268 s of them loading the matrix) and
7.0 min with its characterisation decks and the model (417 s of CPU
time). A second clean-clone `.ci/run`, of a301e51 (the same circuits,
with more of this documentation), took 24.6 min of wall time (1473 s)
and 167.0 min of CPU time (165.8 user, 1.2 system) and exited 0 with
SIGNOFF PASS for both configurations; its lock-on figures differ from
those of fb30862 in the second or third digit (typical with seed 1:
5.179 against 5.082 deg, still on code 11), a spread between two builds
that was not traced. The `.ci/run` of 7ed0103, at 0.2 us, took 51.5 min of wall time;
its CPU time was not recorded. A `.ci/run` of 6713e30, the comparator
without its two capacitors at 0.4 us, stopped the lock-on at typical with
seed 3 in the comparator's flip and was ended unfinished, so the
capacitors stay (design notes, comparator's flip within one step).

The logic's lines reach the circuit from their XSPICE bridges, each
through the output resistance of a kit sg13g2_buf_1 at 1.2 V (1.7 kOhm, or
1 kOhm for a line held low) with that buffer's edge of about 0.1 ns
(`benches/logic_out.inc`); clock and reset go straight into the logic's
bridge, and only the comparator's output keeps its kit buffer, as its load.
That took 104 MOSFET instances out of the lock-on deck: run side by side
at typical on Magic's extracted core (`signoff sim`, 0.2 us), the deck read
1.484 against 1.481 deg on code 10, 265.46 mV and 204.19 uW in both, with
456,496 against 458,001 iterations, 1,134 against 1,502 s of matrix load
and 27 against 46 min of wall time. Each whole-circuit
bench prints ngspice's `rusage` after its transient (iterations, time
points, matrix load time and analysis time) as ngspice's own lines, which
no row judges.

## Runs outside CI

These runs were made once, outside CI, and their results are recorded
here; each says which view it ran.

| Run | Result |
|---|---|
| `make lockon-bank`: lock-on at slow from 132 deg, extracted core, redrawn bank (design review R19) | reached its end: code 13, 3.55 deg, 265.0 mV |
| `make lockon-sweep CORNER=slow`: lock-on at slow from 15 to 345 deg behind the tone in steps of 30 deg, extracted core | 12 of 12 reached their end: codes 19, 12 and 5 repeating every 90 deg, residual phase 0.21 to 3.88 deg, locked output 264.9 to 265.1 mV, tone reading 13.30 to 13.46 mV (`doc/corners.rst`); about 25 min each, two side by side beside six other runs |
| The lock-on row's fifteen runs through the bench `lockon` with a largest step of 0.5 us, then of 0.4 us, on the project's extracted core with the logic's lines from their bridges | at 0.5 us 14 of 15 reached their end and typical with seed 2 stopped at 22.07 ms in the comparator's flip; at 0.4 us the twelve seeded runs reached their end and `tone_path` at slow with seed 4 stopped at 6.30 ms in the same flip, so the decks kept 0.2 us then, before the comparator's two capacitors (design notes) |
| The lock-on row's fifteen runs at a largest step of 0.2 us with the comparator's two capacitors, extracted core (`signoff sim signoff/foglid.toml lockon --corner tt`, then `slow` and `fast`, `--samples 4 --at max_step=0.2u`) | 15 of 15 reached their end; typical with seed 1 ended on code 11 at 5.158 deg, over the stretch row, and slow with seed 4 on code 8 at -0.836 deg; each run's code and residual in the design notes |
| The lock-on at typical with seed 2, extracted core, on the design before the n load string's redraw, at largest steps of 0.5, 0.7, 1 and 2 us, with and without the comparator's two capacitors (ngspice on the run folder's deck) | every run ended on code 10 but the one without the capacitors at 2 us, which stopped at 8.209 ms in the modulator (design notes) |
| The lock-on at typical without mismatch and with seeds 1 and 2, at 0.4 us, extracted core, the comparator without its two capacitors (`signoff sim`) | code 10 each, at 1.484, 1.394 and 1.503 deg, where with the capacitors seeds 1 and 2 end on code 11 (design notes) |
| The lock-on at slow with seed 3 that stopped at 0.5 us in the clean-clone `.ci/run` of 7da0794, again at 0.3 and 0.4 us on the same run folder (extracted core) | both reached their end on code 9, with 451,760 and 406,912 iterations (design notes) |
| The lock-on at slow without mismatch and with four seeds, each drive the NOR of its chain and the inverse of the other chain (`xschem/limiter.sch`), extracted core | the four seeded runs stopped, at 1.98 to 21.56 ms, and the nominal run ended on code 9 at 4.242 deg, so the limiter keeps its drivers (design notes) |
| Copies of `tone_path` and `lockon` that run only the operating point, at every corner and seed | Newton and gmin stepping fail at slow with seed 4 in both, and ngspice's transient fallback of 10 us left the limiter's bias nodes off their DC level; with 1 ms they reach it (design notes) |
| The five lock-on runs at slow (nominal and four seeds) with a largest step of 0.5 us, extracted core | four reached their end, the nominal run stopped at 21.18 ms, seed 2 ended on code 9 against code 8 at 0.2 us (design notes) |
| `fvf_loop` and `ampmod_ac` at fast, extracted core, with and without 203 fF of n-well junction on each of xp and xn (design review R22) | common-mode margin 59.81 against 58.12 deg, differential 80.73 deg both, gain 39.506 dB both (design notes) |
| `output_offset` at typical with 12 seeds, schematic and extracted core | sigma 1.49 mV on the schematic (-1.83 to 2.92 mV, none outside 3 mV) against 2.54 mV with the extracted core (-5.52 to 2.79 mV, two outside); the wider spread is not analysed (`doc/corners.rst`) |
| `make crossings`: each block's short benches at ss, 1.08 V, 0 C with best-case passives, at ff, 1.08 V, 85 C, and at ff, 1.32 V, 85 C with worst-case passives, with the extracted ampmod core | every block works; the noise reads 23.6 nV/rtHz at the last crossing against 25 (25.27 before the input pair was widened); the table is in `doc/corners.rst` |
| `held_drive` at three tone phases 90 deg apart at each corner, on the schematic, with the previous shifter bank and filter op-amp | the demodulated tone lags the drive's low centre by 2.36, 2.20 and 2.57 deg at typical, slow and fast (`doc/corners.rst`) |
| `make lockon-sweep`: lock-on at typical from 15 to 345 deg behind the tone in steps of 30 deg, on the schematic before the bank's redraw | 12 of 12 reached their end; residual phase 2.18 to 4.50 deg, codes 23, 14 and 6 repeating every 90 deg (`doc/corners.rst`); 12 to 13 min each, seven side by side |
| `make lockon-settling`: lock-on at slow from 120 deg, the search on Q+ with its zero at code 16 (design review R7), on the schematic before the bank's redraw | code 16, 2.952 deg, 265.0 mV. Of the runs from 30, 36, 42, 126 and 132 deg made to find that case, the one from 132 deg stopped at 17.0 ms with "timestep too small", which the bank's redraw mended (first row) |
| Lock-on at typical with the first clock edge at 2.0125 ms, a quarter of the tone period after the CI run's 2.0 ms (design review R3, `make lockon-phases`), on the schematic | code 10 and 1.427 deg, as in the CI run of that design |

The lock-on with the kit's tolerances (reltol 1e-4) was made on the design
before the modulator's and the shifter's redraw and has not been run again.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply, analog and logic |
| inp, inn | input | common mode 0.35 V | tone input, PMOS gates, DC coupled, driven through 10 kOhm each |
| ref | input | 0.6 VDD, sine of 0.1 to 0.15 V | reference at the tone frequency, DC coupled into the all-pass; the lock-on figures were taken with `ref` driven through 1 kOhm, and a larger source resistance adds lag in the shifter and moves the residual phase |
| clk | input | CMOS, 400 Hz | alignment clock |
| rst_n | input | CMOS, active low | starts the alignment sequence on release |
| band[1:0] | input | CMOS, static | 01 for tones from 10 to below 20 kHz, 10 from 20 to below 30 kHz, 11 for 30 kHz |
| vout | output | vmid + G x demodulated mean | filter output, G = 2; carries only the on-chip comparator and is read through a buffer, because a capacitive load on it lowers the filter op-amp's phase margin below the specification's 55 deg |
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
`locked` rises at the ninth edge after release, 20 ms after the first.

## Model

`model/` contains a real-number SystemVerilog model of the whole loop, one
block a file, around the unchanged `rtl/align.sv`. It runs in Icarus at a
fixed step of 0.25 us, and each pole is stepped by its exact exponential.
Every block updates on the step from what its inputs held over the step
before. The drive enters the modulator as its mean over each step, so the
lock's phase is not rounded to the step.

| Block | File | Equation |
|---|---|---|
| source | `source.sv` | v_in = tone_v sin(2 pi freq_hz t + tone_deg), from the tone's start, plus interferer_v sin(2 pi interferer_hz t), with tone_deg = start_deg - ref_drive_deg |
| reference | `reference.sv` | psi = tps_deg[code][half] + (sel ? limiter_q_deg - split_lead_deg : limiter_i_deg) + (pol ? 180 : 0) |
| ampmod | `ampmod.sv` | m = clip(mod_efficiency mod_gain v_in(t - mod_lag_deg / (360 freq_hz)), +/- mod_swing_v) s + mod_offset_v |
| lpf | `lpf.sv` | d vf/dt = 2 pi lpf_pole_hz (lpf_gain m + lpf_offset_v - vf), vf = vout - vmid |
| comparator | `comparator.sv` | d vc/dt = 2 pi cmp_pole_hz (vf - vc), `cmp` rises above cmp_offset_v + cmp_hysteresis_v / 2 and falls below cmp_offset_v - cmp_hysteresis_v / 2 |
| loop | `foglid.sv` | the blocks above and `align` |

The drive lags the reference sine by a = ref_drive_deg + psi(state) -
psi(code 1, half 0, I, +), and s = +1 while cos(2 pi freq_hz t - 90 deg - a)
> 0, so it lags the tone by theta = a + tone_deg = start_deg + psi(state) -
psi(code 1, half 0, I, +). The tone is set against the reset state's drive
as the lock-on deck sets it, so the filter's ripple meets each clock edge
at the same point in both views. A new state applies one step after its
clock edge. Before the first reset the
state is unknown and the drive is zero.

The parameters are read from a file of `name value` lines (`+params=FILE`),
in any order, with `#` starting a comment line. The names are freq_hz,
mod_gain, mod_efficiency, mod_lag_deg, mod_swing_v, mod_offset_v, lpf_gain,
lpf_pole_hz, lpf_offset_v, cmp_pole_hz, cmp_hysteresis_v, cmp_offset_v,
split_lead_deg, limiter_i_deg, limiter_q_deg and ref_drive_deg, each
exactly once, and the
shifter's table as 64 lines `tps_deg CODE HALF value`. A missing file, a
missing, repeated or unknown name, or a number that does not read ends the
run with exit code 1. `tests/cases/model_typical.par` is a hand-made input
with a linear table for the tests, not figures from circuit runs.

    vvp -n build/model.vvp +params=FILE +case=lockon

| Plusarg | Default | Meaning |
|---|---|---|
| `+params` | required | parameter file |
| `+case` | required | `lockon` or `rejection` |
| `+start_deg` | 238 | reset state's drive behind the tone (lockon) |
| `+tone_v` | 2e-3 (lockon), 100e-6 (rejection) | tone, differential peak, V |
| `+interferer_hz` | 14000 | interferer frequency |
| `+interferer_v` | 0 (lockon), 2e-3 (rejection) | interferer, differential peak, V |

The lock-on case follows the whole-circuit bench: reset low from 10 us to
0.2 ms, tone from 1.5 ms, clock edges at 2.0 ms + k x 2.5 ms, 26 ms in all.
The rejection case holds the logic in reset with the reset state's drive in
phase with the tone, both signals from the start, for 30 ms. Each case runs
in about 5 s. A lock-on that ends unlocked still prints its figures and
exits 0, and an output that diverges ends the run with exit code 1.

| Figure | Case | Meaning |
|---|---|---|
| phase_error_deg | lockon | theta at 26 ms, wrapped to +/-180 deg |
| code, sel, pol, locked | lockon | logic state at 26 ms |
| lock_ms | lockon | time `locked` rose, printed only if it did |
| output_mv | lockon | mean vf over 25.5 to 26.0 ms |
| edge_K_mv, edge_K_cmp | lockon | vf and `cmp` just before the K-th clock edge, K = 1 to 10 |
| rejection_mv | rejection | mean vf over 20 to 30 ms |
| expected_mv | rejection | lpf_gain x 2 mod_gain tone_v / pi |
| rejection_error_pct | rejection | 100 (rejection_mv - expected_mv) / expected_mv |

## Model bench

The bench `model` (`tools/model.tcl`) characterises the blocks at each
corner and runs the model with what it measured, so the model's figures
follow the circuits that the other rows judge. It lists in `cell` every
block that it simulates; its decks in `benches/model/` include the
corner's header and netlists that signoff writes, and the ampmod core in
them is the extracted one. Nothing is shared with other benches or cached.

| Deck | Parameters |
|---|---|
| `core.sp` | mod_gain (AC, source to outputs, switches held, filter load), mod_swing_v (DC sweep of the input), lpf_gain and lpf_pole_hz (filter output against the modulator's outputs), lpf_offset_v (operating point) |
| `demod.sp` | mod_lag_deg, mod_efficiency and mod_offset_v: the extracted core with its filter load and the limiter's drive, the tone at 0 and then 90 deg, then none, 12 tone periods each; limiter_i_deg and limiter_q_deg, the drive's low centre against each splitter output |
| `reference.sp` | tps_deg at every code and half step (AC, splitter and limiter as the load), split_lead_deg at code 16, ref_drive_deg (the reset state's drive against the reference sine, a transient of 1.45 ms read from 0.9 ms, as the lock-on deck reads it before its tone) |
| `comparator.sp` | cmp_hysteresis_v and cmp_offset_v (slow triangle), cmp_pole_hz (prefilter, AC) |

Each analysis in these decks starts from no plot with its results set to
impossible values, and the deck exits 1 with a message if one is still
there afterwards, since ngspice goes on after a failed analysis and would
otherwise print the previous plot's value. `tools/model.tcl` also fails
on any line that begins with an error on either of ngspice's streams (it
writes errors on stderr). `tests/run.tcl` runs the bench's deck path
(`tools/model.tcl --deck FILE`) on `tests/cases/model_ac_points.sp`, three
AC points of an RC low-pass whose second can be made to fail: with and
without the deck's checks the failed point ends the bench with exit 1, a
capacitance set as signoff sets an `--at` parameter doubles the known
lags, and an unknown or garbled parameter fails.

The lag is the angle of the two demodulated means, less the drive's phase
that `tools/phase.tcl` reads in the first window; `tools/model_figures.tcl`
does that arithmetic and the edge comparison below, and has its own tests.
The model then runs the lock-on from 238 deg (`phase_error_deg`, rows
model_tt, model_slow and model_fast and the agreement goals) and the
rejection case (`rejection_error_pct`, row rejection). The bench takes about
2 min at each corner.

The bench `lockon` (`tools/model.tcl --lockon`) runs the whole circuit's
lock-on deck `benches/lockon.sp` at every corner and mismatch sample,
through the header and netlists that signoff writes, and prints the deck's
figures with phase_error_deg and start_deg from `tools/phase.tcl` (the
windows 26 to 31.5 ms and 3 to 4.45 ms). A parameter given with `signoff
sim ... --at NAME=V` reaches the deck's `.param NAME` line, also one in
`benches/transient.inc` (max_step); a name that the deck does not set
fails the run. At the nominal sample alone (SIGNOFF_SEED empty) it also
characterises the blocks as above, runs the model from the same start
phase, prints the model's own lock-on figures as model_phase_error_deg,
model_code and so on, and prints the filter output just ahead of each
clock edge from both. Its row `model_edge_difference` holds the largest
difference over the five search trials (edges 5 to 9), edge_difference_mv,
within 4.6 mV, which is 1 deg of drive phase near the zero with the 2 mV
tone; the quadrant tests read 80 mV or more and are printed, not held.
With a parameter that the model does not take (clock_delay, max_step) the
comparison is not run and that row reads no value. In the clean-clone
`.ci/run` of e09fe08, where the comparison still ran a lock-on of its own,
the two agreed within 0.48 mV at every edge at slow and within 1.05 mV at
fast, both on the same code at each corner.

`signoff run` queues the runs in the order of the rows, those of the
included limits file first, whatever the order of the benches, and keeps
about eight going. Rows lock_on to lock_fast come first there, so the 15
lock-on runs start ahead of every other bench.

`benches/model_sweeps.toml` holds the sweeps outside CI: `make model-sweep
CORNER=slow` runs the lock-on from every degree of start phase, `FREQ=19900`
or `FREQ=29900` does so in steps of 3 deg at a band's upper edge (the band
follows from the frequency), and `make model-interferers CORNER=slow` runs
the rejection case over interferer frequency and amplitude. Their results,
from the model and core of e09fe08, are in `doc/corners.rst`, model.

## Logic bench

The bench `logic` (`tools/logic.tcl`) judges the alignment logic once, at
no corner, with two Icarus testbenches, and prints `failures` and
`reset_unknowns`. It takes under a minute.

`tests/logic_tb.sv` runs five loops of the model side by side with
`tests/cases/model_typical.par` and a 2 mV tone. Each case must assert
`locked` at the ninth edge after release, end within +/-8 deg of the tone,
read a positive vf 3.5 to 4 ms after that edge, and end on exactly the
code, sel and pol that the parameter file's shifter table predicts. The
testbench works that prediction out from the model's own drive phase of
each state and the tone's phase, taking each decision as the sign of the
settled filter output, and prints how far the nearest trial lay from its
zero (0.64 deg or more with this table). Each of the five trials (edges 5
to 9) must also keep its bit exactly when the filter output at that edge
is positive. That makes 30 checks.

| Case | Start | Reset |
|---|---|---|
| start 45, 135, 225 and 315 deg | that phase | 10 us to 0.2 ms, as in the whole-circuit bench |
| start 238 deg | the specification's start | 10 us to 0.2 ms |
| short reset 0.1 ms before an edge | the loop of 238 deg after its lock, with the tone moved to 131.5 deg (135 deg less a step) | 10 us, released at 26.9 ms |

The short reset tests the synchronised release. Without the wait at the
first edge, q1 reads the filter while it still holds the old lock; the
planted fault `align_no_wait` does this and fails `logic_bench`. The
planted fault `align_last_bit` never clears the last trial's bit, which
ends four loops on code 15 and one on 11 instead of 14 and 10 within the
8 deg limit; the code and trial checks fail it (10 failures).

`tests/reset_tb.sv` tests `align` alone. Reset is asserted before any clock
edge with `cmp` unknown, and every output bit is read 33 times: in reset
with clock edges, after `cmp` is driven, at release, and around 14 edges
with `cmp` toggling. Any bit that is neither 0 nor 1 counts.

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
read on. A difference in duty between the two chains does leave a mean of
the chopped FVF offset at the filter output (`doc/corners.rst`). The
pair's tail is a resistor, so the drain on the input's side swings about
five times the other, and the chain fed from the quieter drain sets most
of that difference and most of the overlap of the two drives. A
current-source tail that equalises the chains was tried and not landed
(design notes).

## Shifter

The all-pass moves by 2 arctan(wRC), so a bank that adds capacitance
linearly with the code gives steps that shrink as the code grows. The
bank is therefore split into four segments of eight codes. Code4 and
code3 select the segment, and each segment has its own base capacitor,
its own unit for the lower three bits and its own half step, all of
cap_cmim. The largest step between adjacent codes is 4.42 deg at slow,
4.44 deg at typical and 4.36 deg at fast, and the half step is 0.40 to
0.52 of the step above it (design notes). The band's resistor is an rppd strip switched at the bank end.
The logic decodes the pieces of segments 1 to 3 from segment and bit
(`segment_on`, `code2_on`, `code1_on`, `code0_on` and `half_on`, three
lines each), so every piece is one T-switch to vss from its own enable and
every node that joins plates or switches has a driven level; only an off
piece's bottom plate floats, as it must (design review R19). A segment node
that floated while its segment was off had stopped a lock-on at slow and
left up to 0.63 deg of lag after a switch-off; the row `tps_sequence` now
holds the shifter's transient over codes that cross segments within
0.2 deg of its AC phase.

## Layout

The amplifier-modulator core is drawn by `layout/ampmod.tcl`, one Magic
script with the kit's device generators: the input pair as a 2-D common
centroid, the R_x halves interdigitated, each R_L string interleaved with
the other in two rows, the feedback and copy PMOS matched with dummies at
the row ends, the cascode switches in common centroid, and the modulator's
MIM capacitors over the metal4 spines. `layout/rhigh_layers.py` adds the
layers that Magic leaves out of an rhigh, and `make layout` writes
`build/ampmod.gds` (never committed). `layout/extract.tcl` then writes
the core's simulation netlist, `build/ampmod_extracted.spice`, from
Magic's extraction of that GDS: each device once with its fingers merged,
dummies dropped, Magic's capacitors, the wire resistance of the resistors'
connections and the input pair's n-well junctions (design notes). Both
configurations name it as the core's `extracted` netlist, which signoff
checks against the schematic and Magic's capacitance, so every row and
whole-circuit run simulates the drawn core from it. `signoff/ampmod.toml`
judges the core alone: DRC, LVS, that netlist, the gain of the core with
the bias cell and the filter load (`ampmod_core`), its area, and three
layout faults. `doc/ampmod.png` is drawn from the GDS by
`layout/picture.py` (`make picture`).

![ampmod core](doc/ampmod.png)

## Logic flow

The alignment logic is taken from `rtl/align.sv` to a routed and filled
layout by the stock OpenROAD flow (OpenROAD-flow-scripts under
`$FLOW_HOME`, platform ihp-sg13g2), with the configuration and constraints
in `flow/`. The die is 160 um square with a core of 120 um, because the
platform's power ring needs a core of at least 100 um, and the placement
density is 0.5. The constraints clock `clk` at 100 ns, far faster than its
400 Hz, and give `cmp`, `rst_n` and every output 20 ns of the period. The
flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners together with a hold margin of 0.2 ns, and builds the clock tree in
clusters of at most eight sinks, the cells' fanout limit. Fill cells are
placed without decap cells, which break rule M1.b.

`tools/flow.tcl` runs the flow into `build/flow`, then times the final
database with one corner loaded at a time, a derate of 0.95 early and 1.05
late on cells and nets, and the extracted parasitics. It also runs the
router's DRC on that database and counts unrouted nets. The bench `flow`
prints the worse slack of the two corners and the sum of violations and
unrouted nets. LVS is not run, because the flow's `make lvs` fails as
installed. The last `make flow` gave these figures in 55 s of wall time on
one thread:

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack | 77.535 ns | 78.672 ns | flow_setup, at least 0 |
| Worst hold slack | 0.576 ns | 0.183 ns | flow_hold, at least 0 |
| DRC violations and unrouted nets | 0 | | flow_routed, at most 0 |

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: ampmod, bias, opamp, opamp_tps, tps_bank, splitter, limiter, comparator |
| `layout/` | the Magic script of the ampmod core, the rhigh layer fix, the core's simulation netlist from its extraction (`extract.tcl`) and the picture script |
| `spice/` | levels above the leaves: lpf, tps and the top `foglid` |
| `rtl/align.sv` | alignment logic |
| `model/` | real-number model of the loop and its run harness (`run.sv`) |
| `tools/logic.tcl` | the logic's bench: the testbench around the model and the reset test |
| `tools/model.tcl`, `benches/model/` | the model and lock-on benches: block decks at each corner, the whole circuit's lock-on, the model's runs and sweeps |
| `tools/model_figures.tcl` | the modulator's lag from the demodulated means, and the edge comparison |
| `benches/model_sweeps.toml` | the model's sweeps outside CI, for `make model-sweep` and `make model-interferers` |
| `benches/` | ngspice decks, one for each row |
| `benches/transient.inc` | method, tolerances and largest step of the whole-circuit decks |
| `benches/code16.inc` | the logic state of code 16 through the logic's output resistance, shared by the held-drive, offset and tone-path decks |
| `benches/logic_out.inc` | the logic's output resistance and edges, as a kit buffer drives them |
| `tools/phase.tcl` | phase of drv_p against the tone, from a transient |
| `tools/edges.tcl` | drive edges counted in a transient |
| `tools/wrdata.tcl` | reading of ngspice's wrdata output, shared by both and by the plots |
| `tools/plots.tcl` | draws `doc/ampmod_gain.png`, `doc/shifter_phase.png` and `doc/lockon.png` from the run folders it is given; `make plots` makes its own runs, and the committed plots are from the clean-clone `.ci/run` of e09fe08 |
| `flow/` | configuration, constraints, tracks and routing layers of the stock OpenROAD flow for align |
| `tools/flow.tcl` | the flow bench: the stock flow for align, its timing at the slow and fast corners and its routing check |
| `tests/` | tests of the measurement and the logic, planted faults |
| `signoff/` | the sign-off configurations (the whole circuit, `foglid.toml`, and the drawn core, `ampmod.toml`), the locked limits and the pending list |
| `benches/crossings.toml` | the crossings of process, supply, temperature and passives, for `make crossings` |
| `doc/` | the datasheet (`datasheet.rst`), the design review, the design notes, the corners report (`corners.rst`), the layout picture and the plots that `make plots` generates |
