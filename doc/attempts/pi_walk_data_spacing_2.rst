pi_walk_data_spacing, attempt 2
===============================

Row: clk_d to clk_db rising edges over every cycle after start-up of the 64-code walk,
490 to 510 ps (``pi`` bench, schematic).

Change tried: a long-gate inverter in the interpolator's code-register clock input,
adding 390, 544 and 298 ps at tt, slow and fast, so that the code loads about 0.4 ns
later in the word clock, where single-step decks had shown clk_d to clk_db within the
row for load edges 840 to 1050 ps after a clk_d rising edge at tt, 250 to 650 ps at slow
and 200 to 1000 ps at fast (commit fffd5ef).

Result: 514.4 ps at tt in the cycle after a code step, 493.9 to 509.6 ps at slow and
498.0 to 505.9 ps at fast. The load edge sits at the late end of the narrow tt window.
