pi_walk_data_spacing, attempt 3
===============================

Row: clk_d to clk_db rising edges over every cycle after start-up of the 64-code walk,
490 to 510 ps (``pi`` bench, schematic).

Analysis: one-path decks with the slice's loads and bias swept the instant at which a
61/60 step reaches the steering gates over a whole period. The cycle's clk_d to clk_db
stayed within 2.5 ps when the step arrived 127 to 463 ps after the interpolator's
falling crossing at tt, 261 to 461 ps at slow and 116 to 429 ps at fast. A load fixed
against clk_d reaches the cells about 2.2 ns after the clk125 edge and lands near the
falling crossing at tt and near the rising crossing at slow, so tt needs a longer delay
than slow.

Changes tried, neither committed (trial netlists on the machine that ran them):

- An RC delay in place of the long-gate inverter: the walk gave 498.3 to 516.8 ps at tt,
  498.0 to 513.1 ps at slow and 496.5 to 507.3 ps at fast, and ``pi_step`` 485.9 to
  510.1 ps at slow.
- The steering lines retimed on the interpolator's own output: a comparator on outp and
  outn, a synchronised load, latches and make-before-break drivers gated one gate after
  the falling crossing. The cells switched 363 to 463 ps after the falling crossing at tt
  and 595 to 690 ps at slow, past the rising crossing, and ``pi_step`` gave 486.8 to
  512.3 ps at slow.

Best figure on the committed design: on commit 3aa2236 (the converter of commit 8acf45c)
the walk gives 498.5 to 515.4 ps at tt, 499.6 to 509.9 ps at slow and 496.3 to 506.3 ps
at fast. A step that does not depend on where it lands, or a crossing-to-cell path under
about 0.3 ns at tt, is still needed.
