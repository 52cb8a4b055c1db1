lane_decision_delay, attempt 3
==============================

Row: decision delay implied by the transistor samplers' Alexander votes at the trained
code, less the model's aperture delay, within +-4 ps at tt, slow and fast (``lane``
bench, schematic with the extracted amplifier, model figures from the same run).

Analysis of the lane's waveforms at the trained code on commit 1c38d98 (amplifier at 1.4
times its old bias). At slow the data edge at the sampler input crosses at a median
1.81 mV/ps against the model ramp's 1.824 mV/ps, and its common mode is 0.875 V against
the deck's 0.877 V. The lane's points are 25 ps apart. The same votes read again on a
cubic spline of the waveforms at 1 ps imply 24.50 ps against 24.08 ps, so the time
resolution is not the cause. Rising and falling transitions alone imply 25.08 and 23.43
ps, so a sampler offset is not the cause either. The clock at the sampler pins
(10% to its crossing, 10 to 90%) in the lane and in the committed deck:

.. list-table::
   :header-rows: 1

   * - Clock edge at the sampler pin
     - tt
     - slow
     - fast
   * - Lane, 10% to crossing (ps)
     - 29.4
     - 37.2
     - 25.4
   * - Committed deck, 10% to crossing (ps)
     - 25.6
     - 34.4
     - 20.2
   * - Lane, 10 to 90% (ps)
     - 66.9
     - 88.5
     - 53.4
   * - Committed deck, 10 to 90% (ps)
     - 74.6
     - 96.8
     - 55.8

Changes tried in the model's sampler deck, neither committed (trial decks on the machine
that ran them, circuits of commit 1c38d98, schematic amplifier for the common mode,
slope and level of that commit's lane characterisation):

- The aperture sampler clocked by the slice's converter, driven by a 1 GHz differential
  sine of 0.2 V a side at vdd - 0.2 V, with four pin inverters on its output and a
  sampler and four pin inverters on the other output. The clock at the pin then matched
  the lane within 3 ps (10 to 90% of 67.0, 89.6 and 50.6 ps). The aperture delay was
  14.07, 18.50 and 10.54 ps at tt, slow and fast, against 17.28, 24.08 and 11.77 ps
  implied by the votes (+3.21, +5.58 and +1.23 ps). About 34 to 41 CPU s a corner.
- The aperture sampler on a clock driver of its own from the bench pulse, with four pin
  inverters, and the four threshold samplers clocked a quarter period later. This gave
  11.21 ps at tt and 18.30 ps at slow (+6.07 and +5.78 ps). Fast was not run.

Best figure on the design of commit 1c38d98: the lane gives +0.19 ps at tt, +5.07 ps at
slow and -0.65 ps at fast. With the clock edge matched, the model's delay fell at tt and
at fast and stayed 5.6 ps short at slow. The deck's delay also moved by 2.3 ps at slow
when only the bench pulse's edge ahead of the clock driver went from 35 to 55 ps with the
pin edge nearly unchanged, and by 6 ps at tt when the aperture sampler was given a clock
of its own, so the clock is not what the deck lacks. What was found instead is that the
deck timed the ramp's crossing at its source, ahead of the 300 ohm resistors, while the
lane times each crossing at the sampler pins (see "Sampler aperture at the pins" in
``doc/design_notes.rst``).
