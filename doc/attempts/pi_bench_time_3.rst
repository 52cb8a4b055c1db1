pi_bench_time, attempt 3
========================

Item: the ``pi`` walk and the ``pi_step`` deck together at about 10 CPU minutes a corner,
measuring what they measure now.

Analysis: the walk takes 54 time points a nanosecond (the 20 ps maximum step) and 4.2
Newton iterations a point, and almost all of the time is device evaluation. An earlier
trial with a 50 ps maximum step moved clk_d edges by 6 to 10 ps (``doc/design_notes.rst``),
so the remaining lever is to let the truncation error rather than the maximum step set
the points.

Change tried (trial netlist, not committed): ``pi_step`` with a 30 ps maximum step and
trtol at 1 in place of the default 7, so the error estimate holds the step near the
edges and lets it grow between them.

Result at tt (schematic, circuits of commit 8acf45c): 290 CPU s against 162 s with the 20
ps step, because a trtol of 1 holds the step below 20 ps through most of each period. clk_d
to clk_db gave 490.40 to 506.12 ps (490.55 to 505.64) and clk_d to clk_e 242.79 to 253.06
ps (243.13 to 252.74). The tighter error control cost more than the longer step saved,
and the figures still moved by up to 0.5 ps.

Best figure: in one session on this machine (commit 6dee89f, circuits of commit 8acf45c,
schematic), ``pi`` and ``pi_step`` took 406 + 162 CPU s at tt, 340 + 152 s at slow (and 196
s for ``pi_step`` at -20 C, which the cold rows add) and 425 + 213 s at fast. The rusage
time follows the wall clock, so the same decks took 614 + 252 s at tt on the loaded
machine of commit fffd5ef.
