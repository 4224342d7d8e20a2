Design notes
============

Each note gives a failure met during design: the symptom, its cause and the
fix.

Lock-on run time
----------------

Symptom
   The whole-circuit lock-on at typical ran 94 s for each simulated
   millisecond on one thread, about 45 min for the run, and ``signoff sim``
   stopped it at its 10 min limit.

Cause
   ngspice lowers ``trtol`` from 7 to 1 whenever XSPICE devices are in the
   deck (the d_cosim logic and its bridges), and the kit's ``reltol`` of
   1e-4 added Newton iterations. Every drive edge then took about 170 time
   points.

Fix
   The lock-on deck sets ``xtrtol`` to 7 and relaxes ``reltol`` to 1e-3,
   ``vntol`` to 10 uV and ``abstol`` to 100 pA. The block benches keep the
   kit's tolerances.

Too-small time steps in whole-circuit runs
------------------------------------------

Symptom
   ``lockon``, ``startup``, ``held_drive`` and ``limiter_delay`` stopped
   with "timestep too small" at a limiter transition, each run at its own
   time between 0.03 and 20 ms. No setting of reltol, trtol, integration
   method, solver, gmin or rshunt removed it.

Cause
   The kit's PSP and r3_cmc models reach ngspice through OSDI with no
   voltage limiting, so a Newton iterate through a high-gain node
   overshoots freely, and a chain of gain stages multiplies the
   overshoot. Traces of every device's terminal voltages showed the
   limiter's gates at hundreds to thousands of volts. A failed step
   restarts from the failed iterate, so one such edge ends the run.

Fix
   The limiter was redrawn with two gain stages from its coupling
   capacitor to each driver, no stacked gate, latch or delay loop, and
   the polarity chosen at the resistively loaded drains of an input pair
   (see the next notes). Robustness is judged by ``tone_path``, which
   counts the drive edges of 10 ms at every corner and mismatch seed.

Driver chain of three stages still ran away at slow
---------------------------------------------------

Symptom
   With an input pair, two self-biased inverters and a driver in each
   chain, ``tone_path`` finished at typical and fast but stopped at
   1.1 ms at slow.

Cause
   The trace showed the second inverter's output at -4.3 V in an iterate
   and the driver's output at 51 V, which turned a cascode switch hard on
   and drove the cascode source ``cn`` to 64 V.

Fix
   One inverter drives each driver, and each drive node carries 1 pF, so
   the drive can move only about its slew rate times the step in one
   Newton iteration. The 1 pF moved the delay with the input level (84 ns
   of skew at slow with drivers of 1 um), so the drivers are twice as
   wide. A cascode source still jumped to 3.8 V at the first edge of one
   slow mismatch seed with a largest step of 0.5 us, because in an iterate
   it follows the switch that is turning off, so the decks take 0.2 us
   (next note).

Method and largest step of the whole-circuit decks
--------------------------------------------------

Symptom
   With a largest step of 0.5 us and gear, the limiter with a 1 pF drive
   load and 5 MOhm couplings stopped ``tone_path`` at 0.14 ms on the first
   mismatch seed at slow.

Cause
   Survival is a draw at each edge, so one setting is judged by how many
   runs of the 15 corners and seeds (tt, slow and fast, each nominal and
   with four mismatch seeds) finish.

Fix
   The decks share ``benches/transient.inc``: gear, reltol 1e-3, vntol
   10 uV, abstol 100 pA and a largest step of 0.2 us. The candidates that
   were run on ``tone_path``, outside CI, with eight or nine runs side by
   side:

   .. list-table::
      :header-rows: 1

      * - Limiter
        - Setting
        - Runs
        - Finished
        - Wall time a run
      * - landed (polarity mux, delayed turn-off)
        - gear, 0.5 us
        - tt nominal
        - 0 (stopped at 1.09 ms)
        - 
      * - pair, three stages a chain
        - gear, 0.5 us
        - tt seeds, slow and fast nominal
        - 5 of 6 (slow stopped at 1.14 ms)
        - 200 s
      * - pair, three stages a chain
        - slow nominal alone: trap 0.5 us; 1 pF on ``cp`` and ``cn``;
          the same with trap; gear 0.2 us
        - 4
        - trap stopped at 0.24 ms, the capacitors alone at 1.09 ms, the
          other two finished
        - 169 s, 344 s
      * - pair, three stages a chain, 1 pF on ``cp`` and ``cn``
        - trap, 0.5 us
        - slow seed 1 and five fast runs at 1.08 V
        - 4 of 6
        - 180 s
      * - pair, two stages a chain, no drive load
        - gear, 0.5 us
        - four fast runs at 1.08 V
        - 3 of 4 (seed 1 stopped at 0.96 ms, ``drv_p`` at 5 V in an
          iterate)
        - 180 s
      * - pair, two stages a chain, 1 pF drive load, 10 MOhm couplings
        - gear, 0.5 us
        - 15
        - 15, but 84 ns of limiter skew and 309 us of limiter start-up at
          slow
        - 272 to 490 s
      * - the same with 0.5 pF and 5 MOhm
        - gear, 0.5 us
        - slow seed 1
        - stopped at 1.14 ms
        - 
      * - final: 1 pF, drivers twice as wide, 5 MOhm
        - gear, 0.5 us
        - 7 of the 15 before the run was ended
        - 6 of 7 (slow seed 1 stopped at 0.14 ms)
        - 250 s
      * - final
        - gear, 0.2 us
        - 15
        - 15, 420 to 422 edges each
        - 391 to 700 s

   The runs at 1.08 V were meant for the fast corner and took the slow
   supply by a slip in the run script, so they count as the fast-and-hot
   crossing at low supply. Each row after the first was drawn from the
   traces of the stopped runs before it.

Limiter skew after the input pair
---------------------------------

Symptom
   With an input pair of gain 5 ahead of the coupling capacitor of each
   chain, ``limiter_delay`` gave a skew of -514 ns between 32 and 140 mV.

Cause
   The pair clipped at 140 mV, and a clipped sine through the 4 kHz
   high-pass of the coupling crosses zero earlier than a sine does.

Fix
   The pair is degenerated by 100 kOhm on each side, which keeps it
   linear past 140 mV at a gain near 1. The chain's own inverters give
   the gain, as before.

Edge delay moves with the input's slope
---------------------------------------

Symptom
   With the degenerated pair, ``limiter_delay`` still gave -110 ns of
   skew on the falling edge of ``drv_p``.

Cause
   The drivers switch at a trip point below mid-supply so that one switch
   turns on before the other turns off. Each edge then moves by the trip
   offset over the input's slope, the falling edge earlier and the rising
   edge later, which changes the duty cycle but not the centre of the low
   interval.

Fix
   The bench reads the delay of the centre of the low interval, the
   quantity that the phase error is defined on. With the final limiter the
   skew is 40.7 ns at typical, 47.5 ns at slow and 36.4 ns at fast
   (``signoff sim`` of ``limiter_delay`` at the three corners).

Edge count twice too high
-------------------------

Symptom
   ``tone_path`` printed 482.47 edges for a run of 10 ms at 20 kHz, and
   482 is not a whole number.

Cause
   In an ngspice ``let``, ``>`` redirects the output to a file, so the
   comparison vector was the drive voltage itself.

Fix
   The bench compares with ``gt``, and a test deck with a 1 kHz sine gave
   the 10 crossings expected.

Limiter delay depends on the input level
----------------------------------------

Symptom
   ``limiter_delay`` measured the switch drive 10.6 us ahead of the input
   crossing at 32 mV and 6.3 us ahead at 140 mV, a skew of 31 deg at 20 kHz
   against a budget of 0.5 deg.

Cause
   The first inverter was biased by a 20 MOhm resistor from its own output.
   Its gain divides that resistance (the Miller effect), so the coupling
   capacitor saw about 1 MOhm and formed a high-pass near 40 kHz, whose lead
   changed with the inverter's large-signal gain.

Fix
   The bias resistor is fed from a replica inverter with input and output
   joined. The coupling corner is now fixed at about 2 kHz, and its lead is
   common to I and Q. The splitter's dummy load has the same replica.

Comparator hysteresis ratio
---------------------------

Symptom
   A cross-coupled to diode-load ratio of 1.08, the weak-inversion value for
   5 mV, gave no latching at all.

Cause
   The long input devices have a low output resistance (gds/Id of 0.45 to
   0.65 /V at l = 4 um), which takes about 12% of the loop gain.

Fix
   A ratio of 1.2 gives 5.07 mV at typical. The hysteresis is steep near
   the ratio of 1.1 at which latching starts.

Filter output ripple
--------------------

Symptom
   With 2 mV in quadrature through the amplifier-modulator, the ripple at
   vout is 6.5 mV peak to peak, against a bound of 2 mV that the design
   review set for vout.

Cause
   A first-order 300 Hz filter passes G A v_in / (w tau) of a quadrature
   half-sine, 6.0 mV at 20 kHz. Only the comparator sees this ripple, and it
   sees it behind its 2 kHz prefilter.

Fix
   The bound is held at the comparator behind the prefilter (row
   ``cmp_input_ripple``), where the ripple is 0.25 mV.

Start-up read from the supply current
-------------------------------------

Symptom
   ``startup`` gave a bias start-up of 772 us, although the reference had
   settled within the supply ramp.

Cause
   The figure was the last time the supply current left a 5% band, and the
   limiter's switching spikes cross that band in every period.

Fix
   The bench follows the reference current itself, as the voltage over the
   bias resistor, and times both start-ups from the start of the ramp.

Limiter start-up margin
-----------------------

Symptom
   With the replica bias the limiter reached a steady drive 246 us after the
   ramp, against a limit of 250 us.

Cause
   The 20 MOhm bias resistor and the 4 pF coupling capacitor settle with an
   80 us time constant.

Fix
   The bias resistor is 10 MOhm (4 kHz corner, its lead common to I and Q),
   and the drive is steady 206 us after the start of the ramp at typical.

Tone read before the filter settled
-----------------------------------

Symptom
   ``tone_mv`` after the drop to 100 uV was read 2.5 ms after the drop.

Cause
   At tau = 0.53 ms about 1.3 mV of the 254 mV locked output remained, a 10%
   error on the 12.7 mV reading.

Fix
   The lock-on run is 30 ms long and reads the tone 5 ms after the drop.

Lock-on start phase
-------------------

Symptom
   With the redrawn limiter the lock-on runs at typical read a start phase
   of -135.6 deg (the reset state 224 deg behind the tone) where the
   specification's case is 238 deg.

Cause
   The tone's phase in ``lockon`` was moved by the change of the limiter's
   lead measured in ``held_drive`` at code 16, and the lead of the reset
   state at code 1 moved by 13.6 deg less.

Fix
   ``tone_deg`` in ``lockon`` is set from the lock-on's own start reading,
   218.2 deg, so the reset state starts 238 deg behind the tone at
   typical. The start differs at slow and fast, where the limiter's lead
   differs, and each run prints it as ``start_deg``.

Time reversal in the logic's co-simulation
------------------------------------------

Symptom
   Two lock-on runs of a ``.ci/run`` (typical and fast, mismatch seed 4)
   reached 30 ms and printed their figures, but their logs also hold
   "Error: time reversal (...) in Icarus Shim VPI!", 13 to 15 ns after a
   clock edge, and ``signoff run`` voided both. Just before it the log says
   "XSPICE time is behind vtime": the typical run was at 5.500013096 ms
   while Icarus already stood at 5.500013424 ms.

Cause
   d_cosim runs Icarus only over accepted steps and cannot take a step
   back. With ``delay=1n``, an output that Icarus gave more than 1 ns before
   the end of the accepted step makes d_cosim cut the step back to the
   output time plus a third of the delay (0.33 ns). When ngspice then cut
   that repeated step shorter still, its time fell behind Icarus's. With
   0.2 us steps nearly every clock edge took the cut-back route, and two
   of the 180 rising clock edges of the 15 runs lost the draw.

Fix
   The d_cosim output delay is now 1.25 times the largest step
   (0.25 us). An output then always falls within the delay of the
   step's end, so d_cosim schedules it directly and never cuts an
   accepted step back. The logic's outputs follow its clock edge by
   0.25 us, against a clock period of 2.5 ms.

A slow lock-on run stops after the change of output delay
---------------------------------------------------------

Symptom
   In the ``.ci/run`` after the output delay of the logic's co-simulation
   went from 1 ns to 0.25 us, the lock-on run at slow with mismatch seed 1
   stopped at 22.69 ms with "Timestep too small" (trouble with node
   ``inp``). Its log holds the kit's warnings that the modulator's
   resistors (R_x and the source resistors) passed their ``vmax`` just
   before. The same run had reached 30 ms with the 1 ns delay; the other
   14 lock-on runs reached 30 ms with no co-simulation error.

