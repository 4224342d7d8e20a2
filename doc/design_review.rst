Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second set of cases came from a later
reading. Each row gives the failing case, its severity, the fix taken into
the plan, and the test or run that covers it. Where a row is not met, it
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - P1 of the FVF in triode at an input common mode of 0.25 V (follower
       gain 0.3, gain 30 dB). No fixed common mode keeps P1 and P2
       saturated at all corners.
     - serious
     - Level shift of about 0.3 V between P1's drain and the P2/P3 gates,
       input common mode 0.35 V.
     - Bench ``ampmod_op`` prints the V_SD of P1, P2 and P3 at 0.28,
       0.35 and 0.43 V common mode, and rows ``fvf_headroom*`` of the
       project's configuration hold the lowest at every corner.
       ``ampmod_ac`` at every corner.
   * - R2
     - A coupling capacitor on ``ref`` adds a code-dependent lead, reach
       at fast 83 deg.
     - serious
     - ``ref`` is DC coupled at 0.6 VDD.
     - ``tps_reach`` driven from the ``ref`` pin through the bench's
       1 kOhm source, at every corner.
   * - R3
     - A capacitor across the feedback R' only leaves the non-inverting
       leg unfiltered, moving the 238 deg case by about 9 deg.
     - serious
     - A matched C across both R'.
     - ``lpf_ripple`` drives the filter and comparator from the
       amplifier-modulator with 2 mV in quadrature. The vout ripple is
       6.5 mV peak to peak, which a single 300 Hz pole cannot bring under
       2 mV, so row ``cmp_input_ripple`` holds the comparator's filtered
       inputs under 2 mV (0.25 mV at typical). ``make lockon-phases`` runs
       the lock-on at typical with the first clock edge at 2.0 and
       2.0125 ms, a quarter of the tone period apart; its result is in the
       README (Runs outside CI).
   * - R4
     - One odd inversion in the sign chain locks on I+ 179 deg off with
       vout - vmid = -254.6 mV.
     - serious
     - One sign table (architecture, Signs), kit buffers in place of
       inverters.
     - ``held_drive``: the whole circuit with the drive held in phase
       prints ``output_mv`` and ``cmp_high`` (rows ``sign_chain`` and
       ``sign_chain_cmp``). Tests of ``tools/phase.tcl`` with drives at 0
       and 180 deg. ``tests/align_tb.sv`` runs the logic from start phases
       of 45, 135, 225 and 315 deg against a plant of the sign table, and
       the logic bench (row ``logic_bench``) runs them around the model.
   * - R5
     - R_L mismatch is never chopped: 6.5 mV sigma at vout for R_L of
       77 um2.
     - serious
     - Each R_L at least 3,200 um2, common-centroid.
     - ``output_offset`` runs the whole circuit with the drive running
       and no tone at every corner with the four mismatch seeds. R_L
       (3,358 um2 each) moves vout - vmid by -1.6 to +0.8 mV there
       (design notes), and row ``output_offset`` holds the whole offset
       at 3 mV. Open, in ``signoff/pending``.
   * - R6
     - rppd strip capacitance on the bank node cuts the reach at fast to
       93.1 deg.
     - serious
     - C_u about 400 fF, half the R, band resistors switched at the bank
       end, R sized with every fixed capacitance.
     - ``tps_reach`` at fast on each band, printing the code-0 phase.
   * - R7
     - Filter settling at slow after the first, largest trial leaves
       2.25 deg.
     - serious
     - The first trial gets two clock periods.
     - ``make lockon-settling`` runs the lock-on at slow from 120 deg
       (``tests/cases/lockon_settling.at``), where the search runs on Q+
       with its zero at code 16, the first trial: it locks at code 16 with
       2.95 deg. The model's start-phase sweep at slow (``make
       model-sweep CORNER=slow``, every degree) locked from all 360
       starts within -1.22 to 6.09 deg, under the 7 deg at which the
       second trial would also get two periods (corners report). The
       logic holds the first trial for two periods.
   * - R8
     - 15 lock-on runs overrun the CI time on 2 cores.
     - serious
     - A budget of 2.5 min per run on one thread, runs side by side, CI
       time recorded.
     - The README gives the lock-on run time at each corner and the CI
       wall time.
   * - R9
     - Chopped FVF offset leaves a 20 kHz triangle at the comparator,
       2.7 deg at fast.
     - serious
     - Matched RC prefilter of about 2 kHz on both comparator inputs.
     - ``cmp_ripple`` holds the comparator's output through the
       triangle. ``output_offset`` prints the ripple behind the
       prefilter with the switches running, at every corner with the four
       mismatch seeds: at most 0.62 mV (fast), and row
       ``output_offset_ripple`` holds it at 2 mV.
   * - R10
     - ``output_mv`` read 2.5 ms after the final switch is 4% short at
       slow.
     - minor
     - The lock is read 4 ms after the final switch.
     - ``lockon`` reads ``output_mv`` from 25.5 to 26.0 ms, 4 ms after the
       final edge at 22.0 ms, and ``early_mv`` from 24.0 to 24.5 ms, 2.5 ms
       after it. ``make lockon-read`` runs it at slow.
   * - R11
     - The filter op-amp's input common mode falls below the NMOS pair's
       range at slow.
     - minor
     - V_ocm of 0.45 to 0.5 V.
     - ``lpf_loop`` and ``lpf_ripple`` at slow.
   * - R12
     - rhigh's temperature coefficient left out at slow, smallest limiter
       input 32 mV.
     - minor
     - Numbers include it.
     - ``limiter_delay`` at 32 and 140 mV, row ``limiter_skew`` (0.5 deg
       at 20 kHz).
   * - R13
     - rhigh head resistance moves the gain by -0.3 and +0.2 dB.
     - minor
     - R_x, R_L and the bias resistor from one unit.
     - ``ampmod_ac`` at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A reset released 0.1 ms before a clock edge lets q1 sample the
       filter output of the old lock, giving a false lock 43 deg late.
     - serious
     - The release of ``rst_n`` is synchronised by one register, and the
       first edge after release only waits, so the reset state always
       settles for at least one full clock period before q1.
     - ``tests/align_tb.sv`` releases a short reset 0.1 ms before an edge
       after the lock, with a plant whose filter output lags by 1 ms. It
       locks within 2 deg, and the planted fault
       ``tests/faults/align_no_wait.patch`` (no waiting edge) locks 43 deg
       off there. The logic bench around the model (bench ``logic``,
       row ``logic_bench``) runs the same case, and the planted fault
       is aimed at that row.
   * - S2
     - Opening one FVF half, or both differentially, misses the
       common-mode loop, which has about 11 times the loop gain.
     - serious
     - Both halves are opened together and driven in phase and in
       antiphase, and the lower margin is printed.
     - ``fvf_loop`` prints ``pm_dm_deg``, ``pm_cm_deg`` and their minimum
       ``pm_deg``. Row ``pm_fvf_common_mode`` holds the common-mode margin
       (56.8 deg at typical, 51.6 deg at fast).
   * - S3
     - A 15.1 kHz tone on the 20 kHz band reaches only about 80 deg above
       code 1 at fast, locking 9 deg off.
     - serious
     - Each band serves from its own frequency up to the next band's:
       01 for 10 to below 20 kHz, 10 for 20 to below 30 kHz, 11 for
       30 kHz.
     - ``tps_reach`` prints the reach at 19.9 and 29.9 kHz on the band
       below (row ``reach_band_edge``, 119.8 deg at fast). The model's
       start-phase sweep at 19.9 and 29.9 kHz on the band below, at each
       corner, is in the corners report (``make model-sweep FREQ=...``).
   * - S4
     - Aligning on a 100 uV tone can lock about 40 deg off while
       ``locked`` is asserted.
     - serious
     - Alignment needs a tone of at least 2 mV. ``locked`` is valid only
       then, and a 100 uV tone is read after such an alignment.
     - Stated in the README's port table. ``lockon`` reads ``tone_mv``
       at 100 uV after aligning at 2 mV.

