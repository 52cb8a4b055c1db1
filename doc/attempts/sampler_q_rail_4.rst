sampler_q_rail, attempt 4
=========================

Row: as in attempt 1 (``sampler_resolution`` bench, schematic, slow and slow at -20 C).

Change tried: a faster StrongARM. The output stage, the trim DAC, the input switches and
the gate capacitors were left as they were in the first trials, and each lever was first
measured on a quick deck. The deck drives one sampler as ``sampler_resolution`` does (bias
block, vcm_ref, 300 ohm a side, the slice's clk_d edge, a demultiplexer on q) with a DC
differential input, bisects the threshold in 14 steps, and then reads the time after the
clock crossing at which setb and resetb are 30 mV and 300 mV apart, 1 mV and 10 mV beyond
the threshold. The time constant is the 30 to 300 mV interval over ln 10. The deck was run
directly in ngspice with signoff's slow header on commit 1185138 and was not committed.

===========================================  ===========  ==================
Variant (slow, 1 mV beyond the threshold)    Time const.  300 mV apart at
===========================================  ===========  ==================
As drawn (PMOS latch 1 um, tail 4 um)        84 ps        460 ps
Tail 6 um                                    80 ps        438 ps
PMOS latch 2 um                              69 ps        433 ps
PMOS latch 3 um                              65 ps        436 ps
PMOS latch 2 um, NMOS latch 4 um             69 ps        456 ps
No output stage on setb and resetb           56 ps        365 ps
PMOS latch 2 um, no output stage             50 ps        356 ps
PMOS latch 2 um, buffered output stage       58 ps        389 ps
The same with a 5 um tail                    57 ps        377 ps
===========================================  ===========  ==================

Near the flip setb and resetb sit at 0.55 to 0.6 V while the pair's drains are at about 50
mV and the tail node at about 25 mV. The input pair and the tail are then in triode, so the
NMOS latch's sources are nearly grounded, and the current through each side is the crowbar
current of the cross-coupled inverters at their trip point, where both devices are near
threshold. A wider PMOS latch raises that current and the trip point, which cuts the time
constant by a sixth. The output stage is about a third of each node's load, and the latch's
own gates and drains are the rest, so even with no output stage the time constant stays
near 50 ps. A wider tail or NMOS latch changes little once the latch regenerates.

The buffered output stage drives xd1 and xd3 from a second inverter on set and reset
(0.6 um and 0.4 um), so that setb and resetb carry only the first inverter, and it leaves
out the dummies, since the level of q no longer loads setb. Two circuits were run through
``signoff sim`` in place of the sampler (not committed): the PMOS latch at 2 um alone, and
the PMOS latch at 2 um with a 5 um tail and the buffered output stage.

==================================  ============  ============  ============
Figure (``sampler_resolution``)     1185138       PMOS 2 um     Buffered
==================================  ============  ============  ============
q_rail_ps, slow                     829.4 ps      918.8 ps      617.0 ps
Point nearest the flip, slow        0.007 ps off  0.018 ps off  0.048 ps off
Points 0.1 ps either side, slow     725.3, 765.5  710.7, 694.9  592.9, 585.1
q_rail_ps, slow at -20 C            924.4 ps      939.7 ps      939.2 ps
Point nearest the flip, -20 C       0.020 ps off  0.038 ps off  0.046 ps off
Points 0.1 ps either side, -20 C    860.3, 748.5  797.4, 765.6  696.5, 680.7
Nominal rail time, slow             297.6 ps      313.6 ps      337.1 ps
Nominal rail time, slow at -20 C    306.8 ps      314.8 ps      346.3 ps
==================================  ============  ============  ============

The row reads the one point within 0.05 ps of the flip, and how close it lands decides
much of the figure. Its neighbours 0.1 ps away show the change better: the buffered circuit
took 68 to 180 ps off them at both corners, and the PMOS latch alone between 70 ps off and
17 ps on. At slow and -20 C the buffered circuit's nearest point was still undecided when
clk fell, and the output latch took it to 939.2 ps. The wider PMOS latch adds 8 to 16 ps to
the nominal rail time, and the buffered circuit about 40 ps.

The buffered circuit also broke constraints beside the row (``sampler_codes``, schematic):

=====================================  ===============  ===============
Figure                                 1185138          Buffered
=====================================  ===============  ===============
Clock to q, 10 mV, tt / slow / fast    245.5 / 343.4 /  265.0 / 373.7 /
                                       179.9 ps         193.0 ps
Clock to q, slow at -20 C              374.5 ps         over 400 ps (1)
Clock load, tt / slow / fast           11.14 / 10.56 /  12.85 / 12.11 /
                                       11.80 fF         13.61 fF
Mean trim step, tt / slow / fast       2.066 / 1.988 /  2.046 / 1.974 /
                                       2.091 mV         2.066 mV
Largest trim step                      2.81 mV (fast)   2.56 mV (slow)
=====================================  ===============  ===============

(1) q rose past the end of the deck's window, so that run gave no figures and the rows
``trim_code0_cold`` and ``trim_code63_cold`` were not measured.

Clock to q grew by 7 to 9%, the clock load by 15% (the tail's gate), and the mean step at
fast fell below the 2.08 mV that the trim reach needs there. The trim codes at tt, slow and
fast and the calibration votes held. The ``sampler`` mismatch bench and ``la_ac`` were not
run on either circuit, because the row was not met (the input pair and the input switches
were not changed).

Result: the worst point of the sweep stays above 500 ps at both corners. The StrongARM's
time constant at slow is set by its own trip-point current and capacitance, and no sizing of
the latch, the tail or the load brings it near the 30 ps or so that, on the deck's figures,
a point 0.05 ps from the flip would need. The levers that help (a wider PMOS latch, a
lighter load on setb and resetb) also slow the full decision, and a wider tail grows the
clock load by more than 10%.
