sampler_q_rail, attempt 2
=========================

Row: as in attempt 1 (``sampler_resolution`` bench, schematic, slow).

Change tried: a second latch between the StrongARM and the output drivers. Its nodes x and
xb are cross-coupled inverters (2 um PMOS through a 4 um PMOS tail switched by an inverted
clk, 1 um NMOS), held low by 0.5 um NMOS whose gates are setb and resetb, so the latch is
cleared during precharge and regenerates as the StrongARM's outputs fall. x drives q's
pull-up through an inverter and qb's pull-down directly, and xb the other pair. The
keepers were 0.6 um and 0.3 um and the dummies were left out. Trial on the StrongARM of
commit 6454d11, not committed, run directly in ngspice with signoff's slow header.

Result: the worst point reached the rails at 753.0 ps (0.039 ps from the flip), and a full
step 60 ps before the clock at 369.3 ps against 281.6 ps on the base commit. The second
latch follows the StrongARM instead of leading it: at the StrongARM's slow metastable
point its reset devices are still half on, and in an earlier trial its nodes were pushed
the wrong way for about 100 ps by the drivers' gate load, which depends on q's level. The
driver path behind it adds about 150 ps to every decision.