Review of the first landing
---------------------------

The landed design was read with its runs at three corners and traces of
the device voltages at each Newton iterate of the stopped transients.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - Every whole-circuit transient (lock-on, held drive, start-up at
       slow) and the limiter deck at slow stop with a too-small time step
       at a tone-rate edge, between 0.16 and 8 ms. The kit's PSP has no
       Newton limiting in ngspice, a chain of gain stages multiplies each
       overshoot, and a failed step restarts from the failed iterate.
     - serious
     - The tone-rate path is redrawn so that ngspice survives its edges:
       the polarity is chosen by the drain of a resistively loaded input
       pair, each driver has its own chain of two inverters and no
       stacked gate, latch or delay loop, and make-before-break comes
       from the drivers' low trip point. The decks' method, tolerances
       and largest step are chosen by counting the edges that runs
       survive over the corners and mismatch seeds. The logic's
       co-simulation output delay is longer than the largest step, so
       that d_cosim never cuts back a step that Icarus has run past. The
       modulator's cascode sources carry 1 pF and its outputs 5 pF, so
       that no Newton iterate at a switch edge takes them far past the
       rails.
     - Bench ``tone_path`` counts the drive edges of 10 ms with the logic
       state held at both polarities; row ``tone_path_edges`` holds it at
       400 or more at every corner and seed (419 to 422 in the last
       ``.ci/run``). Every lock-on run of row ``lock_on`` must finish, and
       ``held_drive`` and ``startup`` at every corner they run. In the
       last ``.ci/run`` all 15 lock-on runs, the ``held_drive`` run and
       the three ``startup`` runs reached their end, and row ``lock_on``
       is met (0.38 to 7.41 deg). Before the modulator's capacitors, one
       lock-on run (slow, mismatch seed 1) stopped at 22.69 ms (design
       notes). Two lock-on runs of an earlier ``.ci/run`` were voided by
       a co-simulation error; with the longer output delay no run
       printed it.
   * - R15
     - At slow, with 0.35 V input common mode, the FVF feedback PMOS
       has a V_SD of 61 mV while its 3:2 copy has 353 mV, so the copy is
       no ratio and the gain reaches 42.5 dB.
     - serious
     - P1 drawn in fingers of 10 um, whose threshold is far lower in the
       kit than that of one wide finger; P2 and P3 from one 10/1 um unit at
       7:10 (design notes). P2 and P3 are saturated at every corner, P3
       27 to 104 mV further from triode than P2.
     - ``ampmod_op`` prints P1, P2 and P3 V_SD at 0.28, 0.35 and 0.43 V,
       held at 100 mV by rows ``fvf_headroom_low``,
       ``fvf_headroom_nominal`` and ``fvf_headroom_high`` at every corner
       (lowest 163 mV, P1 at 0.28 V and fast). ``ampmod_ac`` gives 40.3,
       40.5 and 39.5 dB at typical, slow and fast.

