Corners and mismatch
====================

Foglid is judged at three corners of process, supply and temperature:
typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and
capacitors at their worst-case high) and fast (ff, 1.32 V, 85 C, best
case). The lock-on, the tone path and the filter output's offset also run
with four fixed mismatch seeds at each corner. Since the amplifier-modulator
core is drawn, every whole-circuit run simulates its extracted layout
(capacitance only); the other blocks stay on their schematics. Each figure
names the run that made it, and says which view it is from.

Lock-on
-------

Each lock-on run reads the reset state's drive before the tone starts and
sets the tone 238 deg ahead of it, so every run starts from the
specification's case (``start_deg`` -121.97 to -122.03 deg with the
extracted core). The tone reading is vout - vmid 5 ms after the tone
drops to 100 uV, whose nominal value is 13.2 mV with this gain.

With the extracted core and the input pair of 520 um a side, from the
lock-on runs of the clean-clone ``.ci/run`` of e09fe08 (bench ``lockon``,
largest step 0.2 us; every run reached its end):

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Code
     - Residual phase
     - Locked output
     - Tone reading
   * - typical
     - nominal
     - 10
     - 1.481 deg
     - 265.5 mV
     - 13.18 mV
   * - typical
     - seeds 1 to 4
     - 10
     - 1.491, 1.642, 1.649, 1.322 deg
     - 261.6, 263.7, 267.3, 267.6 mV
     - 10.45, 11.48, 15.10, 14.61 mV
   * - slow
     - nominal
     - 9
     - 3.536 deg
     - 267.3 mV
     - 13.46 mV
   * - slow
     - seeds 1 to 4
     - 9
     - 3.468, 3.620, 3.669, 3.357 deg
     - 263.4, 265.3, 269.9, 269.3 mV
     - 10.42, 11.94, 15.42, 14.99 mV
   * - fast
     - nominal
     - 12
     - 1.791 deg
     - 242.0 mV
     - 12.25 mV
   * - fast
     - seeds 1 to 4
     - 12
     - 1.750, 1.919, 1.863, 1.571 deg
     - 233.8, 235.2, 243.1, 243.9 mV
     - 8.09, 8.78, 14.99, 13.53 mV

Row ``lock_on`` (8 deg) and the stretch row ``lock_on_stretch`` (5 deg)
are met at every corner with every seed, and every seed ends on its
corner's nominal code. The tone reading spreads from 8.09 to 15.42 mV over
the seeds. With the input pair of 320 um a side (``signoff run`` of the
same benches before the pair was widened) seeds at typical and slow ended
one code away from the nominal run, seed 1 at typical reached 5.322 deg,
over the stretch row, and the tone reading spread from 6.78 to 15.55 mV.