Cause
   Two traced reruns of that run's deck (a diagnosis aid outside the
   project that prints every device whose terminals pass a bound at each
   Newton iterate) stopped at the same time. With a bound of 5 V, nearly
   every drive edge had iterates past it, and Newton recovered from each.
   In those iterates the cascode source of the pair whose switches turn
   (``cp`` or ``cn``) went above the supply, to 2.0 V at 0.156 ms, and the
   switch that turns on then drove its output to 16.6 V through R_L. The
   first iterate of the stop, at 22.69510 ms, held ``cp`` at 8.4 V and
   ``cn`` at 6.0 V with both outputs near 0 V; the next put the FVF's
   nodes past 10 kV. In an iterate the switch that turns off is still
   linearised as conducting, so its source follows its gate, and
   ``cp`` and ``cn`` had 10 fF of wire load to hold them and the outputs
   30 fF. Above the supply the copy PMOS's drain junction conducts, and
   the kit's PSP limits no step of it.

   The same happens sooner with a largest step of 0.5 us: ``tone_path``
   at slow with mismatch seed 1 stopped at 0.14 ms, within the limiter's
   start-up. The first iterate past 1.5 V held both drives near 1 V, so
   both switches of ``cp`` were off, and the next put ``cp`` at 9 kV.
   That setting served as the stress case for the fix.

Fix
   Each cascode source has 1 pF of MIM to vdd (``CHp``, ``CHn``), which
   holds it through the make-before-break overlap, and each output has
   5 pF to vss (``COp``, ``COn``), which with R_L puts a pole at 1.2 MHz
   that keeps the switching spikes from the filter op-amp. In an
   iterate the capacitors add C over the step to each node's
   conductance. Gain and noise did not move (``signoff sim`` of
   ``ampmod_ac`` and ``ampmod_noise`` at the three corners: 40.74, 42.52
   and 39.86 dB; 24.3, 23.9 and 25.5 nV/rtHz). The FVF loop's common-mode
   phase margin fell from 56.8, 72.9 and 51.6 deg to 55.3, 66.6 and
   51.4 deg at typical, slow and fast (``fvf_loop``), through the
   outputs' capacitors; its limit is 45 deg. The variants were run
   outside CI on ``tone_path`` with a largest step of 0.5 us
   (``--at max_step=0.5u``), up to twelve runs side by side:

   .. list-table::
      :header-rows: 1

      * - Modulator
        - Runs
        - Finished
      * - landed (wire loads only)
        - tt, slow and fast, seeds 1 to 4
        - 11 of 12 (slow seed 1 stopped at 0.14 ms)
      * - 1 pF on ``cp`` and ``cn``
        - slow, seeds 1 and 2
        - 1 of 2 (seed 2 stopped at 0.69 ms)
      * - 2 pF on ``cp`` and ``cn``
        - slow, seeds 1 and 2
        - 1 of 2 (seed 2 stopped at 2.64 ms)
      * - 5 pF on each output
        - slow, seeds 1 and 2
        - 0 of 2 (stopped at 0.11 and 1.77 ms)
      * - 1 pF on ``cp`` and ``cn`` and 5 pF on each output
        - tt, slow and fast, seeds 1 to 4
        - 12 of 12, 419 to 422 edges

   The landed design lost one run of twelve in this count, and each
   capacitor alone lost a run that the landed design finished, so the
   count separates the variants only weakly. The lock-on runs decide: in
   the ``.ci/run`` on the capacitors (deck setting unchanged, gear and
   0.2 us) all 15 lock-on runs reached 30 ms, with 12 of 12 ``tone_path``
   runs (419 to 422 edges), ``held_drive`` and the three ``startup`` runs.

Lock-on error at slow after the modulator's capacitors
------------------------------------------------------

Symptom
   In the ``.ci/run`` on the modulator's capacitors, the lock-on runs at
   slow with mismatch seeds 3 and 4 end at code 3, 7.41 deg from the tone,
   where the nominal run and seeds 1 and 2 end at code 2 (0.65 to
   0.89 deg). Before the capacitors, seeds 2 to 4 read 0.87 to 1.04 deg.
   Row ``lock_on`` (8 deg) is met; the stretch row ``lock_on_stretch``
   (5 deg) is missed.

Cause
   The four capacitors are kit devices with a mismatch draw of their own,
   and ngspice takes the draws in netlist order, so a seed no longer gives
   the other devices the draw it gave them before (checked with a small
   deck: four ``cap_cmim`` placed ahead of one NMOS changed that NMOS's
   current at seed 3 from 14.00 to 13.74 uA). Seeds 3 and 4 are therefore
   new samples, and in both the last search trial (code 3) was kept where
   the nominal run cleared it. The zero lies between codes 2 and 3 at slow,
   and one code there is a step of about 6.7 deg. Which offsets (filter op-amp,
   comparator, R_L) turned the decision is not analysed yet.

Fix
   None yet. The miss stands in ``signoff/pending`` under
   ``lock_on_stretch``. The offsets behind it are broken down in the
   note on the filter output's offset below.


FVF feedback PMOS in triode at slow
-----------------------------------

Symptom
   At slow with an input common mode of 0.43 V, the FVF feedback PMOS
   (P2) had a V_SD of 4 mV, and 61 mV at 0.35 V, while its copy (P3) sat
   at 353 mV. The copy was then no ratio, and the gain read 42.5 dB at
   slow against 40.7 dB at typical and 39.9 dB at fast. The noise at fast
   was 25.5 nV/rtHz against 25.

Cause
   P2's V_SD is VDD - v_in - V_SG1, and P1 (``MFp``, ``MFn``) was drawn
   as one finger of 160 um. The kit's PMOS model gives fingers much
   wider than about 20 um a far higher threshold. At slow, at P1's
   10.4 uA, the same 160/3 um device needs a V_SG of 0.67 V as one finger
   and 0.44 V as 16 fingers of 10 um.

Fix
   P1 is 320/3 um in 32 fingers of 10 um, and P2 and P3 are built from
   one 10/1 um unit. With P2 saturated, the gain is k R_L/R_x times the
   FVF's follower gain, which is 0.80 to 0.90 over the corners. The
   loop gain in differential mode is only 12 to 19 dB there, because
   gm2 R_x equals V_ocm/(A n U_T), about 0.1, and the current sinks load
   P1's drain. The copy ratio is therefore 10:7 (seven units in P2, ten
   in P3) instead of 3:2, which centres the gain on 40 dB. A sink unit of
   twice the length on each side raises P1's current by 4.5% and keeps
   V_ocm at 0.48 V at typical. ``CCp`` and ``CCn`` grew from 30 to 36 um
   square, which brings the FVF's common-mode phase margin at fast from
   49.7 to 54.7 deg. The figures below come from ``signoff sim
   signoff/foglid.toml BENCH --corner CORNER --samples 0`` on the
   schematic, with the filter cell as the load:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Typical
        - Slow
        - Fast
      * - Lowest V_SD of P1, P2 and P3 at 0.28, 0.35 and 0.43 V
          (``ampmod_op``)
        - 336, 406, 413 mV
        - 386, 316, 236 mV
        - 163, 232, 312 mV
      * - P3 V_SD less P2 V_SD at 0.35 V
        - 76 mV
        - 104 mV
        - 27 mV
      * - Output common mode at 0.35 V
        - 481 mV
        - 558 mV
        - 388 mV
      * - Gain at 10, 20 and 30 kHz (``ampmod_ac``)
        - 40.31 to 40.32 dB
        - 40.48 dB
        - 39.50 to 39.51 dB
      * - Noise at 20 kHz (``ampmod_noise``)
        - 18.6 nV/rtHz
        - 18.6 nV/rtHz
        - 19.7 nV/rtHz
      * - FVF phase margin, differential and common mode (``fvf_loop``)
        - 75.7, 59.0 deg
        - 80.0, 62.1 deg
        - 81.6, 54.7 deg

   P3 stays 27 to 104 mV further from triode than P2, since its drain is
   set by the switch's V_SG, and both are saturated, so the ratio moves
   by under 1%. The lowest V_SD is P1's at 0.28 V and fast, where the
   level shift is at its limit: a larger shift would take P1's drain,
   0.25 V at slow, closer to the sinks' saturation.

   With the new modulator, ``tone_path`` at typical, slow and fast, four
   mismatch seeds each (``signoff sim signoff/foglid.toml tone_path
   --corner slow -j 4``, and the same at the other corners), ran every
   run to 10.5 ms, with 422 edges in each run at typical and slow and 418
   to 422 at fast. Because the four seeds gave the same count at typical
   and at slow, ``signoff sim`` reported row ``tone_path_edges`` there as
   not measured, with nothing to show that mismatch acts, so the bench
   now prints the filter output (``output_mv``) beside the count. The
   ripple behind the comparator's prefilter (``lpf_ripple``) is 0.24,
   0.16 and 0.61 mV at typical, slow and fast.

Shifter steps fall with the code
--------------------------------

Symptom
   On the 20 kHz band, with the splitter and limiter as load, the phase
   step between adjacent codes fell from 6.7 deg at code 0 to 1.6 deg at
   code 31 at slow (5.5 to 1.7 deg at typical, 4.5 to 1.8 deg at fast).
   With the half step, a lock near code 0 could sit 3.3 deg from the
   zero, and one decision turned by an offset cost a whole 6.7 deg code.

Cause
   The all-pass moves by 2 arctan(wRC), and the bank added C linearly
   with the code, so the step shrank as wRC grew. Over a reach of 110 deg
   no linear bank does better than a step ratio of about 3.

Fix
   The bank is split into four segments. Code4 and code3 select the
   segment, and each segment has its own base capacitor and its own unit
   for the lower three bits and for the half step:

   .. list-table::
      :header-rows: 1

      * - Codes
        - Unit of code2 to code0
        - Half step
        - Base added at the first code
      * - 0 to 7
        - 259 fF
        - 130 fF
        - none
      * - 8 to 15
        - 297 fF
        - 149 fF
        - 2096 fF
      * - 16 to 23
        - 404 fF
        - 202 fF
        - 2420 fF
      * - 24 to 31
        - 654 fF
        - 327 fF
        - 3345 fF

   The segments are thermometer coded (code4 or code3, code4, code4 and
   code3), so the pieces added to the unit sit beside the pieces of the
   segment below. Every piece has its own T switch to a segment node,
   whose switch is gated by the segment's bits and whose tee an inverter,
   NOR or NAND of those bits holds at vdd while off. A single NMOS with
   its gate and source at vss leaks into a floating bottom plate at fast,
   so the far side of every off switch is held at vdd, never at vss. The
   bits are static during a trial, so the decoding sees no tone-rate edge.
   The rppd bank is unchanged, and the MIM area is 8,440 um2 (12.7 pF),
   about as before (8,400 um2). The bank has 71 MOSFETs where it had 25.

   The sizes were chosen by a scratch script outside the project, which
   fitted 2 arctan(k (C + C_0)) to each run of ``tps_reach``, band and
   corner, kept each code's residual, and searched the seven capacitor
   values for the smallest quantisation error (the larger of the half step
   and the step less the half step) with a largest step of at most 4.45
   deg and a reach of at least 98 deg at fast, over RC scalings between
   fast and slow as well as at the corners. The step is largest where the
   phase passes 90 deg, which happens inside the top segment at typical
   only, so the three corners alone do not bound it.

   Phase at each code on the 20 kHz band at slow, from the schematic
   (``signoff sim signoff/foglid.toml tps_reach --corner slow
   --samples 0``, which prints the table in its log), half step off, and
   the half step at that code:

   .. list-table::
      :header-rows: 1

      * - Code
        - Phase (deg)
        - Step from the code below (deg)
        - Half step (deg)
      * - 0
        - -4.43
        - 
        - 2.28
      * - 1
        - -8.86
        - 4.43
        - 2.12
      * - 2
        - -13.12
        - 4.26
        - 2.10
      * - 3
        - -17.34
        - 4.22
        - 1.94
      * - 4
        - -21.58
        - 4.23
        - 2.01
      * - 5
        - -25.65
        - 4.07
        - 1.89
      * - 6
        - -29.71
        - 4.06
        - 1.85
      * - 7
        - -33.55
        - 3.84
        - 1.96
      * - 8
        - -37.74
        - 4.18
        - 2.27
      * - 9
        - -42.18
        - 4.44
        - 2.10
      * - 10
        - -46.42
        - 4.24
        - 2.04
      * - 11
        - -50.50
        - 4.08
        - 1.93
      * - 12
        - -54.53
        - 4.03
        - 1.88
      * - 13
        - -58.32
        - 3.79
        - 1.80
      * - 14
        - -62.02
        - 3.71
        - 1.74
      * - 15
        - -65.53
        - 3.51
        - 1.73
      * - 16
        - -69.52
        - 3.99
        - 2.26
      * - 17
        - -73.97
        - 4.44
        - 2.12
      * - 18
        - -78.15
        - 4.18
        - 2.00
      * - 19
        - -82.10
        - 3.95
        - 1.79
      * - 20
        - -85.83
        - 3.73
        - 1.77
      * - 21
        - -89.34
        - 3.51
        - 1.59
      * - 22
        - -92.65
        - 3.32
        - 1.50
      * - 23
        - -95.70
        - 3.05
        - 1.49
      * - 24
        - -99.45
        - 3.74
        - 2.23
      * - 25
        - -103.81
        - 4.36
        - 2.03
      * - 26
        - -107.80
        - 3.99
        - 1.85
      * - 27
        - -111.43
        - 3.64
        - 1.70
      * - 28
        - -114.77
        - 3.34
        - 1.55
      * - 29
        - -117.82
        - 3.05
        - 1.43
      * - 30
        - -120.63
        - 2.81
        - 1.32
      * - 31
        - -123.22
        - 2.59
        - 1.21

   The same bench at typical and fast (``--corner tt``, ``--corner
   fast``) and on the other bands gives:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Largest step (deg)
        - Smallest step (deg)
        - Reach at 10, 20, 30 kHz (deg)
        - Reach at 19.9, 29.9 kHz (deg)
        - Half step over the step above
      * - slow
        - 4.44 (20 kHz, codes 9 and 17)
        - 2.53
        - 117.6, 118.8, 116.5
        - 133.9, 138.7
        - 0.40 to 0.52
      * - typical
        - 4.44 (20 kHz, code 24 to 25)
        - 2.75
        - 108.9, 109.9, 108.0
        - 127.3, 134.1
        - 0.40 to 0.51
      * - fast
        - 4.36 (20 kHz, code 24 to 25)
        - 2.80
        - 98.8, 99.6, 98.1
        - 119.0, 127.9
        - 0.40 to 0.51

   With the four mismatch seeds at each corner (``--samples 4``) the
   largest step is 4.40 to 4.45 deg at slow, 4.33 to 4.44 deg at typical
   and 4.26 to 4.36 deg at fast, the smallest is 2.53, 2.75 and 2.80 deg
   or more, and the reach at fast is 98.1 to 99.6 deg.

   The half step is 0.45 to 0.52 of the step above inside a segment at
   slow and 0.50 to 0.51 at typical and fast. At codes 7, 15 and 23, whose
   step above is the jump into the next segment, it is 0.47, 0.43 and
   0.40, and at code 31 it is 0.47 of the step below. The larger of the
   half step and the step less the half step, which bounds the
   quantisation at the lock, is at most 2.29 deg at slow, 2.26 deg at
   typical and 2.21 deg at fast. The reach at fast is 98.1 deg, short of
   the 100 deg aimed at, because more reach there would raise the largest
   step at slow and typical. The code-1 phase at 20 kHz and typical moved
   from -8.87 to -7.45 deg and the code-16 phase from -77.7 to -60.0 deg
   (a copy of the typical run of ``tps_reach`` with the previous bank), so
   the reset state's drive moves 1.4 deg earlier. The lock-on was not run
   with the new bank.

