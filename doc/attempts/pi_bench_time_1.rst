pi_bench_time, attempt 1
========================

Item: the ``pi`` walk and the ``pi_step`` deck together at about 10 CPU minutes a corner,
with every cycle of every clock measured, the slice's loads, bias from ``bias`` and the
code loaded by its own register.

Reference: on commit 6dee89f (circuits of commit 8acf45c), schematic, tt, ``pi`` took 406
CPU s (14,720 time points, 62,075 Newton iterations) and ``pi_step`` 162 CPU s. The
matrix load, which is the device evaluation, is 140 of the 162 s in ``pi_step`` and 187
of 210 s in the run below, so the solver is not where the time goes.

Change tried (trial netlist, not committed): the walk's code registers on clk500, two
clk_d cycles a code, 142 ns in place of 272 ns. The pins change 0.7 ns before each load
and follow the walk's drift, and the phase of each code was read either from the later
edge of its own clk500 period or from the later edge of the next one.

Result at tt: 210 CPU s against 406. Read in its own period, each code came out as the
previous one, because a code reaches clk_d about 2.2 ns after its load edge. Read one
period later, the smallest step was 0.90 deg against 3.90 deg on the clk250 walk, and
the phases differed from the clk250 walk's by up to 5.5 deg, one code, at codes 1, 3, 17,
19, 33, 35, 49 and 51, with a pattern that repeats every 16 codes. clk_d to clk_db gave
498.5 to 515.9 ps (498.5 to 515.4 on clk250). Two clk_d cycles a code do not leave the
walk a settled edge for every code, so the walk stays on clk250. An earlier trial of the
same kind is in ``doc/design_notes.rst`` (13.7 CPU minutes for three corners, unsettled
codes at slow).
