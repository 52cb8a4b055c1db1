Crossed corners
===============

The locked corners pair the slow process with the low supply and 110 C, and the fast
process with the high supply and -20 C, with rsil and cap_cmim going the same way as the
transistors. The specification allows 1.2 V +-5% and -20 to 110 C junction at any
process, so we also run each block's shortest benches once where those pairings are
crossed:

========  =======  ======  ===========  ================  =====================================
Corner    Process  Supply  Temperature  rsil, cap_cmim    Crossing
========  =======  ======  ===========  ================  =====================================
tt        tt       1.2 V   27 C         typical           locked
slow      ss       1.14 V  110 C        wcs               locked
fast      ff       1.26 V  -20 C        bcs               locked
sscold    ss       1.14 V  -20 C        wcs               slow and cold
ffhotlow  ff       1.14 V  110 C        bcs               fast and hot at the low supply
ssbcs     ss       1.14 V  110 C        bcs               slow transistors, low passives
ffwcs     ff       1.26 V  -20 C        wcs               fast transistors, high passives
========  =======  ======  ===========  ================  =====================================

The HBT corner follows the transistors (wcs with ss, bcs with ff). Nothing in the slice
uses an HBT.

Running them
------------

The crossed corners are in ``corners/crossed.toml``, which includes
``signoff/garvo.toml`` and adds only the four corners. It lies outside ``signoff/``, so CI
never runs it, and the locked corners stay as they are. ``make corners`` runs, for each
bench::

    signoff sim corners/crossed.toml BENCH --corner sscold,ffhotlow,ssbcs,ffwcs --out build/corners/BENCH -j 2

for la_ac (amplifier, pad and bias), sampler_codes (sampler and trim DAC),
divider_states (clkdiv and demux14), and pi and pi_step (interpolators and converters:
the 64-code walk on the data path, and three code steps with both paths). The block
decks of the ``model`` bench and the lane are not run here. ``corners/table.py`` then
holds every row of those benches to its own limit at each corner and writes
``build/corners/figures.csv`` and ``build/corners/table.rst``. A run that prints no
value for a row (an ngspice error, a failed post step, a corner that never ran, a value
that does not parse) is written as failed with its reason, never as a figure, and the
target exits non-zero on any failed run or missed row. When one corner gives a row no
value, signoff leaves that row out of ``values.csv`` at every corner, so the script then
reads the figure from the run's own line in the bench's log. The locked corners' columns
come from the same target with ``CROSSED=tt,slow,fast CORNER_OUT=build/corners/locked``.

On this machine, shared with other runs, four corners at ``-j 2`` took seconds for
la_ac, about 5 minutes of wall time for sampler_codes, 18 for divider_states (with its
older deck), 19 for pi and 9 for pi_step.

Results
-------

Every figure below is from the schematic (transistors with estimated wire loads), and
every column, the locked ones too, is a run of ``make corners`` or its command, not the
CI figures of the README. la_ac and sampler_codes ran on commit 5e94762, with no change
to their circuits or decks up to 842885e. divider_states ran on commit d48a47d, and again
on 842885e with its deck on B sources (feecedc), which gave the same figures to the last
digit printed. pi and
pi_step ran on commit 842885e at the crossed corners only; their locked corners are in
``signoff/pending`` and the CI run. A range (lowest..highest) is the spread over every
cycle that the row counts.

====================  ==============  ===================  ====================  ========================  ======  ======  ======  ===============  ============  ==============  ============
Block                 Bench           Figure               Row                   Limit                     tt      slow    fast    sscold           ffhotlow      ssbcs           ffwcs
====================  ==============  ===================  ====================  ========================  ======  ======  ======  ===============  ============  ==============  ============
amplifier, pad, bias  la_ac           bw_ghz               la_bandwidth          at least 1.5 GHz          2.095   1.587   2.63    2.097            1.967         1.959           2.155
amplifier, pad, bias  la_ac           gain_db              la_gain               at least 18 dB            18.69   18.43   19.12   16.74 (missed)   18.47         15.43 (missed)  22.05
amplifier, pad, bias  la_ac           peaking_db           la_peaking            at most 1.5 dB            0       0       0       0                0             0               0
amplifier, pad, bias  la_ac           bw_ghz               la_bandwidth_stretch  at least 2 GHz (stretch)  2.095   1.587   2.63    2.097            1.967         1.959           2.155
sampler, trim DAC     sampler_codes   thr_code0_mv         trim_code0            -250 to -60 mV            -61.71  -64.03  -61.58  -53.77 (missed)  -72.94        -61.34          -65.37
sampler, trim DAC     sampler_codes   thr_code63_mv        trim_code63           60 to 250 mV              61.34   63.9    60.61   53.04 (missed)   72.69         61.22           64.39
sampler, trim DAC     sampler_codes   thr_code31_mv        trim_code31           -3 to 0 mV                -1.526  -1.526  -1.404  -1.404           -1.526        -1.526          -2.014
sampler, trim DAC     sampler_codes   thr_code32_mv        trim_code32           0 to 3 mV                 0.4272  0.3052  0.5493  0.1831           0.7935        0.3052          0.6714
sampler, trim DAC     sampler_codes   cal_vote_pos         cal_vote_low          0 votes                   0       0       0       0                0             0               0
sampler, trim DAC     sampler_codes   cal_vote_neg         cal_vote_high         1 votes                   1       1       1       1                1             1               1
clkdiv, demux14       divider_states  order_mismatches     divider_word_order    at most 0 starts          0       0       0       0                0             0               0
clkdiv, demux14       divider_states  load_setup_slack_ps  divider_load_setup    at least 0 ps             892.7   848     921.2   854.7            899.5         848             921.2
clkdiv, demux14       divider_states  load_hold_slack_ps   divider_load_hold     at least 0 ps             1082    1119    1059    1118             1074          1119            1059
clkdiv, demux14       divider_states  word_errors          divider_word_errors   at most 0 words           0       0       0       0                0             0               0
clkdiv, demux14       divider_states  starts_run           divider_starts        at least 8 starts         8       8       8       8                8             8               8
pi, c2c               pi              min_step_deg         pi_monotonic          at least 0 deg                                    failed           3.939         4.826           3.53
pi, c2c               pi              inl_deg              pi_inl                at most 15 deg                                    failed           5.349         2.371           5.436
pi, c2c               pi              duty_error_pct       pi_walk_duty          at most 2 %                                       failed           1.235         1.704           1.239
pi, c2c               pi              clk_d_to_db_ps       pi_walk_data_spacing  490 to 510 ps                                     failed           499.2..509    496.9..509.3    498..504.7
pi, c2c               pi_step         clk_start_ns         pi_clock_start        at most 5 ns                                      failed           1.378         3.627           1.334
pi, c2c               pi_step         duty_error_pct       pi_duty               at most 2 %                                       failed           1.022         1.846           0.9293
pi, c2c               pi_step         clk_d_to_db_ps       pi_data_spacing       490 to 510 ps                                     failed           494.9..503.6  492.2..508      491.7..504.1
pi, c2c               pi_step         clk_d_to_e_ps        pi_edge_spacing       240 to 260 ps                                     failed           245.8..252.2  243.6..251.7    245.4..251.4
====================  ==============  ===================  ====================  ========================  ======  ======  ======  ===============  ============  ==============  ============