First segmented bank short of reach at fast
-------------------------------------------

Symptom
   The first segmented bank, sized with an ideal arctangent and RC scaled
   by 1.21 at slow and 0.85 at fast, reached 94.5 deg at fast on the
   10 kHz band, under the 95 deg of row ``phase_reach``.

Cause
   Fitted to the runs, the bank's RC at slow is 1.48 times that at fast,
   not 1.42, and the fixed capacitance on the bank node is 260 to 480 fF
   by band, not 240 fF. The top codes at fast therefore moved less than
   the sizing assumed.

Fix
   The capacitor values are searched on the fitted curves of each run
   with each code's residual kept (previous note).

Largest step at typical above both extremes
-------------------------------------------

Symptom
   A bank sized on the slow and fast runs alone gave a largest step of
   4.49 deg at typical (20 kHz, code 24 to 25), where slow and fast gave
   4.40 and 4.41 deg.

Cause
   At a given code the step is largest for the RC that puts the phase at
   90 deg, and at typical that point falls inside the top segment.

Fix
   The search also takes RC scalings between the corners, with the
   residuals interpolated, and the largest step at typical is now
   4.44 deg.

Half step short at the end of a segment
---------------------------------------

Symptom
   The half step at codes 7, 15 and 23 was 0.34 of the step above them,
   so a lock there could sit 2.9 deg from the zero at slow where 2.2 deg
   was expected.

Cause
   The half step follows the unit of its own segment, while the step
   above the last code of a segment is the jump into the next one, which
   the search on the largest step had made nearly twice that unit.

Fix
   The search minimises the larger of the half step and the step less
   the half step, under the same limits on the largest step and the
   reach. The ratio is now at least 0.40 and the bound 2.29 deg at slow.

Off segments add lag after they switch off
------------------------------------------

Symptom
   A transient of the shifter alone at 20 kHz (tone through the source
   resistor, splitter and limiter as load, codes held 0.6 ms each in the
   order 1, 16, 8, 12, 14, 15, 31, 7, 23, 24) read its phase within
   0.1 deg of ``tps_reach`` at most codes, but 0.63 deg more lag at
   code 7 after code 31 at slow (0.38 deg at fast), 0.35 deg at code 15
   and 0.22 deg at code 14. The error held through each 0.6 ms window.
   This was a scratch deck outside the project.

Cause
   A segment that switches off leaves its segment node at vss, and at
   slow the leakage that lifts it takes far longer than a trial (the node
   read -18 mV 0.6 ms later). The switches of the bits that stay on then
   join their pieces' tees and bottom plates to the floating segment node,
   and those wire loads and junctions sit in series with the whole
   segment, about 50 fF at code 7. In the operating point of the AC bench
   the floating nodes sit near vdd with those switches off, so the bench
   reads less capacitance. With 100 GOhm from each segment node to vss in
   a copy of the slow run of ``tps_reach``, the AC phases matched the
   transient (code 7: -34.18 against -34.25 deg), and every code of the
   20 kHz band read up to 0.63 deg more lag than the bench (codes 7, 15
   and 23), with steps of 2.59 to 4.48 deg, still positive and under
   4.5 deg.

Fix
   None at the time. Gating each piece's own switch with its segment bits
   (a NAND a piece, about 70 more MOSFETs) would have isolated the pieces
   of an off segment. The bank was later redrawn so that no segment node
   floats; see the note on segment nodes without a driven level.

Lock-on start phase at slow and fast
------------------------------------

Symptom
   With the tone's phase fixed against ``ref`` (``tone_deg`` 218.2), the
   lock-on runs printed ``start_deg`` -122.3 at typical, -99.1 at slow
   and -159.2 at fast, so rows ``lock_slow``, ``lock_fast`` and
   ``lock_on`` were judged from 261 and 201 deg there instead of 238 deg.

Cause
   The reset state's drive phase is the phase of the shifter at code 1,
   the splitter's I output and the limiter, and each of these moves with
   the corner and the mismatch draw.

Fix
   ``lockon`` reads the reset state's drive before the tone starts and
   sets the tone's phase from it within the same run. The transient is
   stopped at 1.45 ms, the centres of ten low intervals of ``drv_p``
   from 0.9 ms give the drive's phase, the tone's phase source is
   altered and the transient resumes. The tone starts at 1.5 ms and the
   first clock edge follows 0.5 ms later, so the sequence keeps its
   timing against the tone. Row ``start_phase`` holds ``start_deg``,
   which the post script reads after the tone has started, at
   -122 +/- 1 deg at every corner and seed. The first run at typical
   (``signoff sim signoff/foglid.toml lockon --corner tt --samples 0``)
   read -121.97 deg.

A second transient hangs the logic's co-simulation
--------------------------------------------------

Symptom
   A deck that ran a short transient, then ``alterparam``, ``reset`` and
   the lock-on transient never finished the second transient: ngspice
   waited with no CPU time used.

Cause
   d_cosim loads Icarus once for the run, and Icarus cannot start its
   simulation again at time zero in the same process.

Fix
   The lock-on reads its start phase inside one transient, with
   ``stop when``, ``alter`` and ``resume`` (a small deck with the logic
   alone checked that the logic's outputs and the altered source both
   carry on after ``resume``).

Filter output offset with the drive running
-------------------------------------------

Symptom
   ``output_offset`` (the whole circuit with no tone, the drive running
   at code 16 on I+, vout - vmid averaged over the last 20 tone periods
   of a 6 ms run) read -6.02, -2.75, 6.34 and 9.85 mV with mismatch seeds
   1 to 4 at typical, -5.98, -2.28, 7.57 and 11.83 mV at slow and -6.04,
   -3.33, 6.88 and 9.86 mV at fast, against 3 mV. The run without
   mismatch read -1.17 mV at typical.

Cause
   Each share was taken from a copy of the seed's run in which the kit's
   mismatch wrappers still drew every device's random numbers but scaled
   one group's to zero, so every other device kept its draw. A share is
   the seed's offset less the offset with that group nulled, in mV at
   vout (schematic, whole circuit, 6 ms each):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Seed
        - Offset
        - Filter op-amp
        - Reference path (drive)
        - R_L
        - Rest, with the op-amp's systematic offset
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

   The filter op-amp's input offset reaches vout times the noise gain of
   3. Its input pair had 80 um2 and its PMOS mirror 8 um2, with the
   mirror's gm 0.39 of the pair's, and a DC run of the filter alone over
   40 seeds gave 1.95 mV sigma at vout. The nominal -1.17 mV is the
   op-amp's own systematic offset, because its second stage ran at a
   lower current density than the mirror.

   The reference path's share is a product. The FVF's own mismatch is
   chopped by the switches into a square wave at outp - outn, and the two
   drive chains differ in duty with the limiter's mismatch. At slow,
   seed 3 holds ``drv_n`` low for 62% of the period and ``drv_p`` for
   50%, both for 13%, and while both are low each cascode source feeds
   both outputs, so the square wave leaves a mean. At typical, nulling
   the FVF's mismatch instead removes 2.86 and 4.79 mV from seeds 3 and
   4, close to the reference path's share, while the switches, the P3
   copies, the bias cell and the filter's resistors move no seed by more
   than 0.4 mV. R_L (3,358 um2 each) gives -1.6 to +0.8 mV, as design
   review R5 expected.

Fix
   The op-amp's pair is 160/8 um (1,280 um2) and its mirror 12/6 um
   (72 um2), both at the landed W/L, so the pair's V_GS and the mirror's
   V_SG stay as they were. The larger mirror's pole came near the
   crossover (pm_lpf 53 deg at typical with a mirror of 16/8 um), so the
   Miller capacitor is 4.7 pF instead of 1.9 pF. M6 is a tenth wider than
   the mirror's density, which centres the systematic offset. A pair of
   320/4 um gave the same offset, but its lower V_GS lifted the tail. At
   slow, with the modulator's present output common mode of 0.67 V, the
   pair then had 72 mV of V_DS at +254 mV of output (92 mV with 160/8 um,
   from a DC run of the filter), and that output fell 0.35% short. The
   filter alone now gives 0.56 mV sigma at vout over the same 40 seeds and
   a systematic offset of -0.08, -0.27 and 0.25 mV at typical, slow and
   fast. ``lpf_loop`` gives 69.0, 72.9 and 63.5 deg of phase margin, and
   ``lpf_ripple`` 0.26, 0.23 and 0.64 mV behind the prefilter.
   ``tone_path`` finished all 12 runs on it (three corners, four seeds
   each) with 419 to 422 edges.

   ``output_offset`` now reads -2.66, -0.17, 4.42 and 6.75 mV at
   typical, -2.69, 0.38, 5.65 and 8.61 mV at slow and -2.47, -0.71, 5.07
   and 7.07 mV at fast (``signoff sim signoff/foglid.toml output_offset
   --corner tt``, ``slow`` and ``fast``, on the schematic), and its ripple
   at most 0.62 mV. Seeds 3 and 4 still miss the row at every corner, with
   2.6 to 6.1 mV of the drive and FVF product alone, which the filter
   cannot tell from a tone. The row stands in ``signoff/pending``. The
   remedy lies in the limiter's chains (equal duty) or in the FVF's
   matching. The vmid divider was left as it is, because vout - vmid does
   not see its error, and so were the filter's resistors (0.18 mV sigma in
   the same DC run).

   The reading starts 5 ms after power-up. A copy of the slow run with
   seed 4 (on the 320/4 um pair) that also measured earlier windows gave
   means of 9.61, 8.92 and 8.73 mV over 3 to 4, 4 to 5 and 5 to 6 ms, so
   about 0.07 mV of settling remains in the reading.

Drive chains of unequal duty
----------------------------

Symptom
   After the filter op-amp's redraw, ``output_offset`` read -1.53, 3.24,
   -0.80 and 1.06 mV at fast with mismatch seeds 1 to 4 (the ``.ci/run``
   on 8e85f66, and the same again from ``signoff sim
   signoff/foglid.toml output_offset --corner fast``, schematic), so seed
   2 misses the 3 mV row.