Review of the lock-on landing
-----------------------------

The landed design was read with a clean-clone CI run, an AC sweep of the
shifter over its codes at three corners, and lock-on runs at start phases
that the project does not run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - The shifter's phase per code falls from 6.7 deg at code 0 to
       1.6 deg at code 31 at slow, since a linear bank moves a
       first-order all-pass by 2 atan(wRC). At slow with mismatch seeds
       3 and 4 an offset turned the code-3 decision and the lock ended
       7.41 deg from the tone, 0.59 deg under the limit. The filter
       output's untrimmed offset is -5 to +10 mV over the seeds.
     - serious
     - The shifter's bank is split into four segments, each with its own
       unit, base and half step, so that the largest step is at most
       4.45 deg at every corner. The filter op-amp's pair and mirror are larger, which
       brings its share of the offset from 1.95 to 0.56 mV sigma. The
       FVF's offset chopped by drive chains of unequal duty remains (a
       limiter with equal chains met the offset row but lost its
       operating point at one seed and was not landed; design notes), and
       the modulator's lag of 2.2 to 2.6 deg behind the drive stays in the
       residual (corners report).
     - ``tps_reach`` prints the largest and smallest step on each band,
       held by rows ``tps_step_max`` and ``tps_step_min`` at every corner.
       ``output_offset`` prints the filter output with the drive running
       and no tone, held by row ``output_offset`` at every corner with the
       four seeds (not met, in ``signoff/pending``). ``lock_on`` and
       ``lock_on_stretch`` at slow with the four seeds.
   * - R17
     - The largest step of the whole-circuit decks (0.2 us), chosen
       before the modulator's capacitors, leaves a lock-on run at 16 to
       24 min and CI at 42 to 53 min.
     - moderate
     - The step was chosen again over the 15 lock-on runs. With 0.5 us
       runs stopped: two traced ran away first in the comparator's
       flip, a third named its load, and one stopped where both drives
       were high together. Two capacitors slow the comparator's flip
       (4.5 pF across its latch, 1 pF on its stage), and the decks take
       0.4 us, at which every run of the clean-clone CI reached its end. The capacitors also move
       the filter output at the search edges by about 4 mV at typical,
       where two seeds end over the stretch row (``signoff/pending``).
     - The tables in the design notes (each lock-on run's code and
       residual at each step) and the CI wall and CPU time in the
       README.
   * - R18
     - The lock-on deck fixes the tone's phase against ``ref``, so the
       reset state's drive starts 238 deg behind the tone at typical
       only (261 deg at slow, 201 deg at fast).
     - serious
     - The deck reads the reset state's drive before the tone starts and
       sets the tone's phase from it in the same run.
     - Rows ``start_phase`` (four seeds) and ``start_phase_nominal`` hold
       ``start_deg`` at -122 +/- 1 deg at every corner.

