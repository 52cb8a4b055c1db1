crossed_pi_spacing, attempt 2
=============================

Row: clk_d to clk_db over every cycle after start-up with the code stepping every word
clock, 490 to 510 ps (``pi_step``, schematic), at sscold (ss, 1.14 V, -20 C, wcs
passives), where commit 8acf45c reaches 485.7 ps at a code step.

Analysis: at sscold the code reaches the cells about 1120 ps after the interpolator's
rising crossing, about 160 ps after the end of the half period in which a step is
harmless. At tt the step lands at the late end of that window. A shorter register clock
delay moves every corner's landing earlier, by more at the slow corners than at tt.

Change tried (trial netlist, not committed): the long-gate delay inverter in ``pi``'s
register clock at l=0.6u in place of 1u (both devices), about 0.6 of the delay.

Results (schematic, circuits of commit 8acf45c otherwise; the committed figures are
``pi_step`` runs of commit 6dee89f in the same session, sscold as the slow corner at
-20 C):

.. list-table::
   :header-rows: 1

   * - Corner
     - clk_d to clk_db (ps)
     - clk_d to clk_e (ps)
     - As committed, clk_d to clk_db (ps)
   * - tt
     - 495.54 to 505.64
     - 246.34 to 250.25
     - 490.55 to 505.64
   * - slow
     - 484.38 to 509.86
     - 244.15 to 251.60
     - 494.68 to 509.86
   * - sscold
     - 485.65 to 506.23
     - 237.80 to 252.47
     - 485.73 to 504.45

Why it fell short: tt gained 5 ps of margin, but the step now lands in the clk_d to
clk_db half period at slow (484.4 ps), and at sscold the low end did not move while
clk_d to clk_e fell to 237.8 ps, below 240. The step moves from one wrong side of the
window to the other between the corners, so no fixed delay serves tt, slow and sscold
together.