Cause
   A copy of that seed's run with the drives and the limiter's nodes saved
   read, over the last millisecond: ``drv_p`` low for 51.2% of the period,
   ``drv_n`` for 62.8%, both for 14.0%, so ``drv_p`` alone for 37.2% and
   ``drv_n`` alone for 48.8%. outp - outn read -6.12 mV while ``drv_p``
   alone was low and +6.69 mV while ``drv_n`` alone was, a chopped FVF
   offset whose mean, 1.26 mV, the filter passes as 3.24 mV at vout.

   The two chains are unequal by construction. The pair's tail is a
   resistor (67 k), and only the input side's gate moves, so much of its
   signal current goes into the tail and the other drain barely swings:
   in that run ``d_p`` swung 165 mV peak to peak and ``d_n`` 33 mV. The
   chain fed from the quiet drain turns a trip point a few mV off its
   replica into a large change of duty, and its slow edges also make most
   of the overlap of the two drives. A scratch deck of the splitter and
   limiter alone at 20 kHz (the splitter driven at 0.1 V, 94 to 147 mV
   peak to peak at the limiter's input), with four seeds, gave at typical
   ``drv_p`` low for 47.7 to 52.3% and ``drv_n`` for 53.8 to 64.9%, and an
   overlap of 1.5 to 17.2% (0.25 to 17.1% at slow, 4.2 to 22.7% at fast).

Attempts
   1. A limiter with equal chains: the tail a current source (three
      2/8 um NMOS from a 2/8 um diode fed with 1 uA through 700 k from
      the supply), the pair's common mode at 0.6 of the supply for the
      source's headroom, and 50 k of degeneration a side, so that each
      drain's gain stays near 1. The drains then swung 125 and 114 mV
      peak to peak at typical in the scratch deck, and the two duties
      matched (48.6 to 52.0% and 48.5 to 51.6% with the four seeds at
      typical), but the overlap fell to 0 to 2.0%: several seeds turned
      one switch off before the other on, which leaves ``cp`` or ``cn``
      without a path. With the replica's NMOS 8% wider (1.08 um), its
      point sits a few mV under the inverters' trip, each drive is low a
      little over half the period, and the overlap was 3.6 to 14% at that
      input and 6.5 to 27% with 32 mV at the limiter, over the four
      seeds at every corner. On the whole circuit this limiter gave
      ``output_offset`` -2.27, 1.36, 0.78 and 0.33 mV at typical, -2.20,
      1.06, 0.58 and 0.45 mV at slow and -2.29, 1.87, 1.17 and 0.18 mV
      at fast, at most 0.87 mV of ripple, 12 of 12 ``tone_path`` runs
      with 420 to 422 edges, a limiter skew of 40.2, 51.9 and -44.9 ns
      and a limiter start-up of 152, 107 and 97 us at typical, slow and
      fast (``signoff sim`` of each bench, schematic). But only 12 of the
      15 lock-on runs finished: at slow with seed 1 the operating point
      failed (gmin and source stepping failed, "Too many iterations
      without convergence"), and the nominal run at slow and seed 4 at
      typical stopped at 17.0003 and 22.0003 ms, 0.3 us after a clock
      edge. The finished runs read 1.624 and 1.837 deg at typical and
      fast, 1.71 to 2.09 deg with the seeds at fast.
   2. The same operating point, on its own (``op`` in a copy of the
      seed's deck), converged with the replica at 1 um and with the
      landed limiter, and failed with 1.08 um, so at that seed the
      replica's offset is what made the operating point fail.
   3. The replica at 1.04 um: that operating point failed as well, and
      the scratch deck gave an overlap of 0 to 5.0% at slow.

Fix
   None landed. Three attempts are recorded and the limiter stays as it
   was. The row stands in ``signoff/pending`` with its best landed
   figure, 3.24 mV.
   A limiter whose chains are equal needs its overlap from a part that
   does not move the operating point of the chains' first inverters
   (a lower trip point of the drivers alone, with an NMOS of 4 or 8 um
   in place of 2 um, still left an overlap of 0 at typical and slow in
   the scratch deck); none is built.

   The two stops after a clock edge were traced with the diagnosis aid
   of the shared notes (never part of the project): at slow, the first
   time points whose iterates passed 50 V held the shifter bank's
   segment switches and decoder (``xb1``, devices 55 to 71); at typical,
   the shifter op-amp. The limiter's second chain and its pair's source
   passed 50 V at the same edges, and at the survived edge of 14.5 ms as
   well. The bank's segment decoder is the same in the landed design, so
   the landed lock-on from 132 deg at slow that stopped at 17.0003 ms
   most likely stopped there too; that run was not traced.

Phase margin read 360 deg off
-----------------------------

Symptom
   With the comparator's own cell in place of the RC stand-in on ``vout``
   and ``vmid``, ``lpf_loop`` printed a phase margin of 439.8 deg at
   typical.

Cause
   The loop gain rises between 1 and 3 kHz (57.6 dB at 1 kHz, against
   54.0 dB with the stand-in) and its phase passes +180 deg there, so the
   unwrapped phase at the crossover was 259.8 deg instead of -100.2 deg.
   A margin of 439.8 deg passes any lower limit.

Fix
   The bench brings the margin into -180 to 180 deg. It then reads 79.8,
   83.0 and 75.3 deg at typical, slow and fast with the landed op-amp
   (``signoff sim`` of ``lpf_loop``, schematic).

Larger comparator devices stopped its bench
-------------------------------------------

Symptom
   With four times the area on the comparator's input pair, loads,
   cross-coupled pair and output mirror (W and L doubled), its offset
   with mismatch at typical fell to 0.31, -0.42, 0.04 and -0.03 mV for
   seeds 1 to 4 (from 0.59, -0.83, 0.09 and -0.04 mV), and a
   cross-coupled ratio of 1.17 kept the hysteresis at 4.2 to 5.3 mV. But
   one to two of the 15 ``comparator_dc`` runs of each such variant
   (three corners, nominal and four seeds) stopped with "timestep too
   small" at the rising trip point. Twice the widths at the landed
   lengths did the same.

Cause
   Not traced. The landed sizes finished all 15 runs.

Fix
   The comparator keeps its sizes, so its offset with mismatch stays at
   0.59, -0.83, 0.09 and -0.04 mV at typical, 0.62, -0.82, 0.08 and
   -0.03 mV at slow and 0.60, -0.86, 0.11 and -0.03 mV at fast, with a
   hysteresis of 4.32 to 5.67 mV (``signoff sim`` of ``comparator_dc``
   with four samples, schematic). It adds at the decision, about
   0.2 deg at 4.4 mV/deg.

Largest step of the whole-circuit decks after the redraws
---------------------------------------------------------

Symptom
   With the largest step of 0.2 us, chosen before the modulator's
   capacitors, a lock-on run took 16 to 24 min of wall time in CI and CI
   42 to 53 min, against its aim of 30 min.

Cause
   On the design before the modulator's redraw, 0.5 us read 1.781 deg at
   typical against 1.778 deg at 0.2 us, in 6.4 min against 10.8 min of
   wall time (``signoff sim signoff/foglid.toml lockon --corner tt
   --samples 0``, with and without ``--at max_step=0.5u``). On the
   redrawn modulator, segmented shifter bank and filter op-amp, the 15
   lock-on runs of row ``lock_on`` (``signoff sim signoff/foglid.toml
   lockon``, with ``--at max_step=0.5u`` for the first row, six to eight
   side by side with other runs) gave:

   .. list-table::
      :header-rows: 1

      * - Largest step
        - Finished
        - Stopped ("timestep too small")
        - Residual phase of the finished runs
        - Wall time a run
      * - 0.5 us
        - 12 of 15
        - typical seed 3 at 22.05 ms (``xbuf_cmp.net1``, at the final
          switch), slow seed 1 at 6.29 ms and fast seed 4 at 7.00 ms
          (``inp``)
        - 1.41 to 1.77 deg at typical, 3.40 to 3.80 deg at slow, 1.54 to
          1.77 deg at fast
        - 7 to 12 min
      * - 0.2 us
        - 15 of 15
        - none
        - 1.36 to 1.67 deg at typical, 3.35 to 3.67 deg at slow, 1.43 to 1.88 deg at fast
        - 13 to 21 min

   Survival stays a draw at each edge (see the note on the method and
   largest step), and every new device changes the draws.

Fix
   The decks keep 0.2 us, the largest step at which all 15 lock-on runs
   finish. CI stays over its aim of 30 min; its wall time is in the
   README.

A lock-on run at slow stops after a clock edge
----------------------------------------------

Symptom
   Outside CI, a lock-on at slow from 132 deg behind the tone (``signoff
   sim signoff/foglid.toml lockon --corner slow --samples 0 --at
   start_phase=132``) stopped at 17.0003 ms with "timestep too small"
   (node ``inp``). The runs from 30, 36, 42, 120 and 126 deg, side by side
   with it, reached their end. With a largest step of 0.5 us, the typical
   run with mismatch seed 3 had stopped in the same way at 22.05 ms.

Cause
   Not traced at the time. Both stops came soon after a clock edge,
   0.3 us and 53 us after it. The first falls where the logic's outputs
   switch the shifter's code bits, whose segment decoding added gates to
   the bank; the second named the comparator's buffer. The trace came
   later (design review R19); see the note on segment nodes without a
   driven level.

Fix
   At the time none: the 15 lock-on runs of CI, the start-phase sweep at
   typical and the other runs above reached their end, and the stop stood
   in ``signoff/pending``. The bank's redraw in the note on segment nodes
   without a driven level is the fix.


Segment nodes without a driven level
------------------------------------

Symptom
   Two open items on the shifter bank: a segment that switched off kept
   up to 0.63 deg more lag than ``tps_reach`` shows for longer than a
   trial (slow), and the lock-on at slow from 132 deg stopped at
   17.0003 ms, 0.3 us after the clock edge that switches the code bits.

Cause
   In the bank as it was, a segment node (``seg1`` to ``seg3``) reached
   the rest of the circuit only through its two segment switches, off
   while the segment was off, and through the switches of the pieces whose
   bits were on. The node, the tees of those pieces and ``seg3_mid``
   (between two series switches) then had only transistor channels for
   their DC paths. The trace of the stopped run (design review R19, made
   with the Newton-trace aid on the design before this change) put the
   bank's tees at 50 to 104 V, ``seg2`` and ``seg3`` at 3.2 to 4.5 V and
   ``seg3_mid`` at 74 to 99 V in the first iterates after the code edges
   at 14.5 ms and 17.0 ms, then NaN in the bank's switches.

Fix
   The logic decodes the pieces from segment and bit (``segment_on``,
   ``code2_on``, ``code1_on``, ``code0_on`` and ``half_on`` of
   ``rtl/align.sv``, three lines each), so every piece of segments 1 to 3
   is one T-switch to vss with its own enable, as segment 0's pieces are.
   A tee is then always driven to vdd or vss; only an off piece's bottom
   plate floats, as it must, since any DC level there would be an AC
   ground that puts the piece in. The AC benches drive the same 15 lines
   from code levels (``benches/pieces.inc``). After the change:

   - ``tps_sequence`` (the codes 1, 16, 8, 12, 14, 15, 31, 7, 23, 24 held
     0.6 ms each as a transient, against the same codes as an AC
     analysis in one deck) reads a largest difference of 0.052 deg at
     slow (``signoff sim signoff/foglid.toml tps_sequence --corner slow
     --samples 0``), against 0.63 deg before, and 0.018 deg at typical and
     0.045 deg at fast (``signoff run signoff/foglid.toml``);
   - ``make lockon-bank`` (slow, 132 deg, ``tests/cases/lockon_bank.at``,
     with the extracted core) reached its end: code 13, residual phase
     3.55 deg, locked output 265.0 mV. No trace was needed.
   - ``make lockon-sweep CORNER=slow`` (twelve start phases, extracted
     core): every run reached its end, on codes 19, 12 and 5 with
     residual phases of 0.21 to 3.88 deg (corners report).

The gain fault missed the drawn core
------------------------------------

Symptom
   Once ampmod had its layout, the planted fault that lengthens one R_x
   unit in ``xschem/ampmod.sch`` reached no simulated netlist: the rows
   simulate the extracted GDS, which the patch never touches (design
   review R20).

Cause
   A drawn block's rows see only what its layout script draws.

Fix
   Both faults of the core patch ``layout/ampmod.tcl`` and sit in
   ``signoff/ampmod.toml``: a missing via on a load string, caught by LVS
   (an open in R_L), and the last degeneration unit of the inp side drawn
   1.3 um wide instead of 13 um, aimed at the gain of the extracted core
   (37.96 dB at fast against 38.5, with its wire resistance; LVS refuses
   it too). Every inner net that a bench probes is labelled in the top
   cell, so a layout fault leaves the probes in place.

Drawing the ampmod core
-----------------------

Symptom
   The first versions of ``layout/ampmod.tcl`` failed DRC or LVS.

Cause and fix
   The failures met while the script was written, each with what the
   script now does:

   .. list-table::
      :header-rows: 1

      * - Failure
        - What the script does now
      * - the two R_L strings crossed where a string changes rows
        - the p string changes rows on Metal2 and the n string on Metal4
      * - widths off the grid, from Tcl's integer division of a width by
          two
        - halves are taken as ``$w / 2.0`` and every corner is written
          with three decimals
      * - two instances of one name (MD1 to MD4)
        - every instance has its own name
      * - the feedback and copy PMOS rows not joined to vdd
        - a Metal3 vdd track over each row, down to its sources and wells
      * - via3 under Magic's least size on a narrow track
        - a pad of at least 0.6 um under each via3
      * - via5 of 0.42 um, under the least size
        - 0.8 um
      * - Metal2 spacing at the joined gates of a generated device
        - the script draws the gate joins itself
      * - Metal2 under its least area at the switches' gate pads
        - gate pads grown to the least Metal2 area
      * - Metal3 spacing at the shift diode
        - the diode's tracks run from 2 um left of its centre to the
          spines

   DRC, LVS and extraction of the core now pass in ``signoff run
   signoff/ampmod.toml`` (156 devices and 13 ports match).

Extracted loads of the ampmod core
----------------------------------

Symptom
   The schematic's estimated wire loads (17 ``cparasitic`` devices of 5 to
   30 fF) were far below what Magic extracts from the drawn core.

Cause
   Wide R_x and R_L straps, the input pair's wide source tracks and the
   Metal2 over the devices. Capacitance to ground and to other nets,
   summed on each node, from ``signoff extract signoff/foglid.toml
   ampmod`` (capacitance only):

   .. list-table::
      :header-rows: 1

      * - Node
        - Schematic estimate
        - Extracted
        - Largest term
      * - xp, xn
        - 20, 20 fF
        - 477, 511 fF
        - xp to inp 186 fF, xn to inn 169 fF
      * - yp, yn
        - 5, 5 fF
        - 610, 595 fF
        - yp to yn 150 fF, yp to ib_amp 132 fF
      * - cp, cn
        - 20, 20 fF
        - 221, 198 fF
        -
      * - outp, outn
        - 30, 30 fF
        - 162, 163 fF
        -

Fix
   None needed; the estimates are gone from the schematic and every row
   simulates the extracted core. What they moved, from the schematic (the
   ``.ci/run`` of commit 0a5de32) to the extracted core (``signoff run
   signoff/foglid.toml`` after the bank's redraw):

   .. list-table::
      :header-rows: 1

      * - Row
        - Schematic, tt / slow / fast
        - Extracted, tt / slow / fast
      * - ``gain`` (38.5 to 41.5 dB)
        - 40.3 / 40.5 / 39.5 dB
        - 40.32 / 40.48 / 39.51 dB
      * - ``noise`` (at most 25 nV/rtHz)
        - 18.6 / 18.6 / 19.7
        - 18.64 / 18.56 / 19.67
      * - ``pm_fvf``, lower of the two loops (at least 45 deg)
        - 59.1 / 62.1 / 54.7 deg
        - 64.5 / 67.2 / 59.8 deg

   The gain and noise did not move; the FVF's margins rose by about
   5 deg with the extracted load (differential 73.3 / 77.1 / 80.7 deg,
   common mode 64.5 / 67.2 / 59.8 deg). Which node's load raised them was
   not separated.

N-well capacitance of the input pair
------------------------------------

Symptom
   Magic's IHP rules extract no n-well capacitance, and each input PMOS's
   well sits on its source, xp or xn (design review R22), so that
   capacitance is in no simulation.

Cause
   Each half has four wells of 28.98 by 12.1 um (one for each unit of the
   common-centroid pair): 1,402.7 um2 and 328.6 um of edge. The kit's
   n-well to substrate junction (the area and corner diodes of its
   ``ddnwpsub``: 70.13 aF/um2 with mj 0.3874 and vj 0.3357 V, 471.3 aF/um
   with mjsw 0.2843 and 0.6372 V, and 14.4 um of corner a well) gives, at
   xp's 0.627 V at fast (``ampmod_ac``'s operating point), 46.6 aF/um2 and
   388 aF/um: 65 fF of area, 128 fF of edge and 10 fF of corners, about
   203 fF on each of xp and xn.

Fix
   None needed. Copies of ``fvf_loop`` and ``ampmod_ac`` with 203 fF from
   each of xp and xn to ground, run with ``signoff sim`` at fast on the
   extracted core of commit 32d74dd, outside the project:

   .. list-table::
      :header-rows: 1

      * - Run at fast
        - Without the wells
        - With 203 fF on xp and xn
      * - ``fvf_loop`` common mode
        - 59.81 deg
        - 58.12 deg
      * - ``fvf_loop`` differential
        - 80.73 deg
        - 80.73 deg
      * - ``ampmod_ac`` gain at 10 kHz
        - 39.506 dB
        - 39.506 dB
      * - ``ampmod_ac`` phase at 20 kHz
        - -3.274 deg
        - -3.274 deg

   The wells cost 1.7 deg of the common-mode margin (limit 45 deg) and
   nothing of the gain, so the rows do not carry them.

Wire resistance of R_x and R_L
------------------------------

Symptom
   With capacitance only extracted, the wire in series with R_x (about
   209 ohm a half at fast) and R_L is in no simulation; by hand 10 ohm in
   series with R_x costs 0.4 dB of the gain at fast.

Cause
   The connections are drawn wide (Metal2 and Metal3 straps, rows of
   vias), but a via of this kit is 9 ohm, and the straps run the length of
   the R_x row.

Fix
   ``signoff/ampmod.toml`` extracts the core with wire resistance
   (``parasitics = "rc"``: 3,525 resistors and 5,416 fF of wiring), so its
   gain row, with the bias current and filter load of ``ampmod_core``,
   is judged with it. ``signoff run signoff/ampmod.toml``:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Capacitance only
        - With wire resistance
      * - tt
        - 40.31 dB
        - 40.06 dB
      * - slow
        - 40.25 dB
        - 40.03 dB
      * - fast
        - 39.15 dB
        - 38.86 dB

   The wiring costs 0.22 to 0.29 dB. The whole-circuit configuration keeps
   capacitance only, since its lock-on runs already take 13 to 18 min:
   its gain row (``ampmod_ac``) reads about 0.3 dB more than the core
   with its wiring would, 39.51 dB at fast against 38.5, so about
   39.2 dB with the wiring.

Largest step of 0.5 us after the bank's redraw
----------------------------------------------

Symptom
   Before the bank's redraw, a largest step of 0.5 us in the whole-circuit
   decks agreed with 0.2 us within 0.05 deg at typical in half the CPU
   time, but three of the 15 lock-on runs stopped with it.

Cause
   Tried again on the redrawn bank with the extracted core: the five
   lock-on runs at slow (nominal and seeds 1 to 4, ``signoff sim
   signoff/foglid.toml lockon --corner slow --samples 4 --at
   max_step=0.5u -j 1``), one after another beside seven other runs,
   against the same runs at 0.2 us in ``signoff run
   signoff/foglid.toml``:

   .. list-table::
      :header-rows: 1

      * - Run at slow
        - 0.2 us
        - 0.5 us
      * - nominal
        - code 9, 3.536 deg
        - stopped at 21.18 ms, "timestep too small"
      * - seed 1
        - code 9, 3.799 deg
        - code 9, 3.757 deg
      * - seed 2
        - code 8, -1.029 deg
        - code 9, 3.307 deg
      * - seed 3
        - code 8, -0.866 deg
        - code 8, -0.777 deg
      * - seed 4
        - code 9, 3.437 deg
        - code 9, 3.461 deg

   One run stopped, and seed 2 ended on another code, so its residual
   moved by a whole step; a run took 19 to 22 min at 0.5 us against 28 to
   35 min at 0.2 us side by side with more runs. The lock-on at typical
   and fast and the tone-path and offset runs were not run at 0.5 us.

Fix
   The decks keep 0.2 us. The README gives CI's CPU time beside its wall
   time.

Benches that held code 16 with segment 1 off
--------------------------------------------

Symptom
   After the bank's redraw, ``held_drive`` read the drive 24.03 deg from
   the tone and 234.3 mV at typical, against 262.3 mV before, though its
   row (``sign_chain``, 212 to 303 mV) still passed.

Cause
   The benches that hold the logic's state through kit buffers
   (``held_drive``, ``output_offset`` and ``tone_path``) held the 15
   decoded lines of code 16 with only segment 2's base on. The logic
   decodes the segments as a thermometer (segment 1 from code 8, segment
   2 from code 16, segment 3 from code 24), so code 16 has the bases of
   segments 1 and 2 on; the benches ran a state the logic never sets.

Fix
   Segment 1's base on, and the state of code 16 written once, in
   ``benches/code16.inc``, which the three benches include, so that a
   later change of the decode is made in one place. ``held_drive`` at typical
   then read -0.041 deg and 262.2 mV (``signoff sim signoff/foglid.toml
   held_drive``); the offset runs hardly moved (seed 1 at typical -5.52
   against -5.53 mV).

Lock-on targets from another start phase exited with an error
-------------------------------------------------------------

Symptom
   ``make lockon-bank`` ran its lock-on to its end (code 13, 3.55 deg)
   and still exited 1.

Cause
   ``signoff sim`` judges every row of the bench, and the rows
   ``start_phase`` and ``start_phase_nominal`` hold the specification's
   start of -122 deg, which a run from 132 deg leaves by design.

Fix
   The targets that set another start phase (``lockon-bank``,
   ``lockon-settling`` and ``lockon-sweep``) pass when each of their runs
   printed its residual phase, that is, reached its end; the Makefile
   counts those lines against the number of runs.

Model bench lost a line of the shifter table
--------------------------------------------

Symptom
   The first run of the bench ``model`` at typical stopped with "shifter
   table has 63 of 64 entries", although the deck had printed all 64.

Cause
   ngspice's notes on stderr ("Starting dynamic gmin stepping") went to the
   same file as stdout and landed inside a printed line, so that line no
   longer read as a table entry.

Fix
   ``tools/model.tcl`` writes each deck's stdout and stderr to separate
   files and reads only stdout.

Modulator lag from the demodulating deck
----------------------------------------

Symptom
   The demodulating deck of the bench ``model`` gives a lag of 2.82, 2.58
   and 2.99 deg at typical, slow and fast with the extracted core, against
   2.36, 2.20 and 2.57 deg from ``held_drive`` at three tone phases on the
   schematic before the bank's redraw, which the corners report used for
   the residual phase.

Cause
   Not separated. The two runs differ in view (extracted core against
   schematic), in the filter op-amp, and in the drive (the limiter fed
   with a sine at the splitter's input against the whole reference path).

Fix
   The model takes the lag of the demodulating deck at each corner. With
   it the model ends on the transistors' code at every corner (1.704,
   3.531 and 2.266 deg against 1.503, 3.536 and 1.782 deg), and at slow the
   filter output at each clock edge of the lock-on differs from the
   transistors' by at most 0.47 mV (``signoff sim`` of the bench
   ``model_edges``).

Logic missing from the model bench's lock-on in a clean clone
-------------------------------------------------------------

Symptom
   In the ``.ci/run`` of 230238d, in a clone under a folder whose name
   held capitals, the bench ``model_edges`` failed at every corner: its
   lock-on deck never locked ("a measurement failed"), and ngspice
   printed "Unable to open input file" for the logic's image. The same
   bench had passed at slow in ``/work/main``.

Cause
   ngspice lowers the case of the deck's lines, the quoted ``sim_args``
   of d_cosim among them, and ``tools/model.tcl`` had put the clone's
   absolute path there. signoff's own lock-on runs read the image through
   a link in the run folder.

Fix
   ``tools/model.tcl`` links ``build/align.vvp`` into the run folder as
   ``cosim_align.vvp`` and names the link in the deck. A run under a
   folder with capitals then opened the image (``signoff sim`` of
   ``model_edges`` at typical, stopped after its start).

Model against transistors at fast
---------------------------------

Symptom
   In the ``.ci/run`` of 36f9d07, ``model_edges`` at fast read the model's
   filter output 3.9 to 7.4 mV above the transistors' at clock edges 4
   to 9 and 5.8 and 6.8 mV below at edges 1 and 2, so row
   ``model_edge_difference`` read 7.37 mV against 4.6 mV. At typical and
   slow it read 1.52 and 0.34 mV. Both views ended on code 12.

Cause
   The sampled ripple, not the drive's phase. In a ``signoff sim`` of
   ``model_edges`` at fast that repeated the figure, the drive's phase against the
   tone in each clock period differed from the model's by at most 0.4 deg,
   and the filter output's mean over the last 100 us before each trial's
   edge differed by at most 0.5 mV, with the same ripple of about 9.5 mV
   peak to peak at 40 kHz. The model read that ripple at another point:
   its tone started at phase 0 and its drive was placed against the tone,
   while the lock-on deck fixes the drive by the reference sine and sets
   the tone against it. With the start of 238 deg and the reset state's
   drive 18.7 deg ahead of the reference at fast, the model's tone and
   drive both stood 103 deg of the tone away in time from the
   transistors', which moves the 40 kHz ripple by about 150 deg against
   the clock. The filter's pole is highest at fast (512 Hz), so the
   ripple, and the miss, were largest there.

Fix
   The bench ``model`` reads the reset state's drive against the
   reference sine from a short transient of the shifter, splitter and
   limiter (``ref_drive_deg``, the window that the lock-on deck reads), and
   the model sets its tone against it as the lock-on deck does. The drive
   against the tone is unchanged, so the model's residual phase and
   rejection do not move. ``ref_drive_deg`` read -18.68 deg at fast against
   -18.64 deg read by the lock-on deck, and the largest difference over
   the trials became -1.05 mV at fast and 0.40 mV at slow (``signoff sim``
   of ``model_edges`` with the wider input pair).

Noise at ff with worst-case passives
------------------------------------

Symptom
   At the crossing ff, 1.32 V, 85 C with the passives at their worst case
   (``make crossings``), ``ampmod_noise`` read 25.27 nV/rtHz at 20 kHz
   against the specification's 25 nV/rtHz, and 18.64, 18.56 and 19.67
   nV/rtHz at typical, slow and fast.

Cause
   The input pair's white noise at a low current. A noise run at that
   crossing that summed each device's output noise gave 57% of the noise
   power to the pair (``MFp``, ``MFn``), 20% to the level shift's current
   sources through their resistors into P2's gate, and 16% to P1's current
   sinks; the degeneration resistors gave 2%. There P1 carries 7.6 uA
   against 12.2 uA at typical, because V_GS is low at ff and the bias
   resistor is high at the worst case, so the pair's transconductance falls
   from 278 to 164 uS. The pair had been sized for its 1/f noise, which is a
   small part at 20 kHz.

Fix
   The pair went from 320 to 520 um a side (13 fingers of 10 um in each
   of the four units of the common centroid), which costs no current.
   ``signoff sim`` of ``ampmod_noise`` with the extracted core then read
   23.65 nV/rtHz at that crossing and 16.94, 16.93 and 17.88 nV/rtHz at
   typical, slow and fast, and the clean-clone ``.ci/run`` of e09fe08
   gave the same figures at the three corners. P1's lowest V_SD at fast
   fell from 163 to 138 mV, and the FVF loop's phase margin at fast fell
   from 59.8 to 54.9 deg (from 54.7 to 49.6 deg on the schematic). In that run
   the filter output's offset with the drive running read -3.21 to 2.01 mV
   over the twelve seeded runs against -7.56 to 2.13 mV before, and every
   seed's lock-on ended on its corner's nominal code. Two other
   size changes met the noise at that crossing in schematic runs and were
   not taken: a mirror ratio of 10:10 (22.47 nV/rtHz, 11 uA more) and
   longer sinks and level-shift devices (24.39 nV/rtHz, 0.6 nV/rtHz of
   margin). The level shift's share (8 to 12 nV/rtHz of the total) is far
   above the estimate of about 1 nV/rtHz in Foglid architecture, Amplifier-modulator, because its
   current sources' noise reaches P2's gate through the shift resistors and
   the bypass capacitor does little at 20 kHz; it was left as drawn.

Half step at the lock
---------------------

Symptom
   The residual phase of every lock-on is positive and mostly systematic:
   1.481, 3.536 and 1.791 deg at typical, slow and fast from 238 deg, and
   the model's start-phase sweeps at 20 kHz read 0.33 to 5.76, -1.22 to
   6.09 and 0.58 to 5.77 deg (clean-clone ``.ci/run`` of e09fe08 and the
   sweeps in the corners report).

Cause
   The search finds the zero of the demodulated tone, so the lock aligns
   the drive with the amplified tone, which lags the drive's centre by the
   modulator's lag (2.77, 2.51 and 3.01 deg from the bench ``model``). The
   half step, turned on at the lock, adds a further lag of about half a
   code step instead of centring the quantisation.

Fix
   Not built. A scratch copy of e09fe08 in which ``align`` leaves ``half``
   at 0 at the lock, outside the project, was run as follows. The
   whole-circuit lock-on from 238 deg (``signoff sim`` of ``lockon``,
   extracted core) read -0.318, 1.401 and 0.310 deg at typical, slow and
   fast on the same codes (10, 9 and 12), with the locked output and the
   tone reading unchanged to 0.1%. The model with the same logic (``make
   model-sweep`` at 20 kHz) read -1.55 to 3.50, -3.18 to 3.87 and -1.63 to
   3.78 deg over every start phase, and at 238 deg -0.098, 1.402 and 0.785
   deg, within 0.5 deg of the transistors. Landing it changes the lock
   output of the logic, its own tests and the flow's netlist, and leaves
   the half-step pieces of the bank unused; it waits for a ``.ci/run`` with
   those changes, and ``lock_systematic`` stays in ``signoff/pending``.

Logic bench after the tone moved to the source
----------------------------------------------

Symptom
   Once the model set its tone against the reference, the bench ``logic``
   failed 6 of its 18 checks: every loop locked on code 7 with a residual
   of 22 to 158 deg. With a tone for each loop whose phase was the port
   expression ``start_deg - ref_drive_deg``, every loop locked but read
   23.25 deg.

Cause
   The testbench shared one source among its loops, which had been right
   while the start phase moved the drive; now the start phase moves the
   tone. In the second version Icarus did not evaluate the port expression
   again when ``read_params`` set the package variable, so each tone ran
   20 deg off the phase that the loop reports.

Fix
   Each loop has its own source, and a task in the loop sets the start
   phase and the tone's phase together after the parameters are read. The
   bench then passed its 18 checks (``signoff sim`` of ``logic``).

Reference deck's window printed empty
-------------------------------------

Symptom
   After the reference deck was made to print the window it reads for the
   drive's phase, the bench ``model`` stopped at typical with "reference
   printed no drive_from_s", and the log held ``drive_from_s =`` with no
   value.

Cause
   The vectors were set with ``let`` before the transient, in the AC
   analysis's plot; after ``tran`` the current plot is the transient's,
   where they do not exist.

Fix
   The deck sets them after the transient. ``signoff sim`` of ``model`` at
   typical then read the window and gave the figures of the clean-clone
   ``.ci/run`` of e09fe08 (ref_drive_deg 18.001, 1.7021 deg, -0.786 %).

Cost of the finger-by-finger core netlist
-----------------------------------------

Symptom
   Every whole-circuit run simulated the drawn ampmod core from Magic's
   own extraction (capacitance only), which cost 1.54 times the schematic
   in ``held_drive`` (notes, What a whole-circuit run costs), and carried
   neither the wells of the input pair nor the wire resistance of R_x and
   R_L (design review R27 and R28).

Cause
   Magic writes each finger as a device of its own: the input pair's two
   devices of 52 fingers become 104 instances, and the core holds 186
   MOSFETs against the schematic's 76. Device evaluation is most of a run.
   Magic's IHP rules extract no n-well, and the capacitance-only view has
   no wire resistance.

Fix
   ``layout/extract.tcl`` (``make layout``) writes
   ``build/ampmod_extracted.spice``, which both configurations name as the
   core's ``extracted`` netlist. It runs Magic's extraction of the GDS
   twice, capacitance only and with resistance, and writes:

   - each MOSFET once: fingers and parallel units of one model, gate, body,
     l and pair of diffusion nets merged with ng, w and the junction areas
     summed on their own terminals, and dummies with every terminal on one
     net dropped (23 instances);
   - parallel rhigh units of one length as one of their summed width (each
     R_x half), the mismatch of a merged device being one draw scaled by
     its area, as for ng;
   - every capacitor of Magic's, a resistor body's share split between its
     heads;
   - the resistance between each group of rhigh heads and the rest of its
     net, reduced from Magic's resistance extraction of the straps, tracks,
     vias and head contacts, as one resistor that splits the net (18.2 and
     19.0 ohm for the R_x halves, 47 and 74 ohm at outp and outn, 36 and
     57 ohm at the strings' vss ends, 4.5 to 7.3 ohm for each link of R_L);
     the rhigh units then carry ``postsim=1``;
   - each n-well on a net other than vdd (the input pair's eight, on xp and
     xn) as its junction capacitance, from the well's drawn area and edge
     with the kit's ``ddnwpsub`` data at 0.6 V of reverse bias, where xp
     sits at fast: 75.9 fF a well, 303 fF a side, 3 and 4% above the
     junction at xp's 0.69 V at tt and 0.75 V at slow (operating point of
     ``ampmod_ac`` on this netlist). A voltage-dependent
     junction would be preferable, but signoff takes neither ``ddnwpsub``
     nor a diode in an extracted netlist.

   ``signoff sim`` of ``ampmod_ac``, ``ampmod_noise`` and ``fvf_loop``,
   without mismatch, on Magic's netlist and on this one:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Magic, tt
        - Project, tt
        - Magic, slow
        - Project, slow
        - Magic, fast
        - Project, fast
      * - Gain at 20 kHz (dB)
        - 40.424
        - 40.085
        - 40.554
        - 40.292
        - 39.639
        - 39.170
      * - Phase at 20 kHz (deg)
        - -3.317
        - -3.164
        - -3.811
        - -3.684
        - -3.286
        - -3.046
      * - Bandwidth (kHz)
        - 499
        - 532
        - 430
        - 452
        - 522
        - 570
      * - Noise at 20 kHz (nV/rtHz)
        - 16.94
        - 17.02
        - 16.93
        - 17.01
        - 17.88
        - 17.96
      * - FVF margin, differential (deg)
        - 69.19
        - 68.65
        - 73.35
        - 73.22
        - 76.67
        - 74.44
      * - FVF margin, common mode (deg)
        - 59.96
        - 55.90
        - 62.82
        - 58.71
        - 54.93
        - 51.11

   The project's netlist reads 0.26 to 0.47 dB less gain, mostly from the
   wire in series with R_x (18 ohm on 325 ohm), and 3.8 to 4.1 deg less
   common-mode margin from the wells and wires together, which leaves 6
   deg above the 45 deg row at fast. The core netlist holds 23 MOSFETs, 54 rhigh, 20 cap_cmim, 60
   wire resistors and 1,115 capacitors, against 186 MOSFETs, 60 rhigh, 20
   cap_cmim and 712 capacitors from Magic (with 60 resistors of 1e15 ohm
   that signoff adds at the resistor bodies). The deck of ``ampmod_ac`` at
   tt, run three times on each with ngspice's ``rusage``, took 0.69 to 0.81
   s of analysis (0.39 to 0.49 s of device evaluation) on Magic's netlist
   and 0.11 to 0.12 s (0.075 to 0.081 s) on this one; ``fvf_loop`` took
   2.96 to 3.42 s and 0.52 to 0.60 s. The whole circuit's ``held_drive``
   at tt on this netlist (``signoff sim``, one run beside other runs on the
   machine) read 253.24 mV with ``cmp`` high and the drive -0.023 deg from
   the tone, in 128 s of wall time, against 265.5 mV on Magic's netlist in
   the clean-clone ``.ci/run`` of e09fe08, 4.6% less, of which the gain's
   0.34 dB at tt is 3.8%.

   ``signoff/ampmod.toml`` now judges the gain on the same netlist, with
   the core's bias from the bias cell's schematic instead of an ideal
   4.3 uA. Its gain at fast, ``signoff sim`` of ``ampmod_core``:

   .. list-table::
      :header-rows: 1

      * - Netlist and bias
        - tt
        - slow
        - fast
      * - Magic's, with wire resistance, ideal 4.3 uA (before)
        - 40.16 dB
        - 40.10 dB
        - 38.96 dB
      * - Project's, ideal 4.3 uA
        - 40.08 dB
        - 40.05 dB
        - 38.80 dB
      * - Project's, bias cell (now)
        - 40.08 dB
        - 40.28 dB
        - 39.17 dB

Size faults of the core no longer reach the gain row
----------------------------------------------------

Symptom
   With the project's netlist in ``signoff/ampmod.toml``, the planted fault
   ``ampmod_rx_length`` (one R_x unit drawn 1.3 um wide) left the gain row
   without a value, so the fault was not caught by ``spec:gain``. A copy
   with the inp side's units 15 um long was refused in the same way.

Cause
   signoff simulates a project's extracted netlist only where it matches
   the schematic, sizes within 1%. A unit of another size is a different
   device, so the row errs before any simulation, where it failed on
   Magic's own netlist. LVS refuses the fault as before.

Fix
   ``ampmod_rx_length`` is aimed at LVS. A new fault,
   ``ampmod_rx_track``, draws the xp track under the R_x row 0.2 um wide
   instead of 2 um. The netlist still matches, and the wire in series
   with R_x reaches the gain row: 37.87 dB at fast against 38.5
   (``signoff run`` of ``signoff/ampmod.toml``, which catches all three
   faults).

Operating point by the transient fallback
-----------------------------------------

Symptom
   signoff noted for ``lockon``, ``tone_path`` and ``output_offset`` that
   an operating point converged only by ngspice's transient fallback, so
   a node could start unsettled.

Cause
   Copies of the ``tone_path`` and ``lockon`` decks that run the
   operating point alone were run at every corner with no mismatch and
   with seeds 1 to 4 (30 runs, outside the project). Newton and gmin
   stepping failed at slow with seed 4 in both decks, and so did source
   stepping there, so ngspice fell back to its pseudo-transient (source
   stepping saved ``tone_path`` at typical with seed 2 and at fast with
   seed 4, and ``lockon`` at fast with seed 2). Its messages name
   ``xsplit.lag1`` and then ``xtps.x1.xa1.zero`` as singular, with the
   kit resistors of the splitter and the shifter past their model's
   voltage range: the iterates run away through the shifter's op-amp
   and its resistive load, and no node lacks a DC path. The fallback
   runs 10 us unless told otherwise, and at slow with seed 4 it ended
   with the limiter's bias nodes off their DC level (``gate_p`` at
   461.7 mV against 527.0 mV on ``cm``, ``bias_a`` and ``bias_b`` at
   526.8 and 468.6 mV against the replica's 450.6 mV, each 4.2 MOhm and
   4 pF, 17 us), ``split_i`` 83 mV below ``tps_out``, and both drives
   high, so that every cascode switch was off and ``cp`` and ``cn`` sat
   at the supply.

