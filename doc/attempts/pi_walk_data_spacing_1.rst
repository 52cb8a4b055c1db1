pi_walk_data_spacing, attempt 1
===============================

Row: clk_d to clk_db rising edges over every cycle after start-up of the 64-code walk,
490 to 510 ps (``pi`` bench, schematic).

Change tried: the interpolator's code registers loaded on the clk125 edge from the
divider with no added delay, and the walk moved to clk250 with both paths' loads as in
the slice (commit c2d8869).

Result: clk_d to clk_db was 498.8 to 510.8 ps at tt, 487.4 to 521.8 ps at slow and 498.3
to 521.0 ps at fast. The first ``pi_step`` runs on the same commit showed clk125 rising
747, 854 and 681 ps after a clk_d rising edge, and a step that lands between the
interpolator's rising and falling crossings moves clk_db against clk_d by the whole
step (15.6 ps).