Review of the corners landing
-----------------------------

The landed design was read from its netlist, with a trace of the device
voltages at each Newton iterate of the lock-on at slow from 132 deg that
stopped.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - In the shifter bank a segment node (``seg1`` to ``seg3``), the tees
       of its pieces whose bits are on and ``seg3_mid`` had only
       transistor channels for their DC paths while the segment was off.
       A segment that switched off kept up to 0.63 deg more lag than the
       AC bench shows at slow, and the lock-on at slow from 132 deg
       stopped 0.3 us after a code edge, with the tees at 50 to 104 V in
       the first Newton iterates.
     - serious
     - The logic decodes the pieces from segment and bit, so every piece
       is one T-switch to vss with its own enable and every tee is driven
       to vdd or vss; only an off piece's bottom plate floats (design
       notes, segment nodes without a driven level).
     - Row ``tps_sequence`` (the shifter transient over codes that cross
       segments against the same codes in AC, at most 0.2 deg at every
       corner); ``make lockon-bank`` (slow, 132 deg) and ``make
       lockon-sweep CORNER=slow`` (twelve start phases), each run reaching
       its end (outside CI).

Review of the plan for the drawn core and the model
---------------------------------------------------

The plan for the drawn core and the model was read with the landed
netlists, benches, fault patches and the kit's Magic extraction rules.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - The planted fault that lengthens an R_x unit patches ampmod's
       schematic, which no row simulates once ampmod's layout is in, so
       it is no longer caught, or caught for a reason the gain never
       made. Under a layout fault only nets labelled in the top cell can
       be probed.
     - serious
     - The core's faults patch ``layout/ampmod.tcl``: a missing via on
       a load string, and the last R_x unit of the inp side drawn
       1.3 um wide instead of 13 um. Every inner net that a bench probes
       is labelled in the top cell.
     - The fault section of ``signoff run signoff/ampmod.toml``: the via
       caught by LVS, the narrow unit by row ``gain`` on the extracted
       core (37.96 dB at fast against 38.5).
   * - R21
     - The model's agreement is decided by the code it lands on, so a
       lag 0.85 deg short ends one code away at slow (-0.82 against
       3.45 deg). The lag came from runs at one corner, and the AC phase
       of ``ampmod_ac`` includes the output pole that the demodulated
       mean does not see.
     - serious
     - The bench ``model`` measures the lag at each corner with a deck
       that demodulates: the extracted core with its filter load and the
       limiter's drive, the tone at 0 and 90 deg, and the angle of the
       two mean outputs (2.77, 2.51 and 3.01 deg at typical, slow and
       fast in the clean-clone ``.ci/run`` of e09fe08).
     - Bench ``model_edges`` runs the whole circuit's lock-on beside the
       model at each corner and prints the filter output at each clock
       edge side by side; row ``model_edge_difference`` holds the
       largest difference over the five search trials within 4.6 mV
       (1 deg near the zero): -0.14, 0.40 and -1.05 mV at typical, slow
       and fast in that run, once the model set its tone against the
       reset state's drive as the lock-on deck does (7.37 mV at fast
       before). The model ends on the transistors' code at
       each corner (goals ``model_agreement_*``).
   * - R22
     - Magic's IHP rules extract no n-well capacitance, and each input
       PMOS's well sits on xp or xn; the wire in series with R_x and R_L
       is not extracted with capacitance only.
     - moderate
     - The wells' junction capacitance from their drawn area and edge with
       the kit's n-well junction data: about 203 fF on each of xp and xn
       at fast. The core's own configuration extracts wire resistance
       too.
     - ``fvf_loop`` and ``ampmod_ac`` at fast on the extracted core with
       and without 203 fF on xp and xn: common-mode margin 59.81 against
       58.12 deg, gain 39.506 dB both (design notes). Row ``gain`` of
       ``signoff/ampmod.toml`` with wire resistance: 38.86 dB at fast.