Fix
   The configuration's ngspice init runs the fallback for 1 ms
   (``optran 1 1 1 1u 1m 0``), 58 time constants of the slowest of those
   nodes. The same ``tone_path`` copy at slow with seed 4 then ended with
   ``gate_p`` within 11 uV of ``cm``, each bias node within 6 uV of the
   replica, ``split_i`` within 11 uV of ``tps_out`` and both drives low
   (40.5 and 3.1 mV, the overlap of make-before-break), and a fallback of
   3 ms gave the same levels within 15 uV. The fallback took about 40 s
   more in that run. The ``lockon`` copy at slow with seed 4 ran its
   logic after the 1 ms fallback (code 1, I+ and ``rst_n`` released at
   0.4 ms). Runs whose operating point converges never use the fallback,
   and signoff still prints its note for those that do.

Failed AC point read as the previous point
------------------------------------------

Symptom
   ``tests/cases/model_ac_points.sp`` with its checks left out, three AC
   points of an RC low-pass whose second point's operating point fails,
   printed ``lag_20k = 3.59527``, the lag of the 10 kHz point, and
   ngspice exited 0. The shifter table of ``benches/model/reference.sp``
   (64 points) and its two splitter points had the same shape, and
   ``tools/model.tcl`` read ``Error`` on stdout only.

