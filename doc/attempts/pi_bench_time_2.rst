pi_bench_time, attempt 2
========================

Item: the ``pi`` walk and the ``pi_step`` deck together at about 10 CPU minutes a corner,
measuring what they measure now.

Change tried (trial netlist, not committed): ``pi_step`` with both interpolators' code
registers on clk250 in place of clk125, so the three steps come 4 ns apart and the deck
stops at 24.8 ns in place of 32.8 ns. The pins change 1 ns before their load edges
(9.25, 13.25, 17.24 and 21.23 ns at tt), and the post step read the loads as codes 0,
63, 62 and 61.

Result at tt (schematic, circuits of commit 8acf45c), against ``pi_step`` on clk125 in
the same session:

.. list-table::
   :header-rows: 1

   * - Figure
     - clk125 (as committed)
     - clk250 (trial)
   * - CPU s
     - 162
     - 117
   * - clk_d to clk_db (ps)
     - 490.55 to 505.64
     - 490.49 to 505.64
   * - clk_d to clk_e (ps)
     - 243.13 to 252.74
     - 245.47 to 251.02
   * - Worst duty error (%)
     - 0.89
     - 0.67

The deck saved 27% at tt but no longer lands the steps where the slice does. clk250 rises
0.77 ns after a clk_d edge and clk125 0.75 ns, and the 20 ps between them moved the
lowest clk_d to clk_e by 2.3 ps and the duty error by 0.2%. The rows judge these figures
within a few picoseconds of their limits, so ``pi_step`` stays on clk125.