Where a block misses
--------------------

The table above is the first pass. Two blocks were mended after it, and their new runs
are listed here (``signoff sim`` with the commands that ``make corners`` uses, schematic).

- The converter did not start at sscold: clk_d sat at the supply and clk_db at ground in
  both pi benches, so every interpolator row failed there. The first inverter swung too
  little at low supply and cold to pull its output against the aligners. After the repair
  (commit 8acf45c) pi_step starts within 2% at 2.70 ns at sscold with a duty error of
  1.03%, and at 1.43, 2.66 and 1.28 ns at tt, slow and fast. Its clk_d to clk_db spacing
  is 485.7..504.5 ps at sscold, 490.5..510.8 ps at ssbcs, 492.7..504.2 ps at ffhotlow and
  493.1..505.0 ps at ffwcs, so sscold and ssbcs miss 490 to 510 ps on a code step and the
  first cycle after start-up. The rows ``pi_clock_start_cold`` and ``pi_duty_cold`` now
  hold start-up and duty at the slow corner moved to -20 C, which is sscold, and
  ``signoff/pending`` carries the spacing as ``crossed_pi_spacing``. The pi walk was not
  run again at the crossed corners on the new converter.
- At the other three crossings every interpolator row held on 842885e. An earlier run on
  commit b90082c, before the code registers' clock was delayed, missed the data spacing
  at all three (481.8 to 517.7 ps), the duty after a step at ssbcs (2.09%) and the edge
  spacing at ffwcs (238.8 ps).
- The amplifier's gain misses 18 dB at sscold (16.74 dB) and at ssbcs (15.43 dB). Its
  bandwidth and peaking hold everywhere. The bias core's gm*Rs falls at the slow process
  unless the wcs resistors and heat of the slow corner offset it, and three stages
  multiply the error. A 1:4 core was tried and is not enough at ssbcs. The amplifier
  now takes 1.4 times the core current with shorter Miller capacitors (commits 7a8a99b
  and 1fe5b67). On the current circuit, ``signoff sim corners/crossed.toml la_ac
  --corner sscold,ffhotlow,ssbcs,ffwcs`` (extracted amplifier, schematic pad, bias and
  samplers, commit e5e9dce) gives 18.85, 18.70, 18.77 and 20.13 dB and 2.20, 1.92, 1.95
  and 2.30 GHz at sscold, ssbcs, ffhotlow and ffwcs, with at most 0.006 dB of peaking. The
  table's la_ac rows are the first pass, before that change.
- The trim DAC reached only -53.8 / +53.0 mV at sscold against +-60 mV, because the
  StrongARM's threshold per unit of DAC current follows temperature and the DAC reference
  fell at cold. With the new reference (commit 5b1de3c) sampler_codes gives -61.83 /
  +61.34, -62.68 / +62.44 and -61.83 / +60.85 mV at tt, slow and fast, and -61.71 /
  +61.10, -65.12 / +64.64, -61.34 / +61.10 and -62.93 / +61.95 mV at sscold, ffhotlow,
  ssbcs and ffwcs, with codes 31 and 32 and both cal votes in their rows everywhere. The
  rows ``trim_code0_cold`` and ``trim_code63_cold`` hold the range at sscold.
- The divider and demultiplexers hold every row at every crossing. They contain no rsil
  or cap_cmim, so ssbcs and ffwcs repeat slow and fast exactly.

``doc/design_notes.rst`` has the causes under "Crossed corners" and the converter's
repair under "Interpolator and converter".