Cause
   A failed ``ac`` makes no plot, so the ``let`` after it reads the
   previous point's plot. ngspice goes on with the control block and
   writes its errors on stderr, which the script saved and never read.
   Whether ngspice then exits 1 depends on the last analysis of the deck
   ("no simulations run" after a failed last point), so the exit status
   alone is no sign.

Fix
   Every analysis in the model decks starts from no plot (``destroy
   all``) with its results set to impossible values, and the deck exits
   1 with a message if one is left afterwards. ``tools/model.tcl`` fails
   on a line beginning with an error on either stream. ``tests/run.tcl``
   runs the bench's deck path on the case deck with and without its
   checks; both end with exit 1, and the clean deck reads 3.5953, 7.1625
   and 10.6747 deg. ``signoff sim`` of ``model`` at typical wrote the same
   parameter file as before the change.

Logic bench blind to a one-code slip
------------------------------------

Symptom
   With the last trial's bit never cleared in a scratch copy of
   ``rtl/align.sv``, the bench ``logic`` passed all 18 checks: four loops
   ended on code 15 (5.75 deg) and one on code 11 (4.75 deg) instead of
   14 and 10, inside the 8 deg limit.

Cause
   Each lock was judged only by its residual against 8 deg, while a code
   is a 3.5 deg step of the test table.

