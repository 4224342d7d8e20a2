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
   time between 0.03 and 20 ms. The node named was ``inp`` in the
   whole-circuit decks. No setting of reltol, trtol, integration method,
   solver, gmin or rshunt removed it, and each change only moved the time.

Cause
   With ``set ngdebug`` ngspice reports NaN in the solution, and ``inp`` is
   only the first node that no source fixes. A wrapper around the kit's
   compiled PSP and r3_cmc evaluations, loaded into ngspice for this
   diagnosis only, showed a Newton iterate at the failing time point with
   the limiter's driver nodes (``buf_p``, ``hold_p``, ``pol_n``) at 1e4 to
   1e8 V, after which PSP returns NaN. PSP has no voltage limiting. The
   retries at smaller steps were seen to start from the NaN solution, not
   from the last accepted one, so one diverging iterate ends the run. The drivers were cross-coupled
   for make-before-break, which formed a latch, and the polarity swap used
   pass gates idling at zero drain-source voltage. Later failures start at
   other devices (the kit buffers' nets, the cascode sources of the
   amplifier-modulator), so the remaining cause is not isolated.

Fix
   Not found. The make-before-break is now a delayed turn-off: each
   driver's NOR takes its own input and a copy delayed by two long-channel
   inverters, so the drivers no longer form a loop. The polarity swap is a
   mux of static NAND gates. Wire loads were added on every switching net of
   the limiter, the splitter and the shifter's switch drivers. With these
   ``limiter_delay`` runs at typical and fast, but the whole-circuit runs
   still stop, at 8.0 ms at typical. Longer channels in the limiter were
   tried on seven failing decks and backward Euler on three of them. KLU,
   gmin, rshunt and smaller steps were tried on earlier versions. None
   passed every deck.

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

