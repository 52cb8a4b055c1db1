crossed_pi_spacing, attempt 1
=============================

Row: clk_d to clk_db rising edges over every cycle after start-up with the code stepping
every word clock, 490 to 510 ps (``pi_step``, schematic), at the crossed corner sscold
(ss, 1.14 V, -20 C, wcs passives). On commit 8acf45c it reaches 485.7 ps at a code step.

Analysis: a step of one code moves the interpolator's output by 15.6 ps. When it lands
between the interpolator's rising and falling crossings the whole step falls in the clk_d
to clk_db half period. The instant at which it lands is fixed against clk_d through the
converter, divider, register clock delay, registers and decoder, and that delay moves
across the corners by more than the half period in which a step is harmless. A step
whose current moves over more than a period would put at most about half of it in any
half period, wherever it lands.

Change tried (trial netlists, not committed): an RC on both outputs of every steering
driver (``pi_mbb``), so the steering gates ramp with a time constant of about 2 ns. First
with ideal parts (40 kohm, 50 fF), then with a 40 kohm rppd (0.5 by 75 um) and a 50 fF
cap_cmim (5.9 by 5.9 um).

Results (schematic, circuits of commit 8acf45c otherwise):

.. list-table::
   :header-rows: 1

   * - Run
     - clk_d to clk_db (ps)
     - clk_d to clk_e (ps)
     - Largest step in one cycle (deg)
   * - ``pi_step`` sscold, ideal RC
     - 490.41 to 506.82
     - 244.05 to 253.32
     - 7.22
   * - ``pi_step`` slow, ideal RC
     - 491.92 to 509.85
     - 247.84 to 251.12
     - 5.08
   * - ``pi_step`` sscold, rppd and cap_cmim
     - 490.44 to 505.00
     - 245.01 to 253.08
     - 5.21

The ``pi`` walk at tt with rppd and cap_cmim gave clk_d to clk_db of 498.90 to 511.21 ps
(515.41 as committed), an INL of 5.53 deg (5.20) and a smallest step of 1.11 deg (3.90).

Why it fell short: sscold met the row by 0.4 ps only, the walk at tt still missed 510 ps,
and the walk, which reads each code from the later half of four clk_d cycles, no longer
saw settled codes (the smallest step fell from 3.90 to 1.11 deg). A ramp this slow would
need the walk on clk125, twice its present length. The start-up cycle at ssbcs (510.8 ps)
is not a code step and this change does not touch it.
