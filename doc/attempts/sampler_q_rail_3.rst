sampler_q_rail, attempt 3
=========================

Row: as in attempt 1 (``sampler_resolution`` bench, schematic, slow).

Change tried: the second latch of attempt 2 with a 2 um tail, 1 um and 0.5 um
cross-coupled devices and 0.5 um reset devices, and each of x and xb driving only one
inverter, whose output is high at the start of every decision, so that both nodes carry the
same load whatever q holds. The output drivers take a second inverter for the pull-downs.
Trial on the StrongARM of commit 6454d11, not committed, run directly in ngspice with
signoff's slow header.

Result: the worst point reached the rails at 816.4 ps (0.047 ps from the flip), and a full
step 60 ps before the clock at 385.3 ps. The equal loads removed the wrong-way push, but
the latch still resolves only as fast as the StrongARM's outputs separate, and the two
extra inverters slow every decision.