Fix
   The testbench predicts each lock's code, sel and pol from the model's
   drive phase of each state, the tone's phase and the lag, and checks
   that each trial kept its bit exactly when the filter output at its
   edge was positive (30 checks). The slip is the planted fault
   ``align_last_bit``: in a scratch copy with the patch the bench read 10
   failures, with ``align_no_wait`` 14, and the clean tree 0 failures and
   0 unknown reset bits.

Lock-on comparison ran after every other bench
----------------------------------------------

Symptom
   In the CI runs the three lock-on runs of ``model_edges`` started after
   every other bench, and were the last half hour of the run, although
   the bench was listed first.

Cause
   ``signoff run`` queues the runs in the order of the rows, those of an
   included file first, and ignores the order of the benches (found with
   a scratch configuration of short command and deck benches). The row
   ``model_edge_difference`` is among the last rows of
   ``signoff/foglid.toml``.

Fix
   The bench ``lockon`` is a command (``tools/model.tcl --lockon``) that
   runs the lock-on deck at every corner and sample and, at the nominal
   sample only, the model and the edge comparison beside it, so no
   lock-on is run twice. Its first rows (lock_on to lock_fast) head the
   locked limits file, so all 15 lock-on runs start first. ``signoff sim``
   of ``lockon`` at typical without mismatch (extracted core, other
   blocks on their schematics) printed phase_error_deg 1.481, start_deg
   -122.000, code 10, output_mv 265.457, tone_mv 13.185, power_uw 204.185
   and edge_difference_mv -0.137, the figures of the clean-clone
   ``.ci/run`` of e09fe08; its deck ran 46 min beside other runs on the
   machine, and the characterisation and the model 3 min more. With
   mismatch seeds 1 and 2 at typical (a scratch configuration whose one
   row has two samples, since ``signoff sim`` takes no ``--samples 1``)
   it printed the deck's figures alone: 1.491 and 1.642 deg, code 10
   each, tone_mv 10.449 and 11.480, in 30 to 33 min a run.

Largest step of 0.5 us with the logic's lines from their bridges
----------------------------------------------------------------

Symptom
   Once the logic's lines came from their bridges (each through the kit
   buffer's output resistance), the nominal lock-on at slow with a largest
   step of 0.5 us, still on Magic's extracted core, stopped at 14.5006 ms
   with "timestep too small" (``signoff sim signoff/foglid.toml lockon
   --corner slow --samples 0 --at max_step=0.5u``). That is 0.6 us after
   the clock edge at 14.5 ms, when the logic's outputs switch (the
   d_cosim delay of 1.25 steps), at the edge that keeps bit 3 and tries
   bit 2 (code 8 to 12).