Review of the drawn core and the model landing
----------------------------------------------

The landed project was read with its netlists, layout script, model and
its decks, logic and flow benches, configurations and documents, with a
clean-clone CI run, a profile of the whole-circuit decks, and lock-on
runs at tone frequencies and start phases that the project does not run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R25
     - The reference deck of the bench ``model`` runs 64 AC points for
       the shifter table and two for the splitter with no check at each.
       A three-point deck of that shape whose second AC fails printed the
       first point's phase again and exited 0, and ``tools/model.tcl``
       read errors on standard output only, while ngspice writes them to
       standard error. The model's rows could be judged on a corrupted
       table.
     - serious
     - Every analysis in the model's decks sets its results to an
       impossible value first and checks them after, and any error on
       either of ngspice's streams ends the bench with exit 1.
     - Project tests in ``tests/run.tcl``: a deck in ``tests/cases``
       whose second AC point fails ends the model bench's deck path with
       exit 1.
   * - R26
     - ``tests/logic_tb.sv`` held each lock within 8 deg against a
       3.5 deg step, so a search whose last bit is never cleared ended on
       codes 15 and 11 instead of 14 and 10 and passed all 18 checks.
     - serious
     - The testbench predicts the exact final code from the model's
       shifter table and checks each trial's decision against the sign of
       the filter output at its edge.
     - Planted fault ``align_last_bit`` (the last search bit never
       cleared), aimed at row ``logic_bench`` beside ``align_no_wait``.
   * - R27
     - The clean-clone CI of e09fe08 took 105 of its 120 min on 8 cores
       and 625 CPU-min, which a machine of 2 cores cannot land. Device
       evaluation is 84% of a whole-circuit run; Magic's netlist makes
       each finger a device (186 MOSFETs against the schematic's 76), 26
       kit buffers in the lock-on deck carry lines that switch nine times
       in 31.5 ms, and ``model_edges`` ran three lock-ons that ``lockon``
       already runs, last of all.
     - serious
     - The core simulated from the project's own extracted netlist (23
       MOSFETs), the logic's lines driven by their bridges through the
       logic's output resistance, a largest step of 0.4 us (at 0.5 us
       one lock-on run stopped where both drives were high together),
       and the model's edge comparison inside ``lockon`` at the nominal
       sample.
     - CI's wall and CPU time in the README (25.4 min and 172.9 CPU-min
       for the clean-clone ``.ci/run`` of fb30862); each whole-circuit bench
       prints its iterations, time points and device-load time
       (``rusage``) in its log.
   * - R28
     - Every whole-circuit row simulated the core with capacitance only,
       without the input pair's n-wells (about 294 fF a side for the
       520 um pair) and the wire resistance of R_x and R_L, and
       ``signoff/ampmod.toml`` biased the core from an ideal source.
     - moderate
     - ``layout/extract.tcl`` carries each well's junction capacitance
       from its drawn area and edge with the kit's n-well data (303 fF a
       side at xp's bias at fast) and the connections' resistance from
       Magic's resistance extraction; the core's own configuration uses
       the same netlist and the bias cell.
     - ``fvf_loop``, ``ampmod_ac`` and ``ampmod_noise`` at every corner
       on Magic's netlist and on the project's (design notes, cost of
       the finger-by-finger core netlist): gain at fast 39.17 against 39.64 dB,
       common-mode margin at fast 51.11 against 54.93 deg; row ``gain``
       of ``signoff/ampmod.toml`` at fast 39.17 dB against 38.95 dB.
   * - R29
     - The port tables named neither ``ref``'s source resistance, which
       adds lag in the shifter, nor the load ``vout`` may carry, which
       lowers the filter op-amp's phase margin.
     - moderate
     - Both stated in the port tables.
     - No run; documents only.