On the schematic, from the lock-on runs of the ``.ci/run`` of commit
0a5de32 (before the bank's redraw):

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Code
     - Residual phase
     - Locked output
     - Tone reading
   * - typical
     - nominal
     - 10
     - 1.427 deg
     - 262.3 mV
     - 13.12 mV
   * - typical
     - seeds 1 to 4
     - 10
     - 1.551, 1.673, 1.414, 1.360 deg
     - 261.2, 264.9, 260.5, 262.0 mV
     - 11.59, 14.64, 12.17, 14.22 mV
   * - slow
     - nominal
     - 9
     - 3.453 deg
     - 265.1 mV
     - 13.60 mV
   * - slow
     - seeds 1 to 4
     - 9
     - 3.518, 3.673, 3.402, 3.349 deg
     - 263.7, 268.0, 263.5, 264.2 mV
     - 12.15, 14.95, 12.69, 14.48 mV
   * - fast
     - nominal
     - 12
     - 1.626 deg
     - 238.5 mV
     - 12.09 mV
   * - fast
     - seeds 1 to 4
     - 12
     - 1.686, 1.880, 1.612, 1.431 deg
     - 237.3, 239.3, 234.6, 238.5 mV
     - 10.57, 13.82, 10.07, 12.76 mV

Every seed ends on the nominal run's code, so no offset turned a decision.
Rows ``lock_on`` (8 deg) and the stretch row ``lock_on_stretch`` (5 deg)
are met at every corner; the largest residual, 3.67 deg at slow, leaves
4.3 deg to the limit. The tone reading moves with the seeds by the filter
output's offset (next sections), up to 2.0 mV or 17% of the 100 uV
reading.

A start-phase sweep of the lock-on at typical, without mismatch (``make
lockon-sweep``, which runs ``lockon`` with ``--at start_phase=15,45,...,345``),
gave:

.. list-table::
   :header-rows: 1

   * - Start (deg behind the tone)
     - Code
     - Residual phase
     - Locked output
   * - 15, 105, 195, 285
     - 23
     - 4.145, 3.905, 3.911, 4.126 deg
     - 262.1 to 262.2 mV
   * - 45, 135, 225, 315
     - 14
     - 2.407, 2.178, 2.186, 2.383 deg
     - 262.3 mV
   * - 75, 165, 255, 345
     - 6
     - 4.504, 4.275, 4.290, 4.491 deg
     - 262.1 mV

Every run reached its end and locked within 4.5 deg, under the stretch
row's 5 deg. The quadrant tests send start phases 90 deg apart to the
same search code, so the residual repeats with a period of 90 deg. At
each code it is the modulator's lag of 2.4 deg plus the quantisation
error at that code, which the half step keeps within about +/-2.3 deg.

The same sweep at slow on the redrawn bank and the extracted core
(``make lockon-sweep CORNER=slow``) gave:

.. list-table::
   :header-rows: 1

   * - Start (deg behind the tone)
     - Code
     - Residual phase
     - Locked output
   * - 15, 105, 195, 285
     - 19
     - 0.292, 0.343, 0.211, 0.327 deg
     - 264.9 to 265.1 mV
   * - 45, 135, 225, 315
     - 12
     - 2.747, 2.781, 2.680, 2.763 deg
     - 264.9 to 265.0 mV
   * - 75, 165, 255, 345
     - 5
     - 3.849, 3.876, 3.776, 3.868 deg
     - 264.9 to 265.0 mV

Every run reached its end (the stop from 132 deg before the bank's
redraw is in the design notes), and the residual repeats every 90 deg as
at typical; the tone reading after the drop to 100 uV was 13.30 to
13.46 mV.

The settling case of design review R7 is a lock-on at slow from 120 deg
(``make lockon-settling``, start phase in
``tests/cases/lockon_settling.at``). By the sign table its quadrant tests
read (0, 1) there, so the search runs on Q+, and its zero lies at code
16, the first trial, which follows the largest step of the search. It locks at code 16 with
2.952 deg and 265.0 mV. Runs from 30, 36, 42 and 126 deg, made to find
that case, locked at codes 16, 14, 12 and 14 with 2.901, 1.178, -0.306
and 1.220 deg. The run from 132 deg stopped at 17.0003 ms with "timestep
too small" (node ``inp``), 0.3 us after the seventh clock edge, when the
logic's outputs switch (design notes). These runs were on the schematic
before the bank's redraw. With the redrawn bank and the extracted core,
the run from 132 deg (``make lockon-bank``, start phase in
``tests/cases/lockon_bank.at``) reaches its end: code 13, 3.55 deg,
265.0 mV.

Residual phase
--------------

The search ends on the code whose trial leaves the filter output on the
other side of zero, the half step is then switched on, and the lock takes
the splitter output 90 deg away. The residual phase between the drive and
the tone therefore holds the terms below. The filter output's slope near
the search zero is G (2 A v_in / pi) per radian, 4.6 mV/deg at typical and
slow and 4.2 mV/deg at fast. Figures whose run is a bench name alone come from the
last ``.ci/run``; the comparator's offsets with mismatch come from
``signoff sim signoff/foglid.toml comparator_dc --samples 4`` at each
corner.

.. list-table::
   :header-rows: 1

   * - Term
     - Typical
     - Slow
     - Fast
     - Run
   * - Lag of the demodulated tone behind the drive's low centre
     - 2.36 deg
     - 2.20 deg
     - 2.57 deg
     - ``held_drive`` at three tone phases 90 deg apart
   * - Modulator phase at 20 kHz, switches held
     - -2.89 deg
     - -3.42 deg
     - -2.73 deg
     - ``ampmod_ac``
   * - Quantisation with the half step, at most
     - 2.26 deg
     - 2.29 deg
     - 2.21 deg
     - ``tps_reach``
   * - Comparator offset with mismatch, seeds 1 to 4
     - -0.83 to 0.59 mV
     - -0.82 to 0.62 mV
     - -0.86 to 0.60 mV
     - ``comparator_dc --samples 4``
   * - Comparator hysteresis
     - 5.06 mV
     - 4.68 mV
     - 5.54 mV
     - ``comparator_dc``
   * - Limiter delay, 32 mV against 140 mV
     - 40.7 ns (0.29 deg)
     - 47.5 ns (0.34 deg)
     - 36.4 ns (0.26 deg)
     - ``limiter_delay``

The largest term is systematic. The search finds the drive phase at which
the demodulated tone is zero, so the lock aligns the drive with the
amplified tone, which lags the input by the modulator's phase. Its value
was taken from three ``held_drive`` runs at each corner with the tone at
the in-phase setting and 90 deg either side (``signoff sim
signoff/foglid.toml held_drive --corner tt,slow,fast --samples 0 --at
tone_deg=-88.3,1.7,-178.3``, on this modulator with the previous shifter
bank and filter op-amp, neither of which enters the result). A fit of V0 cos(phase - lag)
plus an offset to the three outputs gives the lag in the table, with V0
of 262, 266 and 238 mV. It differs from the modulator's own phase at
20 kHz by up to 1.2 deg (at slow), which the switches' commutation
against the centre of the drive's low interval would explain; that was
not analysed further. The modulator's
bandwidth (575, 475 and 620 kHz at typical, slow and fast) sets it: the
5 pF on each output and the FVF's compensation capacitors, both needed
(for the Newton iterates at the switch edges and for the FVF's phase
margin), so the lag is not taken out here. A lead of the same size at the
lock, or a lag common to the search and not to the lock, would remove it;
neither is built.

The quantisation term is bounded by the segmented bank: the largest step
between adjacent codes is at most 4.45 deg and the half step sits between 0.40
and 0.52 of the step above (design notes). The offsets enter through the
decisions: an offset at the comparator moves the search zero by the
offset over the slope, and a trial whose output lies inside the
hysteresis keeps the previous decision.

Model
-----

The bench ``model`` measures every parameter of the real-number model at
the corner and then runs it. The figures below are from the clean-clone
``.ci/run`` of e09fe08 (the same decks and netlists at each corner,
extracted core with the input pair of 520 um):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Fast
   * - mod_gain, switches held (V/V)
     - 105.0
     - 106.6
     - 95.9
   * - mod_efficiency, demodulated against 2 A / pi
     - 0.997
     - 0.996
     - 0.994
   * - mod_lag_deg
     - 2.77
     - 2.51
     - 3.01
   * - mod_swing_v, differential
     - 0.945
     - 0.972
     - 0.734
   * - lpf_gain, lpf_pole_hz
     - 1.995, 302 Hz
     - 1.994, 207 Hz
     - 1.995, 512 Hz
   * - lpf_offset_v, mod_offset_v
     - -0.056, 0.005 mV
     - -0.090, -0.055 mV
     - 0.129, 0.005 mV
   * - cmp_hysteresis_v, cmp_offset_v, cmp_pole_hz
     - 5.06 mV, -0.018 mV, 1887 Hz
     - 4.68 mV, -0.004 mV, 1297 Hz
     - 5.54 mV, -0.006 mV, 3158 Hz
   * - split_lead_deg
     - 89.95
     - 89.97
     - 89.94
   * - limiter_i_deg, limiter_q_deg
     - -37.13, -37.16
     - -25.20, -25.27
     - -59.90, -59.77
   * - ref_drive_deg
     - 18.00
     - 40.89
     - -18.68

The limiter terms are the drive's low centre against each splitter
output's positive half-wave, so they include the splitter's own phase;
only their difference and the quadrature enter the model. ref_drive_deg
is the reset state's drive against the reference sine, read from a short
transient of the shifter, splitter and limiter in the window that the
lock-on deck reads. The model sets its tone against it, so the ripple
at 40 kHz meets each clock edge at the same point as on the transistors
(design notes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, residual phase and code
     - Transistors, extracted core
     - Rejection error
   * - typical
     - 1.702 deg, code 10
     - 1.481 deg, code 10
     - -0.79 %
   * - slow
     - 3.531 deg, code 9
     - 3.536 deg, code 9
     - -2.00 %
   * - fast
     - 2.265 deg, code 12
     - 1.791 deg, code 12
     - +0.34 %

The bench ``model_edges`` printed the filter output just ahead of each
clock edge from both views. At fast, where the filter's pole and so its
ripple are largest:

.. list-table::
   :header-rows: 1

   * - Edge
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - Transistors (mV)
     - -107.32
     - -134.69
     - -196.74
     - -40.48
     - -40.42
     - 57.77
     - 8.15
     - -15.82
     - -3.96
     - 240.65
   * - Model (mV)
     - -107.80
     - -135.02
     - -197.55
     - -41.48
     - -41.43
     - 56.78
     - 7.13
     - -16.87
     - -4.99
     - 241.01

The largest difference over the trials (edges 5 to 9) is -1.05 mV at
fast, -0.14 mV at typical and 0.40 mV at slow, so the trials decide alike
at each corner. Before the model set its tone against the reference, it
read 7.37 mV at fast in the ``.ci/run`` of 36f9d07, the sampled ripple
standing at another point of its period (design notes).

Start-phase sweeps of the model at 20 kHz (``make model-sweep
CORNER=...``, every degree, 360 runs each) and at the upper edges of the
bands below (``FREQ=19900`` on band 01 and ``FREQ=29900`` on band 10, every
3 deg) locked in every run. They ran with the model and extracted core
of e09fe08 (input pair of 520 um, the tone set against the reference):

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 kHz
     - 19.9 kHz
     - 29.9 kHz
   * - typical
     - 0.33 to 5.76 deg
     - -1.13 to 5.34 deg
     - 0.93 to 7.02 deg
   * - slow
     - -1.22 to 6.09 deg
     - -1.99 to 5.23 deg
     - -1.07 to 6.74 deg
   * - fast
     - 0.58 to 5.77 deg
     - -0.15 to 5.89 deg
     - 1.92 to 6.86 deg

Every run is within the lock-on row's 8 deg. At slow and 20 kHz the worst
is 6.09 deg, under the 7 deg at which the budget gives the second trial two
periods as well. The runs above 5 deg at slow end on codes
14, 16 and 24, next to the bases of segments; which term turned their
last decision was not analysed. At 29.9 kHz the steps are larger and the worst runs
reach 6.7 to 7.0 deg. The model's residual repeats every 180 deg, and
nearly every 90 deg, as the transistors' does. At the start phases of the
transistor sweeps, which ran before the input pair was widened:

.. list-table::
   :header-rows: 1

   * - Start (deg)
     - Typical, model
     - Typical, transistors (schematic, before the bank's redraw)
     - Slow, model
     - Slow, transistors (extracted core, pair of 320 um)
   * - 15, 105, 195, 285
     - code 23: 4.222, 4.198, 4.222, 4.198
     - code 23: 4.145, 3.905, 3.911, 4.126
     - code 19: 0.233, 0.284, 0.233, 0.284
     - code 19: 0.292, 0.343, 0.211, 0.327
   * - 45, 135, 225, 315
     - code 14: 2.373, 2.348, 2.373, 2.348
     - code 14: 2.407, 2.178, 2.186, 2.383
     - code 12: 2.675, 2.725, 2.675, 2.725
     - code 12: 2.747, 2.781, 2.680, 2.763
   * - 75, 165, 255, 345
     - code 6: 4.184, 4.159, 4.184, 4.159
     - code 6: 4.504, 4.275, 4.290, 4.491
     - codes 4, 5, 4, 5: -0.301, 3.848, -0.301, 3.848
     - code 5: 3.849, 3.876, 3.776, 3.868

The model and the transistors end on the same code at 22 of the 24 runs,
and there differ by -0.32 to 0.29 deg at typical and -0.07 to 0.05 deg at
slow. At slow from 75 and 255 deg the model ends one code lower (code 4,
-0.30 deg). Before the model set its tone against the reference it ended
on code 5 there; which trial turned was not analysed, and whether the
transistors with the present core do the same was not run. The typical transistor sweep ran on the schematic
before the bank's redraw, so part of that difference is the view.

A model run at each corner, with the model before it set its tone
against the reference and the pair of 320 um, and the lock output taken
without the half step (a scratch copy of ``align.sv`` with ``half`` left at 0 at the lock,
outside the project, every 3 deg) gave -1.45 to 3.50, -2.60 to 3.87 and
-0.77 to 3.45 deg at typical, slow and fast, against 0.52 to 5.76, -1.22 to
6.09 and 0.58 to 5.77 deg with the half step in the same model. The half step adds half a code step of
lag to a residual that already holds the modulator's lag, so leaving it
out is a lead of about the lag's size. On the present core and model the
same change read -0.318, 1.401 and 0.310 deg on transistors from 238 deg
and -3.18 to 3.87 deg over every start phase in the model (design notes,
half step at the lock). It is not built: the logic's own tests, the flow
and the use of the half-step bank pieces would follow.

The rejection case over interferers (``make model-interferers
CORNER=...``, with the model and core of e09fe08, 0.5 to 10 mV from 1 to
100 kHz against the 100 uV tone in phase) read -0.79, -2.00 and +0.34 % at
typical, slow and fast for every interferer from 1 to 40 kHz up to 5 mV,
including 19.5 and 20.5 kHz, whose 500 Hz beat averages out over the
10 ms mean. At 10 mV the modulator clips (mod_gain times 10 mV exceeds
mod_swing_v) and the reading falls by 21 to 31 % at typical, 25 to 29 % at
slow and 41 to 46 % at fast. At 60 and 100 kHz, the drive's third and
fifth harmonics, an interferer demodulates as a tone of up to a third and
a fifth of its size, as any square-wave demodulator does, scaled by the
cosine of its phase against that harmonic. The interferer starts at phase
0 and the drive at the reference's phase, so that phase differs at each
corner: at 0.5 mV the reading moved by +115 and +23 % at typical, -72 and
-99 % at slow and +70 and -31 % at fast, and it grows with the
interferer's amplitude (up to +1159 and -972 % at 5 mV). The model has no
pole of the modulator, whose bandwidth (414 to 515 kHz) passes both.

Offsets
-------

No trim is provided, so every offset below is untrimmed. Bench
``output_offset`` runs the whole circuit with no tone and the drive
running at code 16 on I+, and reads vout - vmid over the last 20 tone
periods of 6 ms. Row ``output_offset`` holds it at 3 mV with the four
seeds at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, seeds 1 to 4 (``.ci/run`` of 0a5de32)
     - Extracted core, pair of 320 um (``.ci/run`` of a2113ce)
     - Extracted core, pair of 520 um (``.ci/run`` of e09fe08)
   * - typical
     - -1.71, 2.85, -1.48, 0.36 mV
     - -5.52, 0.64, 1.86, -2.34 mV
     - -2.47, 1.56, -0.04, -2.81 mV
   * - slow
     - -1.80, 2.82, -2.13, -0.74 mV
     - -7.56, 1.09, 2.13, -2.22 mV
     - -3.21, 2.01, -0.12, -3.01 mV
   * - fast
     - -1.53, 3.24, -0.80, 1.06 mV
     - -3.66, 0.14, 1.62, -2.12 mV
     - -1.53, 1.40, 0.37, -2.92 mV

The extracted netlist has one device for each finger and its devices in
another order, so a seed draws other mismatch than on the schematic; the
bank's redraw and the wider input pair changed the draws as well. With
the present extracted core the row is missed at slow by seeds 1 and 4, by
up to 0.21 mV, and stands in ``signoff/pending``; with the pair of 320 um
it was missed by seed 1 at every corner, by up to 4.56 mV, and on the
schematic by seed 2 at fast, by 0.24 mV. The ripple behind the
comparator's prefilter was at most 0.49 mV.

The two misses were split into shares on the present extracted core.
Copies of the ``output_offset`` runs of slow seeds 1 and 4 from that
``.ci/run`` were run again, outside the project, with the kit's mismatch
switch (``mm_ok=0``) set on every device of one group while every other
device kept its draw; with every group nulled the offset is -0.20 mV, the
systematic part:

.. list-table::
   :header-rows: 1

   * - Seed
     - Offset
     - Modulator nulled
     - Filter nulled
     - Reference path nulled
     - Bias, comparator and buffers nulled
   * - 1
     - -3.21 mV
     - -0.28 mV
     - -0.68 mV
     - -1.20 mV
     - -2.50 mV
   * - 4
     - -3.01 mV
     - -0.05 mV
     - -1.17 mV
     - +0.82 mV
     - -0.38 mV

The shares do not add up, because the largest term is a product: the
FVF's offset chopped by drive chains of unequal duty needs both the
modulator's and the reference path's mismatch, and nulling either takes
most of the offset away. With the modulator's mismatch nulled both seeds
are well inside 3 mV. This is the same term that was largest on the
schematic (below), and the change that removes it, drive chains of equal
duty, is listed as ``offset_drive_duty`` in ``signoff/pending``. The
filter's share is the op-amp's offset times the filter's noise gain of 3.
Why nulling the bias cell, comparator and buffers moves seed 4 by 2.6 mV
was not analysed; the bias cell sets the FVF's and the limiter's currents.

To tell the view from the draw, ``output_offset`` ran at typical with 12
seeds on each view of the design with the pair of 320 um (``signoff sim
signoff/foglid.toml output_offset --corner tt --samples 12``, with and
without ``--schematic``):

.. list-table::
   :header-rows: 1

   * - View
     - Offsets, seeds 1 to 12
     - Sigma
   * - schematic
     - -0.03, 1.02, 2.01, 1.03, -1.32, 0.86, 2.19, -0.57, 2.92, -1.83,
       -0.92, 1.33 mV
     - 1.49 mV
   * - extracted core
     - -5.52, 0.64, 1.86, -2.34, -0.62, 2.79, -0.47, -4.47, -1.12, -0.85,
       1.29, 1.84 mV
     - 2.54 mV

No schematic seed leaves 3 mV, and two extracted seeds do. The spread
with the extracted core is 1.7 times the schematic's; with 12 seeds
each that ratio is not far outside chance (about 5% one-sided for the
ratio of variances), and what the drawn core adds was not analysed.
The schematic's shares below were taken before the bank's redraw.

On the schematic, the redrawn modulator and shifter bank held more devices than the design before
them, so each seed drew differently, and the seeds below are other
samples. The
shares were taken on the previous filter op-amp and modulator, from
copies of each seed's ``output_offset`` run in which the kit's mismatch
parameters of one group of devices were scaled to zero while every other
device kept its draw. A share is the seed's offset less the offset with
that group nulled, in mV at vout:

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - Offset
     - Filter op-amp
     - Reference path (drive)
     - R_L
     - Rest
   * - typical
     - 1, 2, 3, 4
     - -6.02, -2.75, 6.34, 9.85
     - -3.03, -2.07, 4.23, 5.87
     - -0.10, 0.11, 2.61, 3.90
     - -1.26, 0.65, 0.33, 0.27
     - -1.64, -1.45, -0.82, -0.20
   * - slow
     - 1, 2, 3, 4
     - -5.98, -2.28, 7.57, 11.83
     - -3.01, -2.19, 4.30, 6.05
     - -0.32, 0.73, 3.40, 6.05
     - -1.59, 0.83, 0.40, 0.33
     - -1.07, -1.65, -0.53, -0.60
   * - fast
     - 1, 2, 3, 4
     - -6.04, -3.33, 6.88, 9.86
     - -3.14, -1.95, 4.27, 5.69
     - -0.02, -0.44, 3.05, 3.37
     - -1.00, 0.53, 0.27, 0.21
     - -1.88, -1.47, -0.72, 0.60

The filter op-amp's input offset reaches vout times the filter's noise
gain of 3. Its input pair is now 160/8 um and its mirror 12/6 um, which
brings the filter alone from 1.95 to 0.56 mV sigma at vout (a DC run of
the filter over 40 seeds) and its systematic offset under 0.3 mV. R_L
(3,358 um2 each) gives -1.6 to +0.8 mV, as design review R5 expected,
and scales with the modulator's output common mode. The vmid divider
does not enter vout - vmid, and the filter's resistors give 0.18 mV
sigma.

The reference path's share is a product of two mismatches. The FVF's
own offset is chopped by the switches into a square wave at the
modulator's outputs, and the limiter's two drive chains differ in duty
under mismatch: at slow, seed 3 held ``drv_n`` low for 62% of the period
and ``drv_p`` for 50%, both for 13%. While both drives are low each
cascode source feeds both outputs, so the square wave leaves a mean.
Nulling the FVF's mismatch instead removed 2.86 and 4.79 mV from seeds 3
and 4 at typical. On the landed design, seed 2 at fast held ``drv_p`` low
for 51.2% of the period and ``drv_n`` for 62.8%, and outp - outn read
-6.12 and +6.69 mV while one drive alone was low, a mean of 1.26 mV and
3.24 mV at vout. The chains differ because the limiter's pair has a
resistor tail: its input-side drain swung 165 mV peak to peak and the
other 33 mV, so the chain fed from the quiet drain turns a small trip
offset into a large change of duty. A limiter with a current-source tail
and equal chains met the row at every corner with the four seeds (-2.29
to 1.87 mV), but the overlap of its drives needed a replica offset that
made one lock-on run's operating point fail, and it was not landed
(design notes, drive chains of unequal duty). After three recorded
attempts the row stands in ``signoff/pending`` with 3.24 mV.

At the search decisions the comparator's own offset adds to the filter
output's. The comparator with four times its device area halved its
mismatch offset, but one or two of the 15 ``comparator_dc`` runs of each
such variant stopped with a too-small time step at the trip point, so the
comparator was left as it is (design notes).

Crossings
---------

Each block's short benches ran once, outside CI, at three crossings that
the specification's ranges allow beyond the three corners (``make
crossings``, the configuration ``benches/crossings.toml``, ``signoff
sim`` with the extracted ampmod core and the wider input pair, the other
blocks from their netlists):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.08 V, 0 C, passives best case
     - ff, 1.08 V, 85 C, passives best case
     - ff, 1.32 V, 85 C, passives worst case
   * - Gain, lowest (``ampmod_ac``)
     - 40.23 dB
     - 39.62 dB
     - 39.60 dB
   * - Noise at 20 kHz (``ampmod_noise``)
     - 13.9 nV/rtHz
     - 17.7 nV/rtHz
     - 23.6 nV/rtHz
   * - Lowest V_SD of P1, P2, P3 at 0.28, 0.35, 0.43 V (``ampmod_op``)
     - 365, 312, 232 mV
     - 227, 297, 377 mV
     - 144, 213, 294 mV
   * - FVF phase margin, common mode (``fvf_loop``)
     - 60.3 deg
     - 55.8 deg
     - 59.9 deg
   * - Filter phase margin (``lpf_loop``)
     - 68.3 deg
     - 62.9 deg
     - 68.3 deg
   * - Shifter reach, lowest band (``tps_reach``)
     - 97.5 deg
     - 98.2 deg
     - 117.2 deg
   * - Largest step (``tps_reach``)
     - 4.35 deg
     - 4.36 deg
     - 4.44 deg
   * - Shifter phase margin (``tps_loop``)
     - 85.0 deg
     - 82.9 deg
     - 89.0 deg
   * - Comparator hysteresis, offset (``comparator_dc``)
     - 4.53, -0.001 mV
     - 4.79, -0.006 mV
     - 5.38, 0.000 mV
   * - Limiter skew (``limiter_delay``)
     - 42.9 ns
     - 41.3 ns
     - 34.3 ns
   * - Ripple behind the prefilter (``lpf_ripple``)
     - 0.44 mV
     - 0.62 mV
     - 0.19 mV
   * - Bias and limiter start-up (``startup``)
     - 8.9, 100.4 us
     - 6.2, 97.7 us
     - 4.3, 155.1 us

Every block works at the crossings. Before the input pair was widened
from 320 to 520 um a side, the noise read 25.27 nV/rtHz at the last
crossing against the specification's 25 (design notes). The output
common mode, a row judged at typical only, reads 327 mV at the last
crossing.
