crossed_pi_spacing, attempt 3
=============================

Row: clk_d to clk_db over every cycle after start-up with the code stepping every word
clock, 490 to 510 ps (``pi_step``, schematic), at sscold (ss, 1.14 V, -20 C, wcs
passives), where commit 8acf45c reaches 485.7 ps at a code step.

Analysis: attempt 1 spread each step over a ramp of about 2 ns and met sscold, but the
walk no longer saw settled codes. A shorter ramp might still put no more than about
half of a step into one half period and let the walk settle.

Change tried (trial netlist, not committed): the RC of attempt 1 on every steering
driver output with a 20 kohm rppd (0.5 by 37 um) and the same 50 fF cap_cmim, a time
constant of about 1 ns.

Results (schematic, circuits of commit 8acf45c otherwise): ``pi_step`` at sscold gave
clk_d to clk_db of 486.41 to 508.92 ps and clk_d to clk_e of 241.55 to 256.41 ps, with
a largest step of 8.12 deg in one cycle. The ``pi`` walk at tt gave 499.48 to 512.82 ps,
an INL of 5.22 deg and a smallest step of 3.73 deg.

Why it fell short: with a 1 ns ramp the walk settles again, but the step still lands
mostly in one half period and sscold misses by 3.6 ps. Between the 1 ns ramp, which
leaves sscold out, and the 2 ns ramp, which leaves the walk unsettled, no time constant
served both in these runs.

Best figure on the committed design: 485.7 ps at sscold (``pi_step``, commit 8acf45c,
circuits unchanged since), and 510.8 ps at ssbcs. A rerun at ssbcs on commit 6dee89f put
that figure on the first clk_d edge of all (1.62 ns), which already meets the 2% duty test
and so counts, with every later cycle within 490.46 to 501.62 ps. None of the three
attempts addressed that start-up edge.