Cause
   A rerun under the Newton trace (bounds of 1.5 and 3 V) showed the
   first solve after that edge, a step of 56 ns, putting two nodes past
   1.5 V while every other node stayed inside: the tees of the two bank
   pieces that had just switched on, ``bottom2_tee`` at -6.3 V and
   ``seg1_code2_tee`` at -5.5 V, with their gates already at 1.079 V.
   Each tee falls from the supply to ground within the line's edge of
   0.1 ns and takes its plates and the bank with it. In the next
   iterates the bank's band switches, the shifter's op-amp, the splitter's select switches,
   the limiter and both drives followed, past 50 V, then NaN. The same
   first iterate, smaller, came at the earlier edges and recovered
   (``seg1_tee`` and ``seg2_tee`` at -6.3 V and the limiter's ``pol_n``
   at -4.5 V at 7.0 ms, where code 16 switches on the bases of segments 1
   and 2, and the splitter's select inverter at -4.5 V at 4.5 ms).
   Every one of these nodes is a CMOS inverter's output, with
   transistor channels for its only DC paths.

   A low-pass on each of the 21 switching lines at the top level (about
   0.85 MOhm of rhigh and 1 pF of cap_cmim, 0.85 us) was tried on the
   project's own extracted core. Typical and four of the five runs at
   slow reached their end, but seed 1 stopped at 22.0018 ms, 1.2 us
   after the final edge: there the first node past 1.5 V was
   ``seg1_code0_tee`` at 1.58 V with its filtered gate at 0.46 V, so a
   slow edge holds the tee inverters in their high-gain region for
   several steps, which is no better. The low-pass was taken out again.

   On the project's own extracted core (fingers merged) without the
   low-pass, every run at 0.5 us reached its end:

   .. list-table::
      :header-rows: 1

      * - Run
        - 0.2 us
        - 0.5 us
      * - typical
        - code 10, 1.487 deg, 628 s
        - code 10, 1.525 deg, 413 s
      * - slow
        - code 8, -0.788 deg, 797 s
        - code 8, -0.754 deg, 530 s
      * - slow, seed 1
        - not run
        - code 8, -0.893 deg, 672 s
      * - slow, seed 2
        - not run
        - code 8, -0.689 deg, 775 s
      * - slow, seed 3
        - not run
        - code 9, 3.674 deg, 520 s
      * - slow, seed 4
        - not run
        - code 8, -0.825 deg, 496 s
      * - fast
        - code 12, 1.798 deg, 586 s
        - code 12, 1.760 deg, 372 s

   Each is one ``signoff sim`` run, up to four side by side beside other
   work, with its wall time. The last clock edge decides the last search
   bit at slow, and the filter output just ahead of it was 2.84 mV
   (nominal), 0.61, 0.67, 5.95 and 2.11 mV (seeds 1 to 4) at 0.5 us and
   2.56 mV (nominal) at 0.2 us, all within the comparator's hysteresis
   (4.68 mV at slow) of one another, so the nominal run sits at the edge
   of that decision.
   The last ``.ci/run`` (Magic's core, 0.2 us, e09fe08) ended at slow on
   code 9, 3.536 deg, with seeds 1 to 4 on codes 9, 8, 8, 9 (3.799,
   -1.029, -0.866 and 3.437 deg). Where both steps were run on the
   present core (nominal, every corner) they ended on the same code, so
   the nominal run at slow left code 9 with the core's netlist, not with
   the step; the seeds draw other mismatch on each netlist. At slow a 0.5 us run took 0.61 of the
   iterations of 0.2 us (276,034 against 452,713) and 0.66 of its wall
   time. At slow without mismatch ``tone_path`` counted 422 drive edges
   at both steps (filter output 39.96 mV at 0.5 us against 40.54 mV, 106
   against 183 s) and ``output_offset`` read -2.087 against -2.074 mV
   (86 against 115 s).

Fix
   The decks keep 0.2 us: of the runs made at 0.5 us, the one on Magic's
   core and the one with the low-pass stopped, both at a clock edge, and
   the tees that ran away first are unchanged in the present design. On
   the present core the seven runs above reached their end, but that is
   seven draws against the 45 whole-circuit runs of a ``.ci/run``.

   The whole set of the lock-on row was then run through the lock-on
   bench as CI runs it (``signoff sim signoff/foglid.toml lockon --corner
   tt,slow,fast --samples 4``, the deck's step set in
   ``benches/transient.inc``). At 0.5 us 14 of the 15 runs reached their
   end (tt 1.503 deg, seeds 1.424 and 1.425 to 1.495 deg, code 10; slow
   -0.741 deg and seeds -0.893, -0.735, 3.611 and -0.853 deg, codes 8, 8,
   9 and 8; fast 1.764 deg and seeds 1.648 to 1.903 deg, code 12), and tt
   with seed 2 stopped at 22.0715 ms, 72 us after the final clock edge,
   naming ``xbuf_cmp.net1``. A trace of that run (bound 3 V) puts the
   first iterate past the bound in the comparator as it flips: its tail at
   9 V and its output inverter's input at -13 V, then the kit buffer on
   ``cmp`` at -5.4 V, then every node of the comparator past 100 V. At
   0.4 us the twelve seeded runs (the nominal runs were stopped
   unfinished) reached their end with the same codes, but ``tone_path``
   at slow with seed 4 stopped at 6.30 ms, naming the same node, where the
   filter output crosses mid-supply after the polarity flip at 5.5 ms and
   the comparator turns. The comparator's hysteresis is a cross-coupled
   pair, so its flip is a loop of gain, the shape that runs away first in
   this design, and a step of 0.4 us or more lets it flip within one
   step. The decks keep 0.2 us, at which no whole-circuit run of the
   earlier ``.ci/run`` stopped; the comparator's flip was listed in
   ``signoff/pending`` as the item to mend before the step could grow
   (comparator's flip within one step, below).

Load strings of unequal wiring
------------------------------

Symptom
   Once the core was simulated from its own extracted netlist, the bench
   ``model`` read a modulator offset of -1.09, -1.00 and -1.35 mV at
   typical, slow and fast with no mismatch, and row ``rejection`` read
   -17.8, -16.3 and -22.8 % against its 5 % (``signoff sim`` of
   ``model``). ``output_offset`` read -2.24 mV at typical with no
   mismatch.

Cause
   The wiring of the two R_L strings differed by 64 ohm. The p string's
   links are metal2 bridges of 4.50 ohm each, the n string's were metal3
   straps 0.6 um wide of 7.31 ohm each, and with the top connections and
   the feet (47.1 and 57.1 ohm on the p side, 74.5 and 36.1 ohm on the n
   side) the strings' wiring came to 193.2 and 256.8 ohm in the
   netlist that ``layout/extract.tcl`` writes. R_L carries its DC all the
   time, so the 0.24 % between the strings is never chopped and reaches
   the filter output as about 2.2 mV (design review R5). Magic's
   capacitance-only netlist had no wire resistance, so no earlier run saw
   it.

Fix
   The n string's metal3 straps are 2.8 um wide, 3.97 ohm each, which
   brings its wiring to 193.4 ohm against 193.2 ohm. ``signoff run
   signoff/ampmod.toml`` then passed (DRC, LVS, the core's netlist, gain
   and the three layout faults), the bench ``model`` read a modulator
   offset of 0.002, -0.053 and 0.000 mV and ``rejection`` -0.74, -1.93
   and +0.51 % at typical, slow and fast, and ``output_offset`` read
   -0.045 mV at typical with no mismatch (``signoff sim``).

Comparator's flip within one step
---------------------------------

Symptom
   With a largest step of 0.5 us the lock-on at typical with seed 2
   stopped at 18.0952 ms with "timestep too small" naming ``inp``, on the
   commit before the n load string's redraw (``signoff sim
   signoff/foglid.toml lockon --corner tt --samples 2 --at
   max_step=0.5u``; seed 1 reached its end, 1.513 deg on code 10). It was
   the third whole-circuit run of the present design to stop at 0.4 or
   0.5 us (note above).

Cause
   A rerun under the Newton trace (bound 3 V) showed small overshoots in
   the modulator at the drive edges at 18.0315, 18.0573 and 18.0814 ms,
   each recovered. At 18.095725 ms, 14 us after a drive edge, the first
   iterate past the bound was all in the comparator: the cross-coupled
   pair's ``left`` at -6.8 V and ``right`` at 4.3 V, ``turn`` at 5.27 V,
   ``stage`` at -228.6 V and the inverter's ``outb`` at 3757 V, then
   ``tail`` at -49.9 V, and the next iterates grew to 10^4 V. The stop at
   22.0715 ms traced before ran away first in the comparator as it
   flipped as well, and the one at 6.30 ms at 0.4 us named its load.
   The hysteresis is a regenerative pair: near its trip point the cross
   pair's gain exceeds the diode loads', and with only gate and
   wiring capacitance on ``left`` and ``right`` the flip is over within
   about one step (1.2 us for the pair's swing from 0.1 V to -0.1 V in a
   step of the input from -10 to +10 mV at typical, of which 0.24 us past
   the balance), so the step's linearisation meets the whole flip at once.
   ``stage`` has only the channels of M9 and M11 to set its level and 2 fF
   on it, so an error in ``left`` lands on it amplified. The comparator on
   its own with a kit buffer as its load, slow with seed 1, stepped up to
   20 us through a triangle input without a stop, so the runaway needs the
   whole circuit's edges around it.

   The same run, made again later from the same commit, seed and deck,
   reached its end twice with identical figures (code 10, filter output
   -6.404 mV at the last search edge), so whether a run stops is not set
   by the deck alone; the trace above is of the run that stopped.

Fix
   A cap_cmim of 4.5 pF (55 um square) joins ``left`` and ``right``, and
   one of 1 pF (26 um square) loads ``stage`` (``xschem/comparator.sch``).
   For the input step above the pair's swing then takes 8.8 us against
   1.2 us, ``stage`` reaches mid-supply 2.3 us after the pair balances
   against 0.1 us, and the output turns 18 us later, against a clock
   period of 2.5 ms (scratch decks at typical). ``comparator_dc`` at
   typical read a hysteresis of 5.23 mV against 5.06 mV and an offset of
   -0.005 mV, and ``cmp_ripple`` a ripple of 1.68 mV with the output held
   high (``signoff sim``); the slower flip near the trip point adds about
   0.09 mV a side on that bench's ramp of 1 mV/ms.

   On the stopped run's folder (typical, seed 2, before the redraw), with
   ngspice run directly on the deck:

   .. list-table::
      :header-rows: 1

      * - Largest step
        - Without the two capacitors
        - With them
      * - 0.5 us
        - code 10, filter output -6.404 mV at edge 9
        - code 10, -2.636 mV
      * - 0.7 us
        - code 10, -6.442 mV
        - code 10, -2.744 mV
      * - 1 us
        - code 10, -6.181 mV
        - code 10, -2.762 mV
      * - 2 us
        - stopped at 8.209 ms
        - code 10, -1.881 mV

   At 2 us the run without them stopped in the modulator's cascodes at a
   drive edge (first iterate past 3 V at 8.2111 ms, with the limiter's
   output drivers past 3 V in the same iterate), not in the comparator, so that row says
   nothing of the comparator. Each capacitor alone (4.5 pF across the
   pair, or 1 pF on ``stage``) ended on code 10 at 0.5 us with -4.48 and
   -4.50 mV at edge 9, and 1 pF on ``outb`` beside the one on ``stage``
   with -2.43 mV. The filter output from edge 4 on, and the locked
   output, moved by 2 to 4 mV between these variants, every one on the
   same code, and so did the drive's duty: 49.7 % without the capacitors,
   46.5 % with either alone and 41.2 % with both, from 25.5 ms on (50.0,
   49.4 and 48.2 % at 5 ms), with the centre of its low interval at the
   same instant (25.5322 ms without them and with both). The operating
   point each run starts from differs as well: with both capacitors the
   comparator starts high instead of low, and in every variant nodes such
   as the shifter bank's off pieces start a few mV apart. The comparator
   is not on the drive's path, and what carries the change to the duty
   was not traced; it stands with the drive's duty in
   ``signoff/pending``.

   The whole-circuit decks then took 0.5 us, and later 0.4 us (next
   note). The capacitors stay, although they cost the stretch row at
   typical: at every step they moved the filter output at the search
   edges by about 4 mV there, and the lock-on at typical with seeds 1 and
   2 ended on code 11, over the stretch row of 5 deg (5.082 and 5.466 deg
   at 0.4 us, filter output 1.09 and -0.77 mV at edge 9; the table in the
   next note). Without them, at 0.4 us, the same two runs ended on code 10
   at 1.394 and 1.503 deg (-4.13 and -4.35 mV at edge 9) and the nominal
   run at 1.484 deg (``signoff sim`` of ``lockon`` at typical with two
   seeds), but in the clean-clone ``.ci/run`` of 6713e30, without them
   at 0.4 us, the lock-on at typical with seed 3 stopped at 17.693 ms
   naming ``xbuf_cmp.net1``, the comparator's load, as the stop at
   22.0715 ms above had; that ``.ci/run`` was then ended unfinished. A
   trace of that run (bound 3 V) put the first iterate past the bound in
   the comparator again, at 17.6934 ms: ``stage`` at -3.54 V, then
   ``left`` and ``right`` at -13.6 and -14.4 V, ``turn`` at 7.8 V and
   ``tail`` at -29.5 V. The miss stands in ``signoff/pending``.

Both drives high at slow with seed 3
------------------------------------

Symptom
   The clean-clone ``.ci/run`` of 7da0794, with the comparator's
   capacitors and a largest step of 0.5 us, took 23.6 min of wall time
   and 154 min of CPU time, but the lock-on at slow with seed 3 stopped
   at 21.8852 ms with "timestep too small" naming ``inp``, so ``signoff
   run`` failed. The other 14 lock-on runs and every other run reached
   their end.

Cause
   A rerun of that run folder under the Newton trace (bound 3 V) put the
   first iterate past the bound in the modulator, at a drive edge:
   ``outp`` at 9.47 V and ``outn`` at 7.40 V with their R_L strings, ``cp``
   at 2.03 V, and both drives at 1.02 and 1.13 V, above the slow supply
   of 1.08 V; the next iterates ran through the whole modulator and the
   bias cell past 100 V. Nothing had passed 3 V in the 0.1 ms before. The
   same run with the drives saved showed that from the clock edge at
   7.0 ms, where the search state is applied, both drives were above
   0.54 V together for 0.77 us at each drive edge (30.7 us in each ms),
   where before that edge they had been below it together for 0.5 to
   0.9 us at each edge. The lock-on at typical without mismatch keeps
   that overlap, about 0.6 us at each edge, over its first 12 ms. With
   both drives high all four cascodes are off, so ``cp`` and ``cn`` have
   only the channels of M8 and M2 from the supply; the iterate through
   the cascodes as they turn on again overshoots onto ``outp`` and
   ``outn``. The chains' difference in duty (``signoff/pending``, drive
   duty) turns the overlap into a gap in one of the search states.

   Two drivers that cannot be high together were tried in that run's
   netlist, and the second also in ``xschem/limiter.sch``. Each drive as
   the NOR of its chain and the other drive (a cross-coupled pair)
   stopped the same run at 2.2309 ms, at a drive edge (not traced). Each
   drive as the
   NOR of its chain and the inverse of the other chain (feed-forward, with
   two small inverters) let that run reach its end with no interval of
   both drives high, an overlap of about 1.9 us at each edge after
   8.0 ms, and improved ``limiter_skew`` (12.6 against 40.7 ns at
   typical) and the limiter's start-up at slow (154.6 against 206.7 us),
   but in the project's schematic the four seeded lock-on runs at slow
   stopped, at 1.98, 10.76, 14.79 and 21.56 ms (``signoff sim``, not
   traced), and the nominal run ended on code 9 at 4.242 deg with 384,730
   iterations. The stacked PMOS of each NOR leaves a node with only channels
   for its DC paths, and the inverter adds a stage to each chain, both of
   which the limiter was drawn without (first notes above). The limiter
   keeps its drivers.

Fix
   Not mended: the gap stands in ``signoff/pending``. The whole-circuit
   decks take a largest step of 0.4 us (``benches/transient.inc``). The
   stopped run's folder reached its end at 0.4 and at 0.3 us, on code 9
   both times, with 406,912 and 451,760 iterations (ngspice on its deck).
   The clean-clone ``.ci/run`` of fb30862 at 0.4 us ran all 15 lock-on
   runs to their end, with every other whole-circuit run, and took
   25.4 min of wall time and 172.9 min of CPU time. Each lock-on run's
   code and residual phase at the three steps, all with the comparator's
   capacitors (0.2 us from ``signoff sim`` of ``lockon`` at each corner
   with ``--at max_step=0.2u``, the others from the two clean-clone runs;
   the netlists that ``signoff sim`` and ``signoff run`` write list the
   core's capacitors in another order, so runs at the same step may
   differ in their last digits):

   .. list-table::
      :header-rows: 1

      * - Run
        - 0.2 us
        - 0.5 us (7da0794)
        - 0.4 us (fb30862)
      * - typical
        - code 10, 1.493 deg
        - code 10, 1.521 deg
        - code 10, 1.454 deg
      * - typical, seed 1
        - code 11, 5.158 deg
        - code 11, 5.280 deg
        - code 11, 5.082 deg
      * - typical, seed 2
        - code 10, 1.857 deg; -1.183 mV at edge 9
        - code 11, 5.418 deg; -0.138 mV
        - code 11, 5.466 deg; -0.766 mV
      * - typical, seed 3
        - code 10, 1.350 deg
        - code 10, 1.391 deg
        - code 10, 1.377 deg
      * - typical, seed 4
        - code 10, 1.489 deg
        - code 10, 1.531 deg
        - code 10, 1.579 deg
      * - slow
        - code 9, 3.515 deg
        - code 9, 3.524 deg
        - code 9, 3.502 deg
      * - slow, seed 1
        - code 9, 3.599 deg
        - code 9, 3.656 deg
        - code 9, 3.583 deg
      * - slow, seed 2
        - code 9, 3.842 deg
        - code 9, 3.930 deg
        - code 9, 3.794 deg
      * - slow, seed 3
        - code 9, 3.319 deg
        - stopped at 21.8852 ms
        - code 9, 3.372 deg
      * - slow, seed 4
        - code 8, -0.836 deg
        - code 8, -0.754 deg
        - code 8, -0.758 deg
      * - fast
        - code 12, 1.797 deg
        - code 12, 1.735 deg
        - code 12, 1.720 deg
      * - fast, seed 1
        - code 12, 1.878 deg
        - code 12, 1.656 deg
        - code 12, 1.954 deg
      * - fast, seed 2
        - code 12, 2.175 deg
        - code 12, 2.200 deg
        - code 12, 2.194 deg
      * - fast, seed 3
        - code 12, 1.517 deg
        - code 12, 1.559 deg
        - code 12, 1.534 deg
      * - fast, seed 4
        - code 12, 1.783 deg
        - code 12, 1.618 deg
        - code 12, 1.819 deg

   Edge 9 decides the last search bit. Typical with seed 2 changes code
   between the steps with the filter output at that edge within 1.2 mV
   of zero, inside the comparator's hysteresis of 5.2 mV, so the
   decision there is the comparator's earlier state. Typical with seed 1
   ends on code 11 at every step (filter output 0.28, 0.53 and 1.09 mV at
   edge 9), over the stretch row of 5 deg; in the clean-clone ``.ci/run``
   of 46d4aed, at 0.2 us without the comparator's capacitors, every seed
   at typical ended on code 10 (``signoff/pending``, stretch row). At
   0.5 us, ``signoff sim`` of ``lockon`` at slow ended seed 4 on code 9
   (3.495 deg, 4.42 mV at edge 9) where both clean-clone runs ended it on
   code 8.
