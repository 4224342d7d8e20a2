Foglid datasheet
================

Foglid is a pilot-tone lock-in detector for IHP SG13G2 at 1.2 V. It reads
the amplitude of a 10 to 30 kHz tone of 100 uV at its inputs, and before
that it aligns its own reference phase with the tone. The amplifier is a
flipped-voltage-follower (FVF) transconductor whose output cascodes are the
demodulator's switches, so one stage amplifies by 40 dB and demodulates.
An active RC low-pass at 300 Hz gives the demodulated mean at ``vout``.
The reference passes an all-pass shifter with a segmented capacitor bank,
an RC-CR splitter into I and Q, and a limiter that drives the switches.
The alignment logic sets the shifter's code from a comparator on the
filter output. Every device is an sg13_lv transistor or one of the kit's
rhigh, rppd and cap_cmim passives.

Block diagram
-------------

::

   inp,inn --> ampmod --outp,outn--> lpf --vout--> comparator --cmp--> align --> code, half, sel, pol
                 ^  FVF gm, R_L/R_x     G = 2, 300 Hz      RC prefilter, hysteresis     locked
                 |  cascodes = switches
                 | drv_p, drv_n
   ref --> tps (all-pass, cap bank) --> splitter (RC-CR, I and Q) --> select --> limiter
   bias: self-biased current reference with start-up, to every block

.. list-table::
   :header-rows: 1
   :widths: 15 60 25

   * - Block
     - Function
     - View in sign-off
   * - ``ampmod``
     - FVF amplifier-modulator: PMOS input pair, R_x degeneration, R_L
       loads, PMOS cascodes driven by ``drv_p`` and ``drv_n``
     - drawn, extracted
   * - ``lpf``
     - differential-input low-pass, gain 2, pole 300 Hz, rhigh and
       cap_cmim around ``opamp``
     - schematic
   * - ``comparator``
     - RC prefilter and latch-free comparator with 5 mV hysteresis
     - schematic
   * - ``tps``
     - first-order all-pass around ``opamp_tps`` with the bank
       ``tps_bank`` (5-bit code, half step, three bands)
     - schematic
   * - ``splitter``, ``limiter``
     - RC-CR quadrature outputs, selector, NMOS pair and two drive chains
     - schematic
   * - ``align``
     - SystemVerilog: two quadrant tests and a 5-bit SAR
     - RTL in Icarus, and routed by the stock OpenROAD flow

Ports and conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 15 12 30 43

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - single supply for the analog blocks and the logic
   * - inp, inn
     - input
     - common mode 0.35 V
     - tone input, DC coupled to PMOS gates, driven through 10 kOhm each
   * - ref
     - input
     - 0.6 VDD with a sine of 0.1 to 0.15 V
     - reference at the tone frequency; the lock-on figures were taken
       with ``ref`` driven through 1 kOhm, and a larger source resistance
       adds lag in the shifter and moves the residual phase
   * - clk
     - input
     - CMOS, 400 Hz
     - alignment clock
   * - rst_n
     - input
     - CMOS, active low
     - starts an alignment on release
   * - band[1:0]
     - input
     - CMOS, static
     - 01 from 10 to below 20 kHz, 10 from 20 to below 30 kHz, 11 at 30 kHz
   * - vout, vmid
     - output
     - vmid + 2 x demodulated mean
     - read vout - vmid; ``vout`` carries only the on-chip comparator and
       is read through a buffer, because a capacitive load on it lowers
       the filter op-amp's phase margin below the specification's 55 deg
   * - cmp
     - output
     - CMOS
     - high while vout is above vmid
   * - locked
     - output
     - CMOS
     - asserted at the end of an alignment

The temperature range is 0 to 85 C. An alignment needs a tone of at least
2 mV at the inputs; a 100 uV tone is then read with the phase held. With a
smaller tone during alignment the comparator's offset and hysteresis move
the search's zero by tens of degrees, and ``locked`` is asserted on a
wrong phase.

Operation
---------

After ``rst_n`` is released the logic holds code 1 with the in-phase output
(I+) for one full clock, tests the filter's sign at I+ and at Q+, and
chooses the quadrant from the two signs. A successive-approximation search
over the 5-bit code then looks for the zero of the filter output on the
search output, with two clocks for the first trial. At the ninth edge
after release the logic adds the half step, switches to the neighbouring
output 90 deg away in the polarity that makes the output positive, and
asserts ``locked``. The alignment therefore takes 20 ms from the first
edge after release (22.0 ms from the start of the whole-circuit bench),
and the output settles to its reading within 5 time constants of the
filter (2.6 ms at typical, 3.9 ms at slow).

