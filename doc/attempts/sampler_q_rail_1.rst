sampler_q_rail, attempt 1
=========================

Row: latest time after the clock crossing at which q or qb is between 10% and 90% of vdd,
input crossing swept in 0.1 ps steps through the metastable window, at most 450 ps at slow
and at slow and -20 C (``sampler_resolution`` bench, schematic).

Change tried: the output latch's keepers (xk1 to xk4, 0.15 um) made cross-coupled inverters
of normal strength (0.6 um PMOS, 0.3 um NMOS), so that q and qb regenerate while the
StrongARM precharges. Committed (4641f44).

Result: ``signoff sim`` on a4c8aa0 gave 907.6 ps at slow (the sweep's point nearest the
flip, 0.049 ps from it) and 914.0 ps at slow and -20 C, against 938.5 and 939.7 ps on the
base commit 6454d11, where those points were still between the rails at the end of the
950 ps window. Points 0.15 to 0.55 ps from the flip reach the rails 100 to 200 ps sooner,
and a full step 60 ps before the clock 8 ps later (289.6 against 281.6 ps). The worst
points are those where the StrongARM is still undecided when clk falls, so the output
stage alone cannot bring them near 450 ps.
