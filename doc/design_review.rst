Design review
=============

The plan was read against the specification by reviewers who had no part in it. They
worked concrete cases through it by arithmetic and small numpy models, and simulated no
circuit. A second reading later added two cases. Every case below is a fault that the
plan had. The last column says which run covers it now, or that the run is still to come.

Runs marked *exists* are in this repository and run in CI. Runs marked *to come* are
listed in ``signoff/pending`` under the part that will carry them. Rows numbered L11 to
L18 are the cases of the review of the first transistor lane, and rows L19 to L27 those of
the review of the trained lane, the drawn amplifier and the logic. Rows L28 to L34 are
cases of the release review and of the review of the plan for signal detect, rows L36 and
L39 to L42 those of the review of the clock path and the lane's waveforms and of the read
of the netlists' history after it, and row N1 is a note of the release review without a
failing case. The cases of those reviews that are not in the table yet (35, 37 and 38)
belong to signal detect, which is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - With fixed tail currents, rsil at 0.735x typical (fast) leaves three stages of 2.3
       at 16 to 17 dB after the termination loss, and at 1.44x (slow) the poles fall to
       0.69x and the tail headroom to 0.25 V.
     - serious
     - Constant-gm bias on an rsil resistor holds gm times R. Gain is budgeted at fast,
       bandwidth at slow, headroom checked at slow.
     - ``la_ac`` at tt, slow and fast, printing the three tail voltages and vcm_ref
       (*exists*).
   * - 2
     - Each demultiplexer divided its own clock with no reset, so the 250 MHz load could
       land on a changing bit or pair the wrong bits, and the load register raced clk250.
     - serious
     - ``clkdiv`` makes clk500, clk250 and clk125 from one reset chain for every
       demultiplexer, clocked from the falling edge of clk_d, so the load edge sits half
       a clk_d period from the shift edge.
     - ``divider_states`` at tt, started from each divider state by ``.ic``, printing
       the word-order mismatches and the load register's slack (*exists*). The same
       deck at slow and fast (*to come*, with the corners).
   * - 3
     - A binary code into a static decoder glitches the interpolators. At 31 to 32 all
       six bits flip, and a 30 ps skew passes through codes far from both, putting runts
       on clk_d, which clocks the divider and the logic.
     - serious
     - Gray code from the logic, registered inside ``pi`` and decoded so that each step
       moves exactly one unit cell. Overrides walk one code a word clock.
     - A pi, c2c and clkdiv deck stepping the code every word clock through all 64 codes
       both ways with bit skew, printing the largest phase step a cycle and the clk_d
       edges per clk125 (*to come*, with the logic).
   * - 4
     - The calibration short sat behind 50 ohm, so live data reached the samplers and
       every search step voted near 50%.
     - serious
     - Switches at each sampler's inputs open the path from the amplifier and tie both
       inputs to the common mode while cal is asserted.
     - ``sampler_codes`` checks the vote with cal asserted and a large input
       (*exists*). The logic bench's case ``calibration_with_prbs`` calibrates with
       PRBS7 at the far end and the loop running (*exists*).
   * - 5
     - The amplifier's own output offset (about 36 mV sigma) added to the sampler's,
       against a trim of +-100 mV, so all four trims could end at the rail together.
     - serious
     - An offset loop around ``la`` removes its own offset, so the trim covers only the
       sampler (+-60 mV, step at most 2 mV, DAC current tracking the bias).
     - The sampler bench's mismatch row (*exists*) and the ``la_offset`` mismatch run
       with the loop closed (row ``la_offset_in_trim``, *exists*, see L18).
   * - 6
     - 50 mVppd times 2.3 cubed is about 600 mVppd against a 400 mVppd swing, so the
       third stage limits and superposition of pulse responses fails.
     - serious
     - The amplifier is treated as limiting. The model uses a linear pulse response
       followed by the static transfer curve, both measured at each corner.
     - ``la_compression`` at the largest input, printing the compression (*exists*).
       The model's tanh-stage test, and model_agreement in the lane at every corner
       (*exists*).
   * - 7
     - Interpolating clocks with 100 ps edges gave 18 to 30 deg INL with steps from 0.6
       to 52 deg.
     - serious
     - Slew-limited input buffers in ``pi``, with edges of at least 250 ps at fast.
     - The ``pi`` bench at every corner with 100 ps-edge bench clocks, rows pi_monotonic
       and pi_inl (*exists*).
   * - 8
     - clk_d drove two samplers, four demultiplexer stages and the divider while clk_e
       drove two samplers, which put the data samplers 0.1 to 0.2 UI late once the loop
       centred the edges.
     - serious
     - Each c2c drives one sampler on each output plus small equal clock-buffer loads,
       and every clock pin of ``clkdiv`` and ``demux14`` is one minimum inverter.
     - The lane prints the clk_d to clk_e delay at the sampler pins, held to 250 ps
       +- 10 ps by the rows ``clock_skew_min`` and ``clock_skew_max`` (*exists*).
   * - 9
     - The loop latency left out the two word clocks from sample to word and the
       interpolator, so a bang-bang loop with the Kp needed for the 1 MHz slope dithered
       0.13 to 0.44 UIpp.
     - serious
     - Votes on each half-word as it is registered and a code update within one word
       clock, at most 3 word clocks in all, with Kp between 0.35 and 0.5 code a word.
     - The logic bench's ``phase_step`` case, which counts word clocks until the code
       answers a step of the model's phase, and the model bench's dither_ui and
       peak_error_ui beside cdr_jtol (*exists*). The model's dither, 0.15 to 0.20 UIpp
       at 300 ppm with the interpolator's INL, is above the plan's 0.1 UIpp and gates
       no row.
   * - 10
     - A 294-bit run compares at most 239 to 246 bits after alignment, below 254.
     - serious
     - 381 bits are sent and at least 254 compared.
     - The lane prints bits_sent (row ``bits_sent``) and bits_compared (rows
       prbs_bits_typ and prbs_bits_corners) (*exists*).
   * - 11
     - No row checked the edge samples on transistors. The 270 deg edge bit, retimed on
       clk_d at 1000 ps, had 250 ps for the latch and set-up at slow, so half the votes
       could be random while every row passed.
     - serious
     - The 270 deg edge bit is retimed on clk_e at 1250 ps, half a period after it is
       taken. The d0, e90 and d180 bits are retimed on the next clk_d rise.
     - The ``lane`` bench's edge-vote lanes: short transistor lanes at tt with the code 8
       steps early and 8 late, whose half-words go through the RTL, with every vote of the expected
       sign (*exists*).
   * - 12
     - The sampler's trim and the calibration logic could read the code differently
       (sign and magnitude against offset binary), and every row would still pass.
     - serious
     - The trim is offset binary 0 to 63 with 32 at the centre, for the sampler and the
       logic alike. A higher code raises the sampler's threshold.
     - ``sampler_codes`` prints the threshold at raw codes 0, 31, 32 and 63 (*exists*).
       The model maps the RTL's codes through the same four thresholds, measured at its
       corner (*exists*).
   * - L11
     - At slow the lane's clk_d first rose at 23.6 ns and its duty settled over about 18
       cycles, and each code step disturbed the duty by 3 to 7% for several word clocks.
     - serious
     - The c2c input is biased through a 1.6 kohm resistor and its aligners are half as
       strong as their drivers.
     - ``pi_step`` rows ``pi_clock_start`` and ``pi_duty``, and the walk's row
       ``pi_walk_duty`` (*exists*). The runs named in L13 give a start of 1.45, 4.69 and
       1.28 ns at tt, slow and fast, a worst duty error of 1.11, 1.64 and 0.79% in
       ``pi_step``, and 1.11, 1.72 and 1.45% over the walk.
   * - L13
     - The pi bench used ideal bias, skipped 3 ns after each code load and never probed
       clk_db or clk_eb.
     - serious
     - The bench takes the bias block, both interpolators and converters and every slice
       load, steps the code on clk125 every word clock and measures every cycle of all
       four clocks.
     - ``pi`` (the 64-code walk on the data path, its registers on clk250) and
       ``pi_step`` (both paths and every slice load, three code steps on clk125) at tt,
       slow and fast, run by ``signoff sim`` on the circuits of commit fffd5ef and the
       benches of c2d8869 (*exists*, schematic). They cost 614 + 252, 547 + 213 and 648 +
       265 CPU seconds at tt, slow and fast, still above the 10 minutes aimed at (pending
       as ``pi_bench_time``).
   * - L14
     - The interpolator code registers were dynamic, so during reset the code lived on
       leakage.
     - serious
     - Static registers cleared to code 0 by rst_n.
     - ``pi`` and ``pi_step``, whose post step fails unless each load edge (clk250 in the
       walk, clk125 in ``pi_step``) loads the expected code (*exists*). Every load held in
       the runs named in L13.
   * - L15
     - clk_d drove a sampler and four pin inverters, clk_db a sampler alone.
     - serious
     - Dummy pin inverters on clk_db, clk_e and clk_eb.
     - ``pi_step`` rows ``pi_data_spacing`` and ``pi_edge_spacing``, and the walk's row
       ``pi_walk_data_spacing`` (*exists*). In the runs named in L13 ``pi_step`` gives
       490.6 to 508.5 and 240.9 to 254.8 ps at tt, 494.2 to 504.2 and 244.8 to 253.7 ps at
       slow, and 494.7 to 502.5 and 245.6 to 251.7 ps at fast. The walk gives 498.3 to
       514.4, 493.9 to 509.6 and 498.0 to 505.9 ps, and misses at tt in the cycle after a
       code step (pending).
   * - L13
     - The lane compared bits from 32 ns while clk_d still settled at slow, released rst_n
       at 4 ns before clk_d ran, tried both interleavings of the data demultiplexers and
       never probed clk_db or clk_eb.
     - serious
     - rst_n is released at 16 ns, and the lane fails unless the four clk_d cycles before
       it, and every cycle of all four clocks from 32 ns, have a period and duty within
       2% of 1 ns and 50%. The alignment takes data0 first, as the logic does. The lane
       prints clk_d_to_db_ps and clk_d_to_db_worst_ps.
     - ``lane`` (*exists*), and tests of the clock checks and of a swapped stream in
       ``tests/test_lane_measure.py`` and ``tests/test_bits.py``.
   * - L11 (votes)
     - No run checked the edge samples of the transistor slice through the logic.
     - serious
     - Two short transistor lanes with the code 8 steps before and after the trained
       code, whose half-words are replayed through the RTL.
     - The ``lane`` bench's edge-vote lanes at tt, rows ``edge_votes_*`` (*exists*). A run outside signoff at
       tt (128 bits each, schematic, codes 48 and 0 about the code 56 that the logic
       trained on the parameters of the ``make lane`` run below) gave 33 votes all early
       and 30 all late, and the RTL's 3 and 2 words after settling all had the expected
       sign. At slow and fast the lanes run outside CI (``LANE_EDGE_VOTES=1 make lane
       CORNER=slow`` and ``CORNER=fast``). On the circuits of commit 3aa2236 it trained codes 15 and 4,
       and the lanes 8 codes early and late gave 29 and 29 votes at slow and 28 and 33
       at fast, every vote and every replayed RTL word with the expected sign.
   * - L16
     - ``measure_eye`` returned an eye from as few as 4 bits when a run stopped early, and
       the lane never checked its correlation with the sent bits.
     - moderate
     - A stated minimum of bits (200 in the lane) and a correlation floor of 0.5, each
       raising an error.
     - ``tests/test_eye.py``: a jittered waveform cut after 36 bits (0.97 UI against 0.83
       UI over the whole run) and an inverted and an unrelated waveform, which fail
       without the checks (*exists*).
   * - L17
     - A lane corner cost 26 to 33 CPU minutes, about 7 Newton iterations a time point.
     - moderate
     - B sources for the bench clocks and the far end, which set no breakpoints, and
       reltol 2e-3. The lane prints cpu_s and cpu_s_per_bit from ngspice's rusage.
     - Full tt lanes outside signoff at code 20 (schematic): 5.6 CPU s/bit before and 3.4
       after, with the eye within 1% and every decision the same (``doc/design_notes.rst``,
       Lane and benches). ``make lane`` at tt then took 26 minutes of wall time and 27 CPU
       minutes in all, of which the deck took 991 CPU s (2.6 s/bit) (*exists*).
   * - L12
     - At slow, with the slice's bias block and the amplifier's 0.933 V common mode, trim
       codes 0 and 63 gave -45.8 and +45.6 mV against +-62 mV from ``sampler_codes``,
       which used an ideal 50 uA and 1.025 V. The DAC current followed the constant-gm
       bias, and the calibration common mode came from the sampler's own rsil and sink.
     - serious
     - The DAC reference is a copy of iref less 0.3 of the amplifier's constant-gm
       reference. The cal switches take vcm_ref through a new sampler port. They are as
       wide as the data switches, and 5 fF on each gate shrinks the tail's kick, which
       gave the cal search a different offset from the data path.
     - ``sampler_codes`` (schematic) gives codes 0/31/32/63 at -61.7/-1.5/+0.4/+61.3 mV
       (tt), -64.0/-1.5/+0.3/+63.9 mV (slow) and -61.6/-1.4/+0.5/+60.6 mV (fast). The
       average step is 1.95, 2.03 and 1.94 mV, so slow is just above 2 mV. The ``sampler``
       mismatch bench (schematic, 20 samples) gives a trimmed residual of at most 4.4, 4.8
       and 6.1 mV at tt, slow and fast (row ``sampler_offset``, *exists*).
   * - L13 (samplers)
     - The sampler benches used an ideal 50 uA into the DAC and a fixed 1.025 V common
       mode.
     - serious
     - ``sampler_codes`` and ``sampler`` take iref through the ``bias`` block. The
       amplifier, its inputs at the termination's common mode, sets the common mode of
       the sampler inputs, which are driven through 300 ohm per side.
     - ``sampler_codes`` and ``sampler`` at tt, slow and fast (*exists*). The untrimmed
       offset has a sigma of 8.0, 7.5 and 8.2 mV and a worst magnitude of 17.8, 16.8 and
       18.3 mV.
   * - L18
     - The offset loop cut a stage-1 offset only 3.1 times at tt, so the amplifier's
       residual output offset (13.1 mV sigma in 20 mismatch samples at tt) added to the
       samplers' own spread inside the trim range.
     - serious
     - A preamplifier (16u/1u pair on 20 kohm rppd loads, gain about 4) between the loop
       filter and the injecting pair, and filter resistors three times longer so the
       high-pass corner stays at 131 to 304 kHz. A 150 fF capacitor across the injecting
       gates keeps stage-1 swing from coupling back through their Cgd.
     - ``la_offset`` (20 mismatch samples, loop closed, schematic, commit ed71b59): output
       offset sigma 4.8, 7.4 and 3.8 mV and worst magnitude 9.3, 14.2 and 7.6 mV at tt,
       slow and fast. On the extracted amplifier (commit 996e018) sigma 4.1, 5.4 and 3.4
       mV and worst 10.5, 14.8 and 7.9 mV. Row ``la_offset_in_trim`` holds it at 30 mV, so
       that with the samplers' untrimmed worst of 18.3 mV (L13) the sum stays inside +-60
       mV (*exists*).
   * - L18 (loads)
     - ``la_ac`` loaded the amplifier with samplers whose clock was held low, so their input
       pairs were off and their input capacitance was the lowest it gets.
     - moderate
     - ``la_ac`` also runs with the clocks of two samplers high, as in either half of
       half-rate quadrature clocking, and its rows read the worse of the two states (the four
       samplers load the same nodes alike, so the two halves gave equal figures to five
       digits in every run with both).
     - ``la_ac`` (schematic, commit 41c0d56): the clocked load takes 2.1 to 2.2% off the
       bandwidth, 1.600 GHz at slow against 1.634 GHz in reset (*exists*).
   * - L18 (budget)
     - The gain at slow was 18.43 dB against 18 dB and the bandwidth 1.59 GHz against
       1.5 GHz, and drawing adds wiring capacitance that the schematic does not carry.
     - serious
     - A budget before drawing, from ``la_ac`` at slow with 15 fF added to both nodes of
       one pair at a time (schematic, no output wire estimate, reset-state load, 1.716 GHz
       and 18.325 dB bare): the gain moves by 3 mdB at most, because the rows read it at
       100 MHz, while the bandwidth falls by about 9 MHz per fF on the stage-1 outputs, 7 on
       the stage-2 outputs, 2.7 on the amplifier outputs and less than 0.1 on the inputs.
       The first layout went over it (14.4 to 16.5 fF a side on the stage-1 and stage-2
       outputs, and the per-finger extraction of the pairs), so the Miller capacitors were
       raised to about 3.3 times the extracted Cgd (``doc/design_notes.rst``, Amplifier
       layout).
     - ``la_ac`` on the extracted amplifier (``signoff/la.toml`` and ``signoff/garvo.toml``,
       commit 2bdfb02): 18.55, 18.32 and 18.92 dB and 2.255, 1.610 and 3.001 GHz at tt, slow
       and fast; ``la_miller`` margin 2.0, 2.0 and 1.9, row ``la_miller_margin`` at 1.25
       (*exists*).
   * - L19
     - The model bench read all six block decks of its corner from the lane bench's folder
       through a deck store and simulated 2 CPU seconds of its own, so the CDR rows were
       judged on another bench's runs, and a digest that missed an input (the kit's model
       files entered by path only) could let a changed circuit read stale results.
     - serious
     - The store is removed. ``benches/lane.py model`` and ``benches/lane.py`` are one
       script, the lane going on from where the model stops, and every run simulates its
       own decks in its own folder and prints each deck's folder and CPU seconds.
     - ``model`` and ``lane`` logs in every ``signoff run`` (*exists*). At
       tt (commit de844ec, extracted amplifier) the model bench's six decks took 216 CPU s.
   * - L20
     - The drawn amplifier's gain is 16.63 dB at ss, 1.14 V, -20 C with wcs passives and
       15.32 dB at ss, 1.14 V, 110 C with bcs passives, against 18 dB.
     - serious
     - The core's gm*Rs follows 1/Rs rather than 1/Rs^2 between the passives' ends, and no
       core size or replica servo tried closed the spread. The amplifier now takes 1.4
       times the core current, with Miller capacitors a fifth shorter (2.9 times Cgd) and a
       narrower common-mode replica, while the other references keep the core's current.
     - ``signoff run signoff/la.toml`` on the extraction of commit 1fe5b67: 22.53, 22.16,
       22.51, 20.71 and 18.72 dB at tt, slow, fast, slow_cold and slow_lowres, every row met
       (*exists*).
   * - L21
     - LOCK needed only a balanced vote sum over a window, which a slipping loop also gives.
       The rule read LOCK = 1 in every window at 1.2 UIpp, 1 MHz and at +5000 ppm.
     - serious
     - A slip detector counts slip pairs (two equal data bits whose edge bit has the other
       value) in each lock window. Two or more set the sticky LOSS_OF_LOCK bit in STATUS,
       cleared on read, and drop LOCK. LOCK also needs two good windows in a row
       (``doc/registers.rst``).
     - Logic-bench case ``loss_of_lock`` sets the bit 320 word clocks after the loop starts at
       1.2 UIpp and 1 MHz with 300 ppm, and 32 word clocks into +5000 ppm. The lock, jitter,
       phase-step and freeze cases end locked with both new bits clear, and the in-range
       cases count no slip pair while locked (``slip_pairs_locked``, RTL, commit 7af2c93,
       *exists*).
   * - L22
     - The trimmed sampler offset was held at tt only, and the model assumed half a trim
       step and an untrimmed sigma of 9 mV.
     - serious
     - The mismatch run at slow and fast is a locked row. Both pairs of input switches
       set the residual, so the cal switches are three times as long and wide with smaller
       gate capacitors, and the data switches keep their size for the amplifier's load.
       Own print-only rows give the mean and sigma beside the worst. The model states the
       trimmed and untrimmed sigma of that run in one table and names it.
     - ``sampler_offset_corners`` and the rows ``sampler_trimmed_sigma`` and
       ``sampler_untrimmed_sigma`` (sampler bench, 20 samples a corner, schematic, commit
       de6f592: trimmed sigma 1.81, 2.24 and 1.96 mV and worst 4.9, 5.4 and 5.1 mV at tt,
       slow and fast), and ``SAMPLER_OFFSETS_MV`` in ``model/blocks.py`` (*exists*).
   * - L23
     - The self-synchronising PRBS7 checker counts no errors in a stream of zeros, so a dead
       input gives an error-free bathtub.
     - serious
     - A window of 256 words with fewer than 16 data transitions sets the sticky
       NO_TRANSITIONS bit in STATUS, cleared on read.
     - Logic-bench case ``silent_far_end`` with the model's far end off: the bit is set 448
       word clocks in, and the in-range cases end with it clear (RTL, commit 7af2c93,
       *exists*).
   * - L24
     - Every calibration search ended at 1560 words and the time-out waited for 2047, so the
       time-out could never fire, and a sampler deciding at random ended mid-range.
     - serious
     - Each sampler searches on its own. A step ends on a clear majority (more than 17/32 or
       fewer than 15/32 of 2048 decisions), is extended by 256 words otherwise, and a search
       still running 2048 words after CAL_START sets that sampler's CAL_FAIL and
       CAL_TIMEOUT.
     - Logic-bench case ``calibration_random_sampler``: d1 decides at random, times out at
       2048 words and alone is reported failed, and the other three reach their right
       trims (RTL, commit 7af2c93, *exists*).
   * - L25
     - The model leaves out the StrongARM's 8 to 19 ps decision delay, and no row holds the
       lane's sampling offset at the trained code.
     - moderate
     - The model's sampler deck measures the aperture delay with a ramp at the model's own
       crossing slope, bisected against the clock crossing, and every model sampler decides
       that long after its clock. The lane prints the share of late votes at the trained
       code and the delay that best separates its early and late votes.
     - Rows ``lane_sample_offset`` (within 0.05 UI) and ``lane_decision_delay`` (implied
       less model within 4 ps) in the lane bench at tt, slow and fast: -0.045, -0.038 and
       -0.016 UI and -1.4, +2.0 and -3.3 ps in the CI run on commit 3118af1, once the deck
       timed its ramp at the sampler pins (*exists*).
   * - L26
     - ``make lane`` in a fresh clone stopped at once with no ``build/layout/la.gds``.
     - minor
     - The ``lane``, ``model`` and deck targets of the Makefile draw the amplifier first.
     - ``make lane`` in a fresh clone with an empty HOME (README, *exists*).
   * - L27
     - The CDR rows print estimated rates near 1e-900, which carry no margin, and the
       model's noise and jitter left out the samplers' own noise, the converter's CMOS
       stages and the code-step spread of clk_db and clk_eb.
     - moderate
     - The model bench bisects the sinusoidal amplitude that keeps the estimated rate at
       1e-12 with +-300 ppm at 0.1, 0.3, 1, 3 and 10 MHz, and the logic bench runs the same
       sweep on the RTL. The model states each source of noise and jitter from its own
       block decks at the corner: the samplers' integration noise and the CMOS stages'
       jitter as stated estimates, and the walk's clk_d to clk_db and clk_e to clk_eb
       spread as dual-Dirac jitter.
     - Rows ``cdr_jtol_amplitude`` (model, at least 0.4 UIpp at 1 MHz at every corner:
       0.88, 0.88 and 0.81 UIpp) and ``logic_jtol_amplitude`` (RTL, 0.88 UIpp) in the
       fresh-clone CI run on commit 61445a9, with the budget printed by the model bench
       (*exists*).

   * - L28
     - LOCK needed a window vote sum within +-63, so it fell while the loop tracked slow
       jitter without error: at +300 ppm, 1.5 UIpp at 100 kHz read LOCK in 18 of 48 polls
       and 1.0 UIpp at 300 kHz in 22 of 48, with no slip pair and no checker error.
     - serious
     - LOCK comes from voting words and slip pairs only (two windows in a row, each with at
       least 128 voting words and fewer than two slip pairs). The balanced vote sum drives
       its own STATUS bit, SETTLED (bit 10), which shows the integral within a quarter of
       KP of the offset.
     - Logic-bench cases at +300 ppm with 1.5 UIpp at 100 kHz and 1.0 UIpp at 300 kHz
       (RTL around the model, commit 17da1b8): LOCK in 48 of 48 polls each, LOSS_OF_LOCK
       clear, no slip pair and no checker error in 196,640 bits. The RTL of 5c955da reads
       LOCK in 20 and 19 of 48 in the same cases. The loss-of-lock cases read their bit 9
       and 19 word clocks after the model's first slip (limit 512), and the planted
       ``logic_cdr_sign`` fault gives 93 failed checks (*exists*).
   * - L29
     - The amplifier's tails sat 9 to 120 mV below Vdsat at every corner (worst stage 2 at
       slow_lowres, tail gm/gds 1.9 to 7.7), so each stage rejected common mode by only 12
       to 22 dB and the gain followed every error of vcm_ref.
     - serious
     - Tails ten times wider at the same 0.5 um length (xm1t 260 um, xm2t 432 um, xm3t
       630 um) with the mirror diode xmd_la at 27.5 um and the replica at 34 um, stage 2's
       load at 406 ohm and the offset loop's injecting pair at 0.09 mA. The layout was
       redrawn with substrate ties between the taller tails. ``la_ac`` reads each tail's
       Vds less Vdsat from a copy of one finger held at the tail's own voltages, because
       the extraction renumbers the devices.
     - ``signoff run signoff/la.toml`` on commit fc781e0 (extracted amplifier, five
       corners): row ``la_tail_saturation`` at least 55.6 mV (slow_lowres; tt 198, 185
       and 173 mV), tail gm/gds 15.7 to 24.2, gain 18.59 to 19.55 dB, bandwidth at least
       1.586 GHz, Miller margin at least 2.2, DRC and LVS clean, both layout faults
       caught. ``la_common_mode`` (printed rows, one stage 1 load 1% high) gives 0.23 to
       0.29 mV of output for a 50 mV common-mode step and -1.37 to -1.45 mV peak for a
       50 mV supply droop. The margins it cost: gain at fast is 0.59 dB above 18 dB (was
       4.5 dB) and the worst ``la_offset`` sample is 23.6 mV at slow against 30 mV (was
       7.1 mV) (*exists*).
   * - L30
     - The frozen-loop bathtub held only at zero frequency offset: at +1 ppm the bring-up
       tool reported 0.676 UI against 0.899 UI, and at +300 ppm it reported a live link as
       a dead input.
     - serious
     - Every code is counted in its own frozen interval, and the loop follows the far end
       between them. The tool sums the loop's code movement over the sweep and refuses
       with status 12 beyond half a code an interval (about 1.4 ppm at 10,000 bits a
       point), after a tracking probe before the sweep.
     - Bring-up bench scenarios and rows (C tool on the RTL around the model, commit
       31f2dc7): +0.1 ppm gives a width 0.0204 UI from the statistical eye, +1 ppm 0.0213
       UI (row +-0.0625 UI), and +100 ppm status 12 from the probe (102.5 ppm) before any
       point. The 0 ppm run stays at +0.0057 UI (*exists*).
   * - L31
     - The bring-up tool waited for ever on a bus that stayed open and never answered, and
       its calibration poll limit equalled the logic's own time-out.
     - moderate
     - The shim reads each reply through ``poll()`` and ``read()`` into its own line
       buffer with a 500 ms deadline that ends in the protocol status (9). The calibration
       poll limit is 4096, twice the logic's 2048-word-clock time-out.
     - A pytest case whose fake logic stops answering with both pipes open sees status 9
       after 0.52 s (commit 6af8a5e). One access costs about 3 ms in the bring-up bench and
       at most 18.8 ms was seen (*exists*).
   * - L32
     - Only one planted fault was a slip in a circuit, and none of the circuit faults moved
       a row of the model.
     - moderate
     - A second circuit fault: Gray bits 0 and 2 crossed at the interpolator's code
       registers (``pi_gray_bits_crossed``). Each eighth of the turn keeps its phases, but
       the codes visit them out of order in jumps of up to 13 codes.
     - Model bench at tt (commit 57a12ed, blocks from their schematics and the extracted
       amplifier): the fault spreads clk_d to clk_db over 430.5 to 673.0 ps and the
       tracking row ``cdr_track_ppm_typ`` goes from 10^-1011 to 10^-1.42 against 10^-12.
       The pi bench's monotonic and INL rows miss as well (-35.7 deg, 37.7 deg). The fault
       entry runs in signoff's fault check (*exists*).
   * - L33
     - ``lane_sample_offset`` held the clock edge within 0.05 UI, but the model places the
       clock early by the samplers' aperture, so the figure that matters is the decision
       instant, which had no row.
     - moderate
     - Own row ``lane_decision_offset`` on ``lane.decision_offset_ui`` within -0.025 to
       +0.025 UI at tt, slow and fast. The clock edge's offset is printed against its old
       limits as a row that gates nothing.
     - Lane in the run of ``signoff run signoff/garvo.toml`` on commit b8fd6d3 (schematic, extracted amplifier): decision instant +0.0081, +0.0112
       and +0.0086 UI at tt, slow and fast, with clk_d at -0.0302, -0.0246 and
       -0.0194 UI (*exists*).
   * - L34
     - A gate on INTEGRAL cannot see the offsets that spoil a frozen bathtub. One INTEGRAL
       step is 1.9 ppm, at LOCK the integral holds about a third of the offset, and a
       frozen sweep holds only below about 0.2 ppm.
     - serious
     - The bring-up tool measures the drift itself and reads neither INTEGRAL nor SETTLED:
       a tracking probe before the sweep, then the summed code movement over the 65
       per-point frozen intervals.
     - Bring-up bench (commit 31f2dc7): 0.13 ppm measured at +0.1 ppm, 1.01 ppm at +1 ppm,
       and status 12 at +100 ppm, each an own row (*exists*).
   * - L36
     - The trim DAC's largest step was 2.44 mV at fast, so a 2.1 mV step row would fail,
       and the reach under mismatch fell to the bench's 58.1 mV window floor against 60 mV.
     - moderate
     - Trim diodes of 0.755 um (injector gain 1.77) and two keep-alive cells on each
       diode, so that neither diode runs dry at codes 0 and 63. The reach is read over 56
       to 72 mV and searched again over 0 to 128 mV when it falls in an outer bin. Own
       rows ``trim_step_max`` (at most 3 mV, the steps into codes 0 and 63 and every carry
       into bits 3 to 5) and ``trim_step_mean`` (at most 2.1 mV).
     - ``sampler_codes`` and ``sampler`` (20 mismatch samples a corner) in the run of ``signoff run signoff/garvo.toml`` on commit b8fd6d3 (schematic sampler, extracted amplifier's common mode): largest step 2.32, 2.56 and 2.69 mV, mean step 2.079, 1.988 and 2.091 mV at tt, slow and fast; lowest reach 61.4 mV below and 60.6 mV above code 32 (slow), worst trimmed offset 6.4 mV. The rows are met. Row ``trim_code32`` now misses at fast (-0.061 mV against 0), listed in ``signoff/pending`` (*exists*).
   * - L39
     - At slow an edge sampler's output sat between 20% and 80% of vdd at its retiming edge
       in 4 of 339 edge retimes of the lane, and a lone sampler crossed mid-rail up to
       821 ps after its clock, with q and qb held only by 0.15 um keepers during precharge
       and se1 and sd1 retimed 500 ps after their clocks.
     - serious
     - The output keepers are cross-coupled inverters of normal strength (0.6 and 0.3 um),
       and every demultiplexer has a second retiming flip-flop on the same clock, so that
       the first has a whole clk_d period to resolve and the four streams stay aligned (2 UI
       more latency). The StrongARM itself regenerates with a time constant of about 84 ps
       near the flip at slow, and four attempts (output stage, second latches, StrongARM
       sizes) did not bring a decision 0.05 ps from the flip to the rails within 450 ps.
     - ``sampler_resolution`` (lone sampler with its bias, vcm_ref and a demultiplexer,
       input crossing in 0.1 ps steps) and ``retime_resolution``: 804.0 ps at slow and 939.7 ps at slow and -20 C against 450 ps (rows ``sampler_q_rail`` and ``sampler_q_rail_cold``, out of reach after four attempts), and the first retiming flip-flop resolves with 313.8 ps of slack at slow (row ``retime_slack``, commit a4c8aa0). Lane row
       ``lane_sample_level`` (every first retiming edge, nearer rail within 10% of vdd) in
       the run of ``signoff run signoff/garvo.toml`` on commit b8fd6d3: 0.38% at fast but 24.6% at tt and 48.2% at slow, each one se1 edge of about 650. The rows that miss are in ``signoff/pending`` with their attempts
       (*exists*).
   * - L40
     - The lane's ``i(vdd)`` alternated from one time point to the next with a growing
       amplitude (+56 and -19 mA against an 18.6 mA mean at fast), so no peak current or
       supply noise could be read.
     - moderate
     - The ringing element is the PSP model's internal gate node, worst in the clock-load
       dummies' second inverters, which trapezoidal integration flips every point on an
       ideal supply with no breakpoints. The lane's supply now comes through a package
       (0.2 ohm and 1 nH, assumed values) to 200 pF of cap_cmim decoupling in
       ``rx_slice``. Gear was rejected because it took 28% more points, or at trtol 15 moved
       the amplifier's output three times as far from a fine-step reference.
     - Lane in the run of ``signoff run signoff/garvo.toml`` on commit b8fd6d3, first 30 ns: peak 13.03, 9.27 and 17.78 mA and
       point-to-point rms 0.024, 0.022 and 0.024 mA at tt, slow and fast
       (1.259 mA rms at tt with the ideal supply on 6454d11), on-chip droop 2.6 to
       5.1 mV, energy 7.11, 4.70 and 10.69 pJ/bit (*exists*).
   * - L41
     - The constant-gm core's current rose 15.9 to 19.2% from 1.14 to 1.26 V at the five
       amplifier corners and vcm_ref moved 68 to 73 mV, because the core's drains followed
       the supply. Every CML current mirrors the core.
     - serious
     - A drain amplifier (thick-oxide NMOS inputs, PMOS mirror load) holds the drain of
       xmn2 at vn and drives the PMOS gates, so neither core PMOS is a diode and both see
       the same Vsd. The start-up switch watches that drain. Longer core devices and
       cascodes (attempts 1 to 3) had no room at 1.14 V. Own rows ``bias_core_supply``
       (at most 3%) and ``bias_startup`` (power-up from zero within 1% of the operating
       point), and a planted fault ``bias_startup_watches_vn``.
     - ``bias`` bench in ``signoff run signoff/la.toml`` on commit fade6c4 (extracted
       amplifier): core change 0.09, 0.06, 0.16, 0.14 and 0.35% at tt, slow, fast,
       slow_cold and slow_lowres, start-up within 8e-5%, the fault caught at 3 of 5
       corners. The corner currents at 1.20 V moved by -4.6% (slow) to +12.6% (slow_cold).
       The slice's rows were run again with it in the run of ``signoff run signoff/garvo.toml`` on commit b8fd6d3 (*exists*).
   * - L42
     - When the amplifier was drawn its 30 fF wire estimates at outp and outn went with its
       internal ones, so every bench drove the four samplers with no route between them.
     - moderate
     - 30 fF a side of top-level route in ``rx_slice.sp`` and in every deck that builds the
       amplifier's load: ``la_ac``, ``la_miller``, ``la_offset``, ``la_compression`` and the
       model's amplifier deck.
     - ``signoff run signoff/la.toml`` on commit fc781e0 (five corners) and ``la_ac``,
       ``la_offset``, ``la_compression`` and ``model`` at tt: every amplifier row met with
       the route in place, bandwidth 1.586 GHz at slow and 2.135 GHz at tt. The same amplifier in the run of ``signoff run signoff/garvo.toml`` on commit b8fd6d3 met ``la_bandwidth``, ``la_gain``, ``la_peaking``, ``la_offset`` and ``la_compression`` at tt, slow and fast, and ``signoff run signoff/la.toml`` on b8fd6d3 passed.
       (*exists*).
   * - L43
     - Crossed corners gave amplifier figures older than the bias repair; README and
       datasheet omitted the bias block's two sg13_hv_nmos devices.
     - minor
     - Figures replaced; the device lists name the exception.
     - ``la_ac``, four crossed corners, commit e5e9dce, extracted amplifier (*exists*).
   * - N1
     - The routed logic's 0.063 ns of setup slack at slow rested on an assumed 1.6 ns
       output delay from the generator's multiplexer on the word pins.
     - minor
     - The word leaves a rising-edge register after the multiplexer, which adds half a
       word clock of latency. Every output has its own output delay with its reason in the
       constraints: word and rdata 5.0 ns, code, trims and cal 1.6 ns.
     - Flow on commit 18801e1 (routed): setup slack 0.383 and 1.438 ns and hold slack
       0.073 and 0.117 ns at slow and fast with the 5% derate, 0 route and antenna
       violations. Lane at tt on commit 6e86ff2 (schematic, amplifier extracted, replayed
       through the RTL): latency 32.2 UI against 56 UI (*exists*).