At lock vout - vmid is G x (2/pi) x A x v_in x cos(phi), where A is the
modulator's gain, G the filter's gain of 2 and phi the residual phase. For
2 mV this is about 257 mV at typical, and for 100 uV about 12.8 mV.

Results
-------

Each figure names its view and the run that made it. "Extracted" means
the amplifier-modulator's drawn layout, simulated from the project's own
netlist of it (Magic's extraction with each device's fingers merged,
Magic's capacitance, the wire resistance of R_x's and R_L's connections
and the input pair's n-wells), in a circuit whose other blocks are
schematics. The transistor and model figures are from the clean-clone
``.ci/run`` of fb30862, whose circuits are those of this release. The corners are typical (tt,
1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff,
1.32 V, 85 C, best-case passives).

Extracted core in the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Lock-on residual phase from 238 deg, nominal
     - 1.454 deg
     - 3.502 deg
     - 1.720 deg
     - within +/-8 deg (stretch 5 deg)
   * - Lock-on residual phase, four mismatch seeds
     - 1.377 to 5.466 deg
     - -0.758 to 3.794 deg
     - 1.534 to 2.194 deg
     - within +/-8 deg (stretch 5 deg, missed at typical)
   * - Code at lock, nominal
     - 10
     - 9
     - 12
     -
   * - Locked output, 2 mV tone
     - 254.9 mV
     - 259.1 mV
     - 228.9 mV
     - 212 to 303 mV
   * - Tone reading at 100 uV, nominal
     - 12.67 mV
     - 13.05 mV
     - 11.59 mV
     -
   * - Analog power
     - 204.1 uW
     - 144.6 uW
     - 317.8 uW
     - at most 450 uW at typical
   * - Modulator gain, switches held
     - 40.08 dB
     - 40.29 dB
     - 39.16 dB
     - 38.5 to 41.5 dB
   * - Input-referred noise at 20 kHz (``.noise``, an estimate for a
       clocked circuit)
     - 17.0 nV/rtHz
     - 17.0 nV/rtHz
     - 18.0 nV/rtHz
     - at most 25 nV/rtHz
   * - FVF loop phase margin, lower of differential and common mode
     - 55.9 deg
     - 58.7 deg
     - 51.1 deg
     - at least 45 deg
   * - Filter output offset, drive running, four seeds
     - -1.16 to 0.95 mV
     - -1.11 to 0.69 mV
     - -0.40 to 1.44 mV
     - within +/-3 mV

The core alone, extracted with its wire resistance
(``signoff/ampmod.toml``), has a gain of 40.07, 40.27 and 39.16 dB with
the bias cell and the filter load, and a
drawn area of 133,016 um2, DRC clean and LVS matched.

Schematic blocks
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Shifter reach, code 31 against code 0
     - 108.1 deg
     - 116.7 deg
     - 98.2 deg
     - at least 95 deg
   * - Largest phase step between adjacent codes
     - 4.44 deg
     - 4.42 deg
     - 4.36 deg
     - at most 5 deg
   * - Filter op-amp phase margin
     - 69.0 deg
     - 72.9 deg
     - 63.5 deg
     - at least 55 deg
   * - Shifter op-amp phase margin
     - 87.8 deg
     - 90.8 deg
     - 83.6 deg
     - at least 55 deg
   * - Comparator hysteresis
     - 5.23 mV
     - 4.85 mV
     - 5.67 mV
     - 3 to 7 mV
   * - Limiter delay skew, 32 against 140 mV
     - 40.7 ns
     - 47.5 ns
     - 36.4 ns
     - within +/-69 ns

Model
~~~~~

The model is real-number SystemVerilog of the whole loop around the RTL of
``align`` (``model/``). At each corner the bench ``model`` simulates block
decks on the same netlists as the rows above, the extracted core among
them, and takes from them every parameter of the model: the modulator's
gain, swing, offset, lag and demodulated gain, the filter's gain, pole and
offset, the comparator's hysteresis, offset and prefilter pole, the
shifter's phase at every code and half step, the splitter's quadrature,
the limiter's delay at each output, and the reset state's drive against
the reference sine, against which the model sets its tone as the lock-on
deck does. The model then runs the lock-on from 238 deg and the rejection
case.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Rejection: 100 uV in phase plus 2 mV at 14 kHz, mean of the last
       10 ms against G x 2 A v_in / pi
     - -0.82 %
     - -1.88 %
     - +0.47 %
     - within +/-5 %
   * - Lock-on residual phase from 238 deg
     - 1.692 deg (code 10)
     - 3.498 deg (code 9)
     - 2.070 deg (code 12)
     - within 2 deg of the transistors
   * - Modulator lag behind the drive's centre (demodulating deck)
     - 2.72 deg
     - 2.49 deg
     - 2.86 deg
     -
   * - Filter pole
     - 302 Hz
     - 207 Hz
     - 512 Hz
     -

The lag is measured by a deck that demodulates: the extracted core with
its filter load and the limiter's drive, the tone at 0 and 90 deg, and
the angle of the two mean outputs. The AC phase of the modulator includes
its output pole, which the demodulated mean does not see. The bench
``lockon`` runs the model beside the whole circuit's lock-on at each
corner's nominal sample and sets the filter output at each clock edge
beside the model's; the largest
difference over the five search trials is held within 4.6 mV, which is
1 deg of drive phase near the zero with the 2 mV tone. It was -0.03 mV at
typical, 0.38 mV at slow and -0.96 mV at fast.

Offsets and the 100 uV reading
------------------------------

No trim is provided, so every offset is untrimmed. The filter output's
offset with the drive running adds directly to the reading. With four
mismatch seeds the 100 uV tone read 9.35 to 12.75 mV at typical, 8.99 to
13.21 mV at slow and 8.88 to 11.47 mV at fast, against 12.69, 13.06 and
11.60 mV nominal, so a single unit's reading can be off by a quarter of
its value or more.
The filter op-amp's offset, times the filter's noise gain of 3, and the
FVF's offset chopped by drive chains of unequal duty are the largest
shares (corners report, offsets). A system that needs the absolute
amplitude must subtract a reading taken with the tone off. The phase is
affected less: an offset moves the search's zero by the offset over the
slope of about 4.6 mV/deg at 2 mV.

Design choices
--------------

**1.2 V devices.** The transceiver's core supply is 1.2 V, and the detector
needs neither a large swing nor a high voltage: the tone is 100 uV to
2 mV, the output swings 0.3 V about vmid, and the FVF keeps its input pair
and cascodes in saturation with 100 mV or more at 1.08 V. The thin-oxide
devices give more transconductance per current and better matching per
area than the 3.3 V devices, the switches need less charge to turn, and
the logic shares the supply, so no second supply or level shifter is
needed.

**The 300 Hz cutoff.** The filter's time constant is 0.53 ms, so the output
settles to 1% within 2.4 ms and a tone is read a few milliseconds after
alignment, which itself takes eight clocks of 2.5 ms because each
clock is about 4.7 time constants. The 14 kHz interferer of the rejection
case beats against the 20 kHz drive at 6 kHz, where the pole attenuates it by
26 dB before the 10 ms mean. The
filter uses 25 pF of cap_cmim on each side (129 um square) and four 4.5 MOhm
rhigh strips of 0.5 by 1636 um in its feedback, about 0.06 mm2 with the
caps. A 30 Hz pole would need ten times that product, which is about
0.33 mm2 of capacitor or 65 mm of rhigh strip, and a reading would then
take tens of milliseconds.

Plots
-----

The plots are made by ``tools/plots.tcl`` from the runs of the
clean-clone ``.ci/run`` of e09fe08, before the core was simulated from
its own netlist, whose gain is 0.3 to 0.5 dB lower (``make plots`` makes
them from runs of its own; they were not remade). The layout picture is
made by ``make picture`` from the layout of 46d4aed. All are committed.

.. image:: ampmod_gain.png

The modulator's gain against frequency with its switches held, extracted
core, at each corner (bench ``ampmod_ac``).

.. image:: shifter_phase.png

The shifter's phase lag against code at 20 kHz on band 10, at each corner
(bench ``tps_reach``).

.. image:: lockon.png

The lock-on at typical from 238 deg: filter output and code (bench
``lockon``).

.. image:: ampmod.png

The drawn amplifier-modulator core (``make picture``).

Not met
-------

``signoff/pending`` lists every row that is not met, with its best
figure, and the parts not built yet. Every row of the specification is
met. Not built yet are the removal of the lock's systematic error (the
modulator's lag and the half step), drive chains of equal duty, and
drives that overlap in every search state: at slow with one mismatch
seed both drives are high together for 0.77 us at each edge.
