Design notes
============

Each entry is a failure met while the first lane was built, with its cause and its fix.
The runs named are schematic runs at the corner given.

Limiting amplifier, bias and pad
--------------------------------

- The first amplifier cut had 10.4 dB of gain with 2.6 GHz of bandwidth. In SG13G2 the
  gate overlap capacitance (about 0.44 fF per um of gate-drain) limits the input pairs to
  gm/Id near 9 at the sizes that keep their poles above 4 GHz, so a 0.4 V load drop gave
  only 1.6 per stage. The load drops were raised to 0.46 to 0.52 V and the chain was re-
  sized by a bounded search over widths, currents and loads at all three corners.
- With a long-channel constant-gm core (l=0.5u) the gain was 16.1 dB at fast against 19.7
  dB at slow. The core's gm did not track the short-channel input pairs of the amplifier.
  A core of l=0.13u devices with a 1:2 ratio brought the spread down to 0.7 dB.
- The first compression run showed a one-sided output. The square-wave source started at
  its low level while the operating point had charged the 10 nF coupling capacitors at
  zero, so the input carried a step that decays over microseconds. The source now starts
  at zero.
- The offset loop with a 3 um auxiliary pair at 0.1 mA reduced the output offset only 2.3
  times. It was widened to 8 um, at a cost of about 1 % bandwidth.
- MIM capacitors sized from area alone came out at C_M/Cgd of 1.4 at tt, because small
  cap_cmim carries perimeter capacitance. They are now sized from area and perimeter and
  checked against the simulated Cgd.
- The constant-gm core without its start-up path stays at zero current when started from
  that state. The start-up switch driven from iref fixes it.
- Stage 2 tail had only 14 mV above saturation at slow. The stage 1 load was lowered from
  708 to 660 ohm and its pair widened, and the auxiliary current reduced to 0.125 mA,
  which raised the margin to 35 mV.
- A preamplifier in the offset loop first cost a quarter of the bandwidth (2.09 to 1.57
  GHz at tt). The filter resistor, lengthened to one 60 um PMOS, put about 30 fF of gate
  capacitance on each output. Each resistor is now a 2 um device at the output followed by
  a 58 um one, so the long channel sits behind some 170 kohm.
- The preamplifier's 20 kohm outputs left the injecting pair's gates free to follow stage 1
  through their Cgd, which closed a local feedback at the stage-1 outputs (1.98 against
  2.17 GHz at tt). A 150 fF cmim across the two gates holds them.
- With a 4u/2u preamplifier pair the loop gain rose only 2.1 times, because at 12 uA the
  pair ran in moderate inversion (gm/Id near 10). A 16u/1u pair reaches gm/Id near 20.

- Every tail sat 9 to 120 mV below Vdsat (worst stage 2 at slow_lowres, tail gm/gds 1.9 to
  7.7), because the tails were sized for current alone at 0.5 um and each stage's headroom
  at 1.14 V went on the load drop and the next pair's Vgs. Out of saturation the tails
  carried less than their mirror ratio, so the gain at slow_lowres followed vcm_ref. The
  tails and the xmd_la diode are ten times wider at the same length (fingers of 26 to
  36 um), which brings Vdsat down near 0.2 V at slow_lowres. With the tails in saturation
  the currents rose to their ratio, which raised the load drops and the pairs' Vgs and
  took back most of the margin. A sweep over the diode width, the stage 1 and 2 loads and
  the injecting pair's current settled on a diode of 23.5 um (about 15% less amplifier
  current), a stage 2 load of 410 ohm and 0.09 mA in the injecting pair, whose drop on the
  stage 1 loads had cost stage 2's tail some 25 mV. The tails now hold 58 to 146 mV
  above Vdsat with gm/gds of 16 to 22 (``la_ac`` on the extracted block, commit 9f95f03).
- The halved injecting pair current halved the offset loop's gain, from about 5 to 2.2.
  The worst output offset of 20 samples rose from 7.1 to 22.4 mV at slow, inside the 30 mV
  row (extracted, commit 9f95f03). In 10 samples of the schematic at slow the signed
  output offset has a sigma of 6.0 mV on the old sizes, 11.3 mV at 0.09 mA, 8.3 mV at
  0.135 mA and 6.7 mV at 0.18 mA, but stage 2's tail then sits 64, 53 and 41 mV above
  Vdsat at slow_lowres. A wider injecting pair at 0.09 mA (16 and 24 um) gave 9.7 and
  9.0 mV for 3 and 5% of the bandwidth at slow. The pair is kept at 0.09 mA.
- The bias core with its drain amplifier, refitted at tt, gives the amplifier some 17%
  more current at slow_lowres and slow_cold and 4.5% less at fast. With the 23.5 um diode
  stage 3's tail fell to -4 mV at slow_lowres and 49 mV at slow_cold (``la_ac``,
  schematic, commit 4d3be5e). The xmd_la diode is 27.5 um, which leaves every tail 55 mV
  or more above Vdsat, and the gain at 18.59 dB at fast and 18.70 dB at slow_lowres
  (extracted, commit fc781e0). The amplifier current at tt falls from 4.46 to 3.78 mA,
  and its output common mode at tt rises from 0.895 to 0.941 V, with vcm_ref beside it.
  At fast the common mode rises to 0.97 V, and ``sampler_codes`` puts code 32 at -0.06 mV,
  one bisection bin below the row's 0 mV, where the 23.5 um diode gave +0.55 mV. A 27.2 um
  diode gave the same -0.06 mV with stage 3's tail 51.5 mV above Vdsat at slow_lowres.
- The first sweep read Vdsat from tail copies of the old 4 um fingers while the tails had
  fingers of 26 to 43 um, and it overstated the margins by 10 to 20 mV. The PSP Vdsat and
  the mirror ratio both move with finger width, so the copies in ``la_ac`` use the tails'
  own fingers, and the diode is one finger of about the same width. Regrouping the same
  width from 6, 11 and 16 fingers into 10, 12 and 18 moved the amplifier current by 5%
  and its gain by 1 dB at slow_lowres.

Amplifier layout
----------------

These come from ``signoff run signoff/la.toml`` and ``signoff sim`` on the extracted block.

- The first drawn amplifier reached 1.316 GHz at slow against 1.681 GHz for its schematic.
  Magic gives every finger of a pair as a device of its own, and the extracted pairs alone
  took the schematic to 1.553 GHz. The wiring took the rest, 14.4 to 16.5 fF a side on the
  stage-1 and stage-2 outputs, much of it drain to source metal inside the transistor cells.
  The Miller capacitors were raised from 1.3 to about 3.6 times the schematic Cgd, drawn
  taller at the same width so that the floorplan kept its pitch. The extracted block gives
  1.610 GHz at slow with a margin of 1.9 to 2.0 before 3 dB of peaking or ringing.
- The kit's PSP output ``cgd`` is the intrinsic part alone (0.04 fF for the stage-1 device in
  saturation). Cgd with overlap is ``cgd + cgdol``, 8.7 fF, which agrees with the AC gate
  current of a test device.
- Past instability, AC gave 5.9 dB of peaking where it had given 16 dB at a smaller
  capacitor, while the transient rang on. The margin bench therefore also runs a transient
  step before it trusts an AC result.
- LVS refused the ideal wire-estimate capacitors on the outputs. They left the schematic once
  the layout matched, because the extraction carries those loads.
- EXTB.b: the two tap resistor pieces 1.0 um apart left a 0.14 um EXTBlock gap. They are
  1.4 um apart now.
- M1.d, M2.d, M3.d, M2.c1, V1.c1 and V2.c1: via stacks on 0.16 um pads left pads under
  minimum area and enclosure. Stack pads are at least 0.4 um from Metal2 to Metal5.
- M3.c1, M4.c1, V3.c1 and V4.c1: large via arrays were placed at the 0.29 um array spacing
  in both directions but counted with it in one, so they ran off their pads. The wider
  spacing now applies in one direction only.
- TM1.b: the cmim cell's TopMetal1 inset changes with size (0.095 um at 2.71 um, 0.015 um at
  3.81 um), so top-plate wires left 5 nm notches. Each top-plate wire is one rectangle ending
  0.2 um inside the plate, and neighbouring stages' top-plate stacks are 3.4 um apart.
- pSD.b: series PMOS resistors 0.5 um apart left a 0.14 um pSD gap. They are 0.7 um apart.
- Pin.f_M2: pin boxes as wide as the 0.3 um wires fell off the wire after grid snapping.
  Pin boxes are 0.2 um.
- The first draft shorted the input lines to the tap capacitor and the filter-node verticals
  to the preamplifier lines, found by LVS. Their end points were wrong.
- Square Miller capacitors of the raised size put TopMetal1 over the gate-row verticals and
  failed MIM.e, M5.b, TM1.a and TM1.b. Taller capacitors of the old width pass.
- The first layout fault mirrored stage 2 and also shorted o1p to o2p, so it tested two
  faults at once. The fault mirrors stage 3, which is wide enough.
- A clean-clone CI run failed one layout fault: its copy's ``make layout`` stopped with
  ``/tmp/bondpad_code_pre.py`` missing. The kit's PCell library writes a preprocessed
  module to the temp folder under a fixed name and deletes it, and signoff drew two fault
  copies at once. ``make layout`` now gives KLayout a temp folder inside the copy's
  ``build/layout``; three copies drawn at once all finish.
- When the amplifier was drawn, the 30 fF wire estimates on outp and outn left the
  schematic with its internal ones, and no deck took their place, so every bench drove the
  samplers with no route between them. The internal estimates belong to the drawn block,
  but the top-level route to the four samplers is drawn by no layout. Its 30 fF a side now
  stands in ``rx_slice.sp`` and in every deck that builds the same load (``la_ac``,
  ``la_miller``, ``la_offset``, ``la_compression`` and the model's amplifier deck). It
  took the bandwidth from 1.716 to 1.645 GHz at slow and from 2.362 to 2.266 GHz at tt
  (``la_ac`` on the extracted block with the sizes of commit c04f78d).
- The ten times wider tails grew the tail fingers from about 4 to 36 um, which put the
  pairs some 40 um above the tie under the vss rail and failed LU.b (20 um from any N+
  active to a substrate tie) at five places. Substrate ties now stand in every gap between
  tail columns, strapped to the rail on Metal2. The tap and filter capacitors are placed
  from the floorplan levels, so that the input resistors and the filter-node verticals
  still land on their plates as the tail row grows.

Sampler
-------

- Steering switches placed straight on the pair drains moved the threshold by 15 to 20 mV
  per bit whatever the bit weight. The drains are so sensitive to load imbalance (about 45
  mV per fF at tt) that the switch capacitance outweighed the current. The cells were
  moved behind two fixed injector mirrors, so the drains see the same load at every code.
- An always-on NMOS sink DAC at the drains set a large offset during precharge through the
  reset PMOS resistance, and its long unit devices added hundreds of fF of channel
  capacitance once the drains fell. The code response was non-monotonic. The PMOS injector
  scheme replaced it.
- PMOS steering switches into the diode nodes collapsed at the extreme codes, because the
  diode node sits only about 0.5 V above ground and the switch had almost no gate drive.
  Code 0 reached only -42 mV against +54 mV at code 63. NMOS switches on both sides with a
  local inverse of each trim bit fixed the range.
- A NAND SR latch gave a falling q about 100 ps later than the rising q (300 ps against
  190 ps at tt), since the fall waits for the other NAND and a stacked NMOS. The output
  latch was changed to drive each output directly from both StrongARM nodes.
- The gate load of the q pull-up PMOS depended on the previous vote, which made the votes
  alternate over a 2.5 mV band at tt. Dummy PMOS loads from the opposite output were
  added. At the same size as the driver they over-compensated into a 4 mV bistable
  hysteresis, and 0.5u balanced it at tt.
- At the slow corner the StrongARM outputs were still 5 mV apart at the next rising edge,
  leaving a 3 mV hysteresis. An equalizer PMOS between the two outputs, gated by clk,
  removed it.
- The 120 ps clk-to-q aim is not met: 222 ps at tt and 309 ps at slow with 10 mV. A fan-
  out-of-4 inverter in this kit measures 78 ps at tt, and the latch regenerates around 0.6
  V where both devices have little overdrive. Sizing sweeps of the tail, pair, latch and
  output stage moved the figure by only 10 to 20 ps.
- A code search with cal asserted and the code at the balance point (31/32) ended one code
  apart for the two input signs at fast, although the gate difference was below 0.1 mV. It
  was a tie decided by the start state, so the bench now checks the vote at codes about 7
  mV from balance against a 150 mV input of the opposite sign, and prints the gate
  difference.
- With the trim DAC fed from the constant-gm bias, codes 0 and 63 reached only -45.8 and
  +45.6 mV at slow in the slice, because the bias current falls to about 0.6 of typical there
  while the StrongARM's threshold for a given DAC current changes little. Fed from iref
  alone, the range spread from 57 to 63 mV over the corners. The DAC reference is now a copy
  of iref less 0.3 of the amplifier's constant-gm reference, set by bisection runs at codes 0
  and 63 at each corner with the bias block and the amplifier's common mode.
- The sampler made its own calibration common mode from an rsil and a sink, which did not
  follow the amplifier's output. The cal switches now take the bias block's vcm_ref through
  a new port.
- In the first mismatch runs (``sampler`` bench, tt, 7 samples) the trimmed residual reached
  7.4 mV although the step is 2 mV. The cal search and the data path disagreed by up to 8 mV
  in one sample, measured at code 32 by bisection through the data switches and by vote
  counts through the cal switches. The tail's turn-on kicks both gates down by about 250 mV,
  and mismatch in the switches that recharge them turns part of that into a gate
  differential during integration (+2 to +5 mV with cal asserted against -0.2 mV through
  the data path in that sample). The cal switches were made as wide as the data switches
  (1 um) and a cap_cmim was placed on each gate. With 10 fF, six samples gave residuals of
  at most 2.7 mV, but the amplifier's bandwidth at slow fell from 1.72 to 1.46 GHz
  (``la_ac``, its four sampler loads). At 5 fF it is 1.59 GHz, and seven samples gave
  residuals of at most 5.0 mV.
- The gate capacitors raised the trim range and made slow some 5 to 7% higher than tt and
  fast. No mix of iref and constant-gm current, diode geometry or MOS gate capacitor tried
  removed that spread, so the range is set to keep every corner beyond +-60 mV, and the
  average step at slow is just above 2 mV.
- The ``sampler`` bench took 32 CPU s a sample at tt (4 samples, schematic), about a
  third of it spent expanding the netlist again after each alterparam and reset. The deck now alters
  the input, cal and trim sources in place, steps at most 20 ps, ends the trim runs just
  after the fourth read, and bisects 8 steps for the untrimmed offset (1 mV bin) and 7
  steps over +-16 mV for the residual (0.25 mV bin). It takes 15 CPU s a sample (20
  samples at tt, 299 s, machine shared). On the same 4 samples the trim codes were equal,
  the untrimmed offsets moved by 0.25 mV and the residuals by at most 0.28 mV. At tt the
  20 samples gave residuals of 0.4 to 4.4 mV and untrimmed offsets of 0.5 to 17.5 mV.
- Once the amplifier was drawn, the ``sampler`` bench cost 41 CPU s a sample at tt against
  17.6 s with the schematic amplifier, and ``sampler_codes`` about 4 CPU minutes a run. The
  extracted amplifier, there only for its output common mode, was solved at every time
  point. Both benches now read that common mode from an operating point, drop the amplifier
  with alterparam and reset, and hold the common mode with a source, with the amplifier's
  centre-tap load (1 kohm and 1 pF) left on vcm_ref. The amplifier comes last in the netlist,
  so the mismatch draws before it are the same after the reset (vcm_ref, the DAC bias and the
  common mode agree within 1 uV at tt). A sample now costs 14 CPU s.
- The sampler thresholds move with the order of the netlist alone. Moving the amplifier to
  the end of ``sampler_codes``, with nothing else changed, took code 0 at slow and -20 C from
  -62.56 to -61.71 mV and code 63 at fast from 61.22 to 60.85 mV. The bisection bins are
  0.12 mV, so about 0.4 mV either way is numerical, and rows within 1 mV of their limit
  (trim_code63 at fast) carry that much uncertainty.

Interpolator and converter
--------------------------

- Code registers with static keeper latches came out of the ngspice operating point at the
  metastable point (q at 0.47 V with ck_code low), and resizing the keepers only moved
  which solution Newton found. The registers now store on dynamic nodes, so each storage
  node is defined by the leakage of its open transmission gate and the operating point is
  unique for either level of ck_code.
- The first c2c version biased its AC-coupled input inverter by a transmission gate from
  its own output. The gate rectified the rail-to-rail output, so the input sat about 30 mV
  off the trip point and both outputs ran at 45% duty cycle. The bias now comes from a
  shorted replica of the inverter.
- With the replica bias the outputs still ran at 52.7% duty cycle, from the unequal rise
  and fall delays of each path. Cross-coupled inverters, as strong as the stage that
  drives them, between the two paths at two stages average the rise and fall delays and
  bring the duty cycle within 0.5% at all three corners with a sine input.
- A transient step of 2 ps bounded the internal step of ngspice and cost 3 minutes for 40
  ns of the pi bench. The deck uses a 20 ps step and lets the truncation error set the
  internal step.
- The dynamic register nodes were first defined by leakage alone. At the fast corner (-20
  C) the gate leakage of the following inverter held a storage node at 0.63 V, so the
  register output stopped at 1.03 V, and after a 20 ns supply ramp with ck_code held low
  every output sat near 0.6 V. Wider transmission gates and a smaller first inverter now
  restore full levels at the operating point, and a 37 fF capacitor from each slave node
  to vdd (master node to vss) brings the registers up at code 0 on a supply ramp.
- The pi deck first kept a .tran line in the netlist and a run command in its control
  block, so ngspice in batch mode ran the 556 ns transient twice (750 s). The transient
  now runs from the control block only.
- With the feedback gate of the c2c input at l=2u the AC-coupling time constant was about
  20 ns, so the duty cycle and the phase were still settling 40 ns after the start (duty
  54% at 35 ns, 3 degrees of drift over the code walk). A gate of l=0.13u gives about 3
  ns.
- In the first lane at slow, clk_d gave its first edge at 23.6 ns and its high time grew
  over about 18 cycles. The minimum bias gate of the c2c input and aligners as strong as
  their drivers held a path until the input had recentred. The input is now biased through
  a 1.6 kohm rsil resistor and the aligners are half as strong as their drivers. In a 28 ns
  schematic deck with the slice's bias and loads and one code step, clk_d runs from 1.5 ns
  at tt and 4.7 ns at slow. At slow it settles at 51.4% duty and a code step lifts a cycle
  to 52.6% (clk_db 53.1%), so the slow corner still misses the 2% duty row.
- Weakening both aligners to a third of their drivers left the outputs at 53.3% duty at
  slow (all four clocks high for too long), because the aligners were also what balanced
  the rise and fall delays before the output stage. They are now at half strength, and a
  narrower output PMOS (6 um) brought slow to 51.4%.
- The code registers stored on dynamic nodes with capacitors setting the power-up state,
  and with clk125 held low during reset the code lived on leakage. They are now static
  master-slave flip-flops with NAND gates in the master's forward path and the slave's
  feedback, cleared to code 0 by rst_n at either level of ck_code. With rst_n low at the
  operating point the state is unique, which avoids the metastable start of the earlier
  keeper latches.
- clk_d drove a sampler and four pin inverters while clk_db drove a sampler alone. Dummy
  pin inverters, each with a like inverter behind it, on clk_db, clk_e and clk_eb in
  rx_slice now give every sampler clock the same load. They are written out as
  transistors, because a helper subcircuit that no listed cell instantiates is left out
  of the netlist that signoff builds. In the 28 ns deck at tt
  clk_d to clk_db is 499.6 to 508.3 ps and clk_d to clk_e 247.7 to 250.2 ps over every
  cycle after start-up, the highest values in the cycles after the code step.
- A code step reaches clk_d one cycle before clk_e at slow, so clk_d to clk_e falls to
  236.9 ps for that cycle. clk125 comes from clk_d, so the point at which the new code
  switches the cells is fixed against the clocks, and at slow it falls between a clk_d
  edge and the next clk_e edge. This is open.
- The pi bench with both interpolators, both converters, every slice load and the code
  walk on clk125 costs about 8 CPU seconds per simulated nanosecond at slow, so the whole
  533 ns walk takes about 70 CPU minutes a corner.
- Trials at slow showed where that time goes. Each Newton iteration of the full deck costs
  about 28 ms (1,900 PSP devices), with 3.7 iterations a time point and 51 points a
  nanosecond. The 20 ps maximum step sets the point count, so reltol 2e-3 and trtol 15
  changed neither the points nor the time in a 20 ns deck. A 50 ps or 100 ps maximum step
  saved a third of the time but moved clk_d edges by 6 to 10 ps on average (up to 30 ps)
  against the 20 ps run, so the step stays at 20 ps. Bench clocks from B sources with the
  same 10-90% time put no breakpoints in the step and cut a 16 ns deck from 141 to 114 CPU
  seconds. The walk now runs on the data path alone (``benches/pi.sp``), with its code
  registers on clk250, so a code lasts four clk_d cycles and the walk 272 ns. Its
  demultiplexer clock pins are pin inverters with a like inverter behind, as the slice's
  dummies are. A second deck (``benches/pi_step.sp``) keeps both paths and every slice
  load on clk125 and steps the code three times down from code 0. In the runs of commit
  c2d8869 the two cost 596 and 291 CPU seconds at slow, 524 and 240 at tt and 545 and 283
  at fast.
- The first walk on clk250 stopped at 147.45 ns at slow with a time step too small, on a
  code pin change that fell on the falling edge of clk250 as clk_d drifted. The pins now
  change 1 ns after that edge, as the logic's code does after the falling edge of clk125,
  and their times follow the drift of the walk.
- At slow the converter's first inverter saw only 80 mV. The preamplifier's 2.9 kohm
  (rsil at wcs) put its pole near 0.6 GHz, and the coupling network's corner sits near 1
  GHz, so the chain stretched the high phase to 51.4%. The preamplifier now runs twice the
  current into half the load. In 16 ns decks of one interpolator at code 0 into one
  converter with the slice's loads, clk_d settles at 50.6% at slow and 49.5% at tt and
  fast, and runs within 2% from 4.5 ns at slow. It costs 0.25 mA a converter.
- In decks of one path with a single code step on an ideal ck_code at slow, a step from
  code 61 to 60 moved a clk_db edge by 15.6 ps while the interpolator's own crossing moved
  1.6 ps. The output's common mode jumped by 13 mV and its differential by 10 mV, because
  the steering pair broke before it made, and the cell's drain node collapsed. The step
  from 60 to 61 stayed within 505 ps. Cross-coupled NAND drivers on every steering pair
  (``pi_mbb``) brought the worst clk_d or clk_db duty over three load positions from 53.5%
  to 51.9%.
- A step that lands between the interpolator's rising and falling crossings moves clk_db
  against clk_d by the whole step. In the first runs of ``pi_step`` (commit c2d8869)
  clk125 rose 747, 854 and 681 ps after a clk_d rising edge at tt, slow and fast, and at
  slow the step from code 0 to 63 gave 479.6 ps. The walk missed 490 to 510 ps at every
  corner, up to 521.8 ps. Single-step decks (61 to 60, with the NAND drivers) kept clk_d
  to clk_db within that range for load edges 840 to 1050 ps after a clk_d rising edge at
  tt and 250 to 650 ps at slow, and at every position tried at fast (200 to 1000 ps). The
  delay from the load edge to
  the converter's output grows from fast to slow, so a delay of the same kind moves the
  load into all three. A long-gate inverter in ``pi``'s clock input adds 390, 544 and 298
  ps to the rising edge at tt, slow and fast (a deck of the clock inverters alone with 12
  fF of load), and the code then loads about 0.4 ns later in the word clock. The tt
  window is narrow at that end, so the walk at tt still misses by 4.4 ps (see the design
  review, L13, for the runs).
- A third attempt swept the instant at which a 61/60 step reaches the steering gates over
  a whole period, in one-path decks with the slice's loads. The cycle's clk_d to clk_db
  stayed within 2.5 ps when the step arrived 127 to 463 ps after the interpolator's
  falling crossing at tt, 261 to 461 ps at slow and 116 to 429 ps at fast. The load
  reaches the cells about 2.2 ns after the clk125 edge, through the converter, divider,
  register clock delay, registers, decoder and drivers, and the register-to-cell delay
  alone differs by direction (883 and 1057 ps at tt). With a delay fixed against clk_d,
  the step lands near the falling crossing at tt and near the rising one at slow, so tt
  needs a longer delay and slow a shorter one. An RC delay in place of the long-gate
  inverter gave 516.8 ps at tt and 513.1 ps at slow in the walk. Steering lines retimed
  on the interpolator's own output (a comparator on outp and outn, a synchronised load,
  latches and drivers gated one gate after the falling crossing) tied the switch to the
  crossing, but the path took 363 to 463 ps at tt and 595 to 690 ps at slow, past the
  rising crossing, and pi_step gave 486.8 to 512.3 ps at slow. Neither was kept. A step
  that does not depend on where it lands, or a crossing-to-cell path under about 0.3 ns
  at tt, is still needed, so ``pi_walk_data_spacing`` stays unmet with its three
  attempts recorded on the row.
- The walk's post step ended start-up after the last clk_d cycle more than 2% off 50%
  duty. In one trial at fast a bad cycle on a code step late in the walk moved the start
  to 236 ns, and every cycle before it left the duty and spacing figures. Start-up now
  ends at the first code load at the latest (commit 3aa2236).
- At sscold (ss, 1.14 V, -20 C) the converter never started. The supply there is barely
  the two thresholds together, so the first inverter, biased at its trip point, gains
  only about 4 at 1 GHz (11 at tt). Its output swung 0.29 to 0.75 V and rested 80 mV
  below the next stage's trip point, because the 0.5 um replica tripped 4 mV above the
  1 um inverter fingers. The second stage could not pull its output against the
  half-strength aligners, which held clk_d at the supply. The replica is now one finger
  of the first inverter, the first inverter has three, and an inverter with no aligner
  restores the swing before the aligned stage, so the path from pp now drives ckb.
- With every stage resting at the same trip point the pi_step operating point put both
  outputs at mid-rail and did not converge at sscold. A 2.5 um PMOS in the third stage
  makes both outputs rest high. When the clocks start, the first inverter's output took
  about 3 ns to recentre at sscold (520 ps from clk_d to clk_db in the first counted
  cycle). A 15 kohm rppd to the replica recentres it in about a cycle.
- The wider first inverter took 55 to 75 ps out of the converter delay, and the code step
  then reached the clk_db crossing at slow (489 ps). A 13 fF cap_cmim on each mid node
  puts the delay back. pi_step (commit 8acf45c) starts within 2% at 1.43, 2.66 and
  1.28 ns at tt, slow and fast and 2.70 ns at sscold, where the spacing still reaches
  485.7 ps on a code step. The two converters draw 2.07 mA at tt, 0.30 mA more than
  before.
- A pi walk on clk500, two clk_d cycles a code with the phase read from the second edge
  after each load, halved the walk's cost (13.7 against 27 CPU minutes for three corners,
  trial not committed) but the code had not settled by that edge: the smallest step came
  out at -0.09 deg at slow and -0.03 deg at tt, and the turn at 353 deg at slow. The walk
  stays on clk250. The trial also needed the post step to skip a clk500 edge that the
  divider gives before the reset release.

Divider and demultiplexer
-------------------------

- The first clkdiv put its outputs 430 ps after the falling edge of ck at tt, against an
  expected 50 to 250 ps. Three clock buffer stages, a flip-flop output loaded by the next-
  state logic and the output buffer (fan-out about 7) and a weak two-stage driver each
  added delay. The counter is now clocked straight from the pin inverter, the synchroniser
  takes a later copy of the edge, the counter flip-flops have a wider slave path and the
  drivers are larger, which brought the delay to 245 to 325 ps at tt (FO4 is about 57 ps
  in this kit at tt).
- The clk500 falling edge came about 55 ps later than its rising edge, because the slave
  pass gate's PMOS is driven by the complementary clock one inverter later. Moving the
  synchroniser onto its own clock copy lightened that inverter and cut the difference to
  about 45 ps, which the demultiplexer tolerates since its odd-bit register and load
  register are each a whole clk_d period from any data change.
- In the divider_states deck a sentinel of -1 marked a failed measure, but a low output
  sampled at -0.1 mV also read as negative, so good samples counted as failures. The
  sentinel is now -1e9.
- In the first lane timing run the 1:2 stage of the three demultiplexers on clk_d had only
  101 ps of hold slack at slow (223 ps at tt), while the one on clk_e had 600 ps of setup
  slack. The clk500 edges reach the 1:2 stage about 360 ps (tt) after the falling edge of
  clk_d, later than the 50 to 250 ps first assumed, so they sat late in the retimed bit.
  Two long-gate inverters (l=0.4u) now delay the retimed stream by about 160 ps at tt,
  which centres the clk500 edges for both clock phases.
- The divider_states deck first compared start signatures with `<>` inside a `let`, and
  ngspice took the `>` as output redirection, so order mismatches could never be counted.
  Every comparison in the control block now uses lt, gt and ne, and a dev copy with a
  reset release shifted by 1 ns in one start and two q pins swapped printed
  order_mismatches = 1 and word_errors = 3 as expected.
- The divider_states deck took 383 CPU s at tt (schematic). Its clocks and sampler
  outputs are now B sources on a wrapped time, which set no breakpoints, and it takes 287
  CPU s with every start and word kept. The slacks moved from 892.7 to 892.0 ps (setup)
  and 1081.8 to 1082.1 ps (hold), with no order mismatch or word error. A larger
  maximum step did not serve. At 30 ps it took 234 CPU s but moved the setup slack by 6
  ps, and at 40 ps (209 CPU s) the setup and hold slacks moved by 8 and 7 ps. The runs
  shared the machine with a load of 10 to 12 on 8 cores, so their CPU seconds are high
  by an unknown share.

Lane and benches
----------------

- The behavioural stand-ins divided the clock by two too many. XSPICE bridges and
  flip-flops default to 1 ns rise and fall delays, which swallow 1 GHz edges. Every
  bridge and flip-flop model of the stand-ins now sets its delays to a few picoseconds.
- The first behavioural lane saw 40% errors at every alignment. The far-end stimulus
  started at the level of the first bit, so the operating point charged the AC-coupling
  capacitors to a differential offset that decays over microseconds. The stimulus now
  rests at the common mode until bit 0.
- The 270 deg edge bit cannot be retimed on clk_d (a quarter period at slow), and it
  cannot be retimed on clk_db either. On clk_db it would change half a clk_d period
  from the shift edge, which is where clk500 and clk250 move, so the next stage would
  race. It is retimed on clk_e instead, half a period after it is taken, and its stream
  then sits a quarter period from the divider edges.
- The first clock-path search found no clk_d edge after code 0 was loaded. The
  converters' AC-coupled inputs needed about 12 ns to start, so the code walk now begins
  at 24 ns.
- The first transistor lane at tt took 36 minutes of CPU. A 10 ps maximum step held
  ngspice at 8 ps a point while each Newton iteration costs about 24 ms for the 1,700 PSP
  devices. With a 25 ps maximum the truncation error sets the step near 18 ps, which
  halves the time.
- The eye measurement gave an eye from as few as 4 bits when a run stopped early. A
  jittered test waveform cut after 36 bits showed 0.97 UI against 0.83 UI over the whole
  run. It now refuses fewer than a stated number of bits (200 in the lane) and a
  normalised correlation with the sent bits below 0.5, which also catches an inverted or
  unrelated waveform that used to come out as a closed eye.
- The bit alignment tried both interleavings of the two data demultiplexers, so a slice
  that swapped them passed. It now takes data0 first, as the logic does.
- The first lane released rst_n at 4 ns, before clk_d had run at slow, so the divider's
  synchronous reset never acted, and it compared from 32 ns while clk_d was still
  settling. The release is now at 16 ns, and the bench fails unless the four clk_d
  cycles before it have a period and duty within 2% of 1 ns and 50%. From 32 ns every
  cycle of clk_d, clk_db, clk_e and clk_eb is held to the same tolerance, and the lane
  prints the clk_d to clk_db spacing (mean and worst).
- A 60-bit lane at tt spent about a fifth of its CPU on the operating point (source
  stepping after both gmin stepping methods fail) and the rest in 4 to 5 Newton
  iterations a time point, 80% of it evaluating devices. The pulse and PWL sources of
  the bench clocks and the far end set about 10 breakpoints a nanosecond, and ngspice
  cuts the step tenfold and drops to first order after each one. The same ramps written
  as B-source ``pwl(time, ...)`` expressions set no breakpoints and cut the time points
  by 39%. The waveforms moved by at most 4 mV at the sampler input and 1.9 ps at the
  clock pins. Trials of 60-bit lanes at tt with code 20 and the trims at 32 (rusage of
  the deck, analysis time, on a machine shared with other runs, so CPU seconds vary by
  up to a fifth while the counts do not):

  .. list-table::
     :header-rows: 1

     * - Deck
       - Time points
       - Rejected
       - Newton iterations, with the operating point
       - CPU s
       - CPU s/bit
     * - Pulse and PWL sources, reltol 1e-3, 25 ps maximum step (first lane)
       - 2,797
       - 366
       - 15,781
       - 460
       - 7.7
     * - Same, Gear integration
       - 3,485
       - 605
       - 18,158
       - 515
       - 8.6
     * - Same, KLU
       - operating point failed
       -
       -
       -
       -
     * - B sources, no breakpoints
       - 1,712
       - 214
       - 11,797
       - 345
       - 5.8
     * - B sources, circuits with the sampler's vcm_ref port
       - 1,715
       - 217
       - 10,325
       - 279
       - 4.7
     * - Same, gminsteps=0
       - 1,725
       - 224
       - 8,745
       - 245
       - 4.1
     * - Same, reltol 2e-3
       - 1,380
       - 4
       - 8,567
       - 244
       - 4.1
     * - Same, reltol 2e-3, abstol 1e-10, vntol 1e-5
       - 1,378
       - 2
       - 8,349
       - 210
       - 3.5
     * - Same, reltol 2e-3, 50 ps maximum step
       - 831
       - 97
       - 7,236
       - 208
       - 3.5

  A whole 381-bit lane at tt (code 20, trims 32, the circuits of the same frozen copy)
  was then run both ways. The first lane's deck took 2,145 CPU seconds (5.6 s/bit,
  16,390 time points, 2,297 rejected) and the deck with B sources and reltol 2e-3 took
  1,291 (3.4 s/bit, 7,800 points, 4 rejected). The eye came out 288.6 and 286.6 mV high
  and 0.969 and 0.953 UI wide (one step of the 1/64 UI phase grid), neither had a bit
  error in 314, every data and edge half-word after 40 ns was the same, and the clock
  edges agreed within 1.3 ps. We accept a change of the deck that keeps the eye height
  within 1%, the width within one grid step and every decision.

  The lane now uses B sources and reltol 2e-3 with the 25 ps maximum step. A 50 ps step
  moved the clock edges by 4.6 ps and the sampler input by up to 23 mV, so it was
  dropped. Skipping gmin stepping saved 1,650 operating-point iterations but found a
  different start state (0.19 mA more supply current) and would leave the operating point
  to source stepping alone at the other corners, so it was dropped too. abstol and vntol
  changed the iterations by 2%. The lane still sends 381 bits, so the 64 settling bits
  set no run length, and the separate path and clock decks went with the code search.
  In ``make lane`` at tt (schematic, code 56 and trims 31 from the logic) the deck took
  991 CPU s (2.6 s/bit, 7,794 points) and the whole bench 1,638 CPU s, of which the block
  decks of the model took most of the rest, in 26 minutes of wall time.
- The lane's ``cpu_s`` and the CPU seconds of the trials above are ngspice's "Total
  analysis time", which follows the wall clock. In a CI run on a loaded machine (commit
  de844ec, slow) it read 1,021 s while the kernel counted 999 CPU s for the whole bench,
  block decks and logic included. Since commit f4955f3 ``cpu_s`` is the kernel's CPU time
  of the deck, and the analysis time is printed beside it as ``analysis_s``.

Logic
-----

- The interpolators load the code on the rising edge of clk125 (``pi_dff`` passes the
  master while ck_code is high). With the word register and the filter both on the rising
  edge, a whole word clock lay between the code pins and the interpolator, about 3.5 word
  clocks from the oldest sample of a word to the new phase. Clocking only the filter on
  the falling edge gave half a period from the word register to the accumulator, and a
  pre-layout timing run missed it by 3.3 ns. That run, which is not a make target, mapped
  the design with Yosys and ``abc -D 8000`` onto the slow 1.08 V, 125 C library and timed
  it in OpenSTA with an 8 ns ideal clock. The word register, the filter, the calibration
  and the checker now all run on the falling edge, and only the older half-word register
  and the register bus use the rising edge. The new phase follows the oldest sample by
  about 3 word clocks. In the same kind of run every setup path between flops has at
  least 1.0 ns of slack. The reset net was not buffered there, so its recovery checks
  mean nothing until the flow buffers it.
- The first vote counter incremented two counts once for each of the 16 bit pairs, and
  Yosys built it as a chain of 16 adders. Balanced adder trees replaced it, in the vote
  count and in the checker's error count. The phase sums of the filter no longer wait for
  the 22-bit integral sum either. They add the old integral register's upper bits and the
  carry out of its low 6 bits, and the integral sum only chooses the saturated result. An
  Icarus run of 16,000 word clocks with KI at 1023, which saturated the integral register
  on 5,285 of them, matched a Python model of the filter equations on every word (a run
  outside the repository's tests).
- Icarus 13 refused a packed two-dimensional array indexed by a loop variable on the left
  of an assignment, and warned about part-selects inside ``always_comb``. The calibration
  is now one generate block for each sampler, and the part-selects are continuous
  assignments.

Logic bench
-----------

- The first bus write after reset, the CAL_START of the calibration case, was lost, and
  calibration never began. The release of ``rst_n`` passes two synchroniser flops, and the
  write fell on the second edge. The bench now waits 4 word clocks after the release.
- The replay took the rising edge of clk125 for the one that loads the word register,
  although the register loads on the falling edge. A value read straight after a cocotb
  edge trigger is the one from before that edge's flops update. Every read that must
  see the new value now waits for the read-only phase of the time step.
- Once the ``word`` pins were registered after the generator multiplexer, the replay
  paired the wrong half-words. It took the pins to hold the two halves last driven at the
  edge where they change, so on a replay of 40 random rows (RTL of commit 6e86ff2, outside
  the tests) its words failed the lane's check against their half-words. The replay now
  measures, while it arms, how many halves the pins and the voting word lag the last half
  driven, and times each word at the clk125 edge where it reaches the pins. On the RTL
  before the output register it gives the old replay's words, votes and times exactly,
  and on the new RTL every word 4 ns later.
- Under signoff's planted logic fault the bench stopped before its first case. In the
  fault's copy of the project the root was already on the path, behind ``benches/``, so
  the simulator's Python found ``benches/model.py`` in place of the ``model`` package.
  The bench and the harness now move the root to the front of the path every time, and
  the model bench's script is ``benches/lane.py model``, so no script in ``benches/``
  is named like a package.
- With LOCK on one good window, a loop acquiring -300 ppm from 0.65 UI read LOCK after 256
  words and lost it a window later. The phase swing while the integral register was still
  far from the offset balanced the first window's votes. LOCK now needs two good windows
  in a row, which moves the bench's lock times from 256 to 992 word clocks to 512 to 1216.
- A limit on runs of same-sign votes could not serve as the slip detector. On the model a
  loop slipping at +5000 ppm gives runs of at most 8 words against up to 7 in a locked
  loop's dither, and one tracking 0.4 UIpp at 1 MHz gives runs of up to 51 words against
  57 to 65 when it slips at 1.2 UIpp. Slip pairs (two equal data bits around an edge bit
  of the other value) read 0 in lock up to 0.8 UIpp and trip from 0.9 UIpp, where the
  loop starts to slip (RTL runs of 2000 words, not kept in the bench).
- With the balanced vote sum in the lock window, LOCK fell while the loop tracked slow
  jitter without error. At +300 ppm, 1.5 UIpp at 100 kHz and 1.0 UIpp at 300 kHz read
  LOCK in 20 and 19 of 48 polls, one a window, with no slip pair and no checker error (the
  RTL of commit 5c955da around the model, with the cases of commit 61c3ad2). A jitter slope
  that lasts a whole window leans every vote of that window one way. A good window now
  needs only 128 voting words and fewer than two slip pairs, the balanced sum drives
  SETTLED, and both cases read LOCK in 48 of 48 polls on commit 17da1b8.
- SETTLED was first described as the integral holding the frequency offset. From a
  cleared integral at +300 ppm it was first read with INTEGRAL at -69 of the -157 that the
  offset needs (RTL around the model, commit 17da1b8). A window sum within -63 to +63
  bounds the mean vote, (offset - integral) / KP, only to a quarter, so the integral lies
  within KP/4 of the offset (195 ppm at the reset KP). The comment and the register map
  now say this, and the settled case checks SETTLED and INTEGRAL against the first-order
  settling of a tracking loop.
- A calibration step that ends on a plain majority cannot tell a sampler that decides at
  random from one whose offset sits on a trial threshold. Each sampler now searches on
  its own with a clear-majority band and one extension a step, so a working sampler
  finishes by 1816 words and a random one runs into the 2048-word time-out.

Logic flow
----------

These come from ``flow/run.py`` (``make flow`` or the ``flow`` bench) on the stock
OpenROAD flow for ihp-sg13g2, with 4 cores.

- The first flow left 0.025 ns of hold slack at the slow corner with a hold margin of
  0.05 ns and a placement density of 0.60. A margin of 0.1 ns and a density of 0.50 gave
  0.110 ns.
- Detailed routing took about 950 of the flow's 1,171 CPU seconds. Its first iteration
  ended with 1,565 violations, nearly all on Metal2 (444 spacing, 459 shorts and 450
  recheck markers), mostly in small cells with many inputs (a221oi, a22oi, nand4, o21ai),
  whose pins share Metal1 tracks and need the Metal2 tracks beside them. Metal2 is the only
  layer that reaches the pins, yet global routing with one adjustment of 0.3 on every layer
  put nearly every vertical run there (30% of its capacity against 0.74% on Metal4), and
  the detailed router added about 6,700 short wrong-way jogs. Metal2 now gets an
  adjustment of 0.8 in global routing and is kept vertical in detailed routing, and one
  site of padding beside each cell cuts pin access from about 100 to 20 CPU seconds a
  step. The first iteration now ends with about 900 violations and the third with none,
  and the flow takes 460 to 540 CPU seconds (commit 81d768b). Setup slack at slow fell
  from 0.153 to 0.073 ns, which moves with the timing repair after global routing from
  run to run (0.034 ns in a trial without the padding).
- The slow corner's setup slack of 0.063 ns (CI run on commit 61445a9) rested on one
  output delay of 1.6 ns for every output, while the ``word`` pins came straight from the
  GENERATE multiplexer and had only the half period from the falling edge. The pins
  now come from an output register on the rising edge, and each output has its own delay
  and reason in the constraints: 5.0 ns on ``word`` and ``rdata``, which leaves the
  integrator 5 ns of the period, and 1.6 ns kept on the code, trims and ``cal``. On
  commit 18801e1 (2 cores, 476 CPU s) setup slack is 0.383 ns at slow and 1.438 ns at
  fast, both on the path from the phase register to ``code[5]`` (Yosys merges the Gray
  code's top bit with the phase's), and hold slack is 0.073 ns at slow (``wdata[2]`` to
  the FREEZE register) and 0.117 ns at fast, with 5,608 cells. The hold figure at slow
  fell from 0.324 ns on an input path whose logic the change did not touch, and stays
  below the flow's 0.1 ns repair margin.

Model characterisation
----------------------

``model/blocks.py`` measures the model's parameters at a corner in six plain ngspice
decks (amplifier step and curve, amplifier noise, sampler thresholds, data-path walk,
edge-path walk, clock-path noise). The figures below are schematic runs made by
``python3 -m model.blocks``, the trials at tt on the circuits of commit ca42516, with
CPU seconds from the rusage of each deck on a machine shared with other runs.

- The first interpolator walk held each code for 4 ns with a 20 ps maximum step and had
  not finished after 6 CPU minutes. An 8 ns piece of it showed the cost: its operating
  point took 1,833 Newton iterations, and each iteration took about 12 ms for the two
  interpolators, two converters, four samplers and the bias on a loaded machine. The
  walk now holds each code for 2 ns, and every deck goes straight to source stepping
  for its operating point (gmin stepping failed there after about 4,000 iterations, and
  source stepping alone takes 134).
- With 2 ns a code, windows that opened at the ck_code edge left one window with a
  single edge of the old code, and the measurement stopped. A code moves the clk_d
  edges from a fixed delay after its load (0.85 ns at tt), while the edges drift through
  every position in the cycle during the walk, so some edge always lands near that
  boundary. The windows now start at the delay where the edges inside each window change
  least. A code's phase is its last edge that lies at least 0.25 ns before the next
  window, and an edge within 0.25 ns of either end of a window is held to the nearer of
  the two codes. Any edge differs from its code's phase by up to 8.8 ps on clk_d and
  8.9 ps on clk_e at tt, so the converters have not quite settled one period after a
  code step.
- The first step response carried a 1 GHz ripple of about 5% that the clock periods
  before the step could not cancel. With no input the samplers' decisions changed from
  cycle to cycle, and their kickback depends on the decision. A 4 mV preset step of EMF
  now holds every decision at 1 before the measured 2 mV step. The ripple left, about
  2.5% of the step, scales with the signal (the samplers' input load changes over the
  clock period), so it stays in ``amp_step``.
- A single ramp put the static curve 30 mV of output off at zero input, because the
  amplifier's 111 ps delay lags a 33 mV/ns ramp. The curve is the mean of a rising and a
  falling 12 ns ramp. The offset loop's filter moves 2.9 mV over the two ramps.
- The clock-path noise deck first gave no noise, because its input source had no AC
  value and ngspice aborted the analysis while still exiting with 0. The deck runner
  fails on an aborted analysis and on a missing figure.
- A corner took 676 CPU seconds, 540 of them in a walk that carried both clock paths.
  The walk now carries the data path alone (interpolator, converter, and a sampler and
  four pin inverters on clk_d and clk_db). The edge interpolator sees the data
  interpolator's inputs a quarter period later, so its phase at code n is taken as the
  data path's at code n + 16. A second deck walks the edge path alone through codes 4,
  12, ..., 60, each one step after the code below it, and the difference it finds at
  those codes (-1.9 to 0.5 ps at tt) is interpolated between them. The clocks, code
  pins, ck_code and reset are B sources on PWL corners, which set no breakpoints, and
  the walks and the amplifier deck run at reltol 2e-3. The walk starts at 10 ns instead
  of 24 ns, because clk_d has been within 0.3 ps of its final phase since 5 ns.

  .. list-table::
     :header-rows: 1

     * - Walk at tt
       - Time points
       - Newton iterations
       - CPU s
       - clk_d phase against the reference, mean and worst code less the mean (ps)
     * - Both paths, pulse sources, reltol 1e-3, 50 ps step, from 24 ns (before)
       - 9,066
       - not recorded
       - 540
       - 2.9, 4.4
     * - Both paths, B sources, reltol 2e-3, 50 ps step, from 10 ns
       - 2,917
       - 18,690
       - 230
       - 8.8, 4.1
     * - Data path with the edge interpolator on its inputs, same settings
       - 2,865
       - 15,967
       - 163
       - 9.1, 4.0
     * - Data path alone, same settings
       - 2,852
       - 15,865
       - 96
       - 9.1, 3.7
     * - Data path alone, reltol 1e-3, 50 ps step
       - 4,049
       - 20,848
       - 121
       - 6.3, 4.4
     * - Data path alone, reltol 2e-3, 25 ps step (kept)
       - 5,662
       - 23,533
       - 120
       - 3.1, 1.1
     * - Both paths, reltol 2e-3, 25 ps step
       - 5,672
       - 26,298
       - 304
       - 2.9, 1.5
     * - Data path alone, reltol 1e-3, 10 ps step (reference)
       - 14,108
       - 50,201
       - 261
       -
     * - Edge path alone, 8 codes, reltol 2e-3, 25 ps step (kept)
       - 1,812
       - 7,551
       - 34
       -

  Without breakpoints the maximum step sets nearly every time point. At 50 ps single
  codes moved by up to 4 ps and the INL by 0.8 deg from one setting to the next, and
  the table before scattered as much against the reference. At 25 ps the data path
  alone stays within 2.2 ps of the walk with both paths at every code (0.2 ps on
  average), so leaving the edge path out of the walk moves the table by less than the
  step does. Against that walk with both paths, ``pi_edge_offset_ps`` from the two
  kept decks differs by 1.5 ps or less at 58 of 64 codes and by 5.0 ps at the worst
  (code 47).
- Against ``model/params_tt.json`` of commit 5026764 (the decks before, same circuits),
  the kept decks give a phase table 0.2 ps later on average and within 4.3 ps at every
  code, an INL of 3.66 deg against 3.82, edge offsets within 4.7 ps, ``clk_d_to_db_ps``
  within 0.1 ps, thresholds within 0.06 mV and the amplifier step within 1.3%. The
  phase table misses the 2 ps it was to hold against that table, whose own scatter
  against the reference is as large (4.4 ps).
- The amplifier deck with B-source sampler clocks and reltol 2e-3 took 51 CPU seconds
  instead of 72 with a 10 ps maximum step, and 32 with 20 ps (kept), where the step
  still set nearly every time point. Against the deck before, its step differs by at
  most 1.3% of the final value (0.2% at 10 ps), the 50% delay by 0.7 ps and the static
  curve by 1.1 mV. The sampler bisection now takes 10 steps (0.24 mV) with a 10 ps
  maximum step, in 29 seconds instead of 57, and the thresholds moved by 0.06 mV (half
  the old last step). Each step repeats the operating point, which costs about as much
  as its 1.6 ns transient. A 5 ps step or reltol 2e-3 there gave the same thresholds.
- After the code register clock gained its delay (commit fffd5ef), the window delay
  of the walk came to 1.98 ns at slow, at the end of the 0 to 2 ns that the search
  tried. Windows a dwell apart look alike to the search, so a delay past one dwell
  would have put each code's edges under the next code with no error. The search now
  takes its run of good offsets round the circle and places the delay between 0.6 and
  2.6 ns, and the walk fails when its first or last code step vanishes, as it does
  with windows a dwell off.
- The decks as kept, on the circuits of commit b94abff at each corner (schematic), took
  the CPU seconds below, one run each. The walks' Newton iterations at tt were within 2%
  of those of the trials, which took 120 and 34 seconds for them, so the load of the
  machine moves these figures by up to 70%. Nothing failed to converge at slow or fast.

  .. list-table::
     :header-rows: 1

     * - Deck
       - tt
       - slow
       - fast
     * - Data-path walk (``pi.sp``), Newton iterations
       - 23,921
       - 23,116
       - 25,354
     * - Data-path walk (``pi.sp``)
       - 189
       - 177
       - 185
     * - Edge-path walk (``pi_edge.sp``)
       - 59
       - 56
       - 67
     * - Amplifier step and curve (``amp.sp``)
       - 37
       - 35
       - 34
     * - Sampler thresholds (``sampler.sp``)
       - 36
       - 35
       - 31
     * - Amplifier and clock-path noise
       - 7
       - 6
       - 7
     * - Whole corner
       - 328
       - 309
       - 323

Two parameters are not measured by the model's own decks, and two leave a part out.
``sampler_sigma_mv`` and ``trimmed_sigma_mv`` are the sampler bench's mismatch sigmas at
each corner (see "Sampler timing in the model"), because a command bench runs once for
each sample and one characterisation holds no mismatch draw. ``noise_mv_rms`` (1.89 mV at
tt on the circuits of b94abff) covers the amplifier and the source resistors and leaves out the samplers' own noise.
``rj_ps_rms`` (0.56 ps there) is the noise of the data interpolator and the converter's
preamplifier at a crossing over the preamplifier's slope in the walk, and it leaves out
the CMOS stages after it.

The lane and the edge-vote runs characterised their corner again after the model bench
had done it, about 5 CPU minutes each time, and the planted amplifier fault ran the
interpolator walks again at every corner although it changes nothing that they simulate.
For a while each block deck was kept in ``build/deck_store`` under a digest of its own
lines and the subcircuits it instantiated, and a later deck with the same digest read back
the first one's log and files. That was wrong. The model bench at tt, slow and fast read
all six decks from the lane bench's folder and simulated 2 CPU seconds of its own, so the
CDR rows of a corner were judged on another bench's runs, and the kit's model files
entered the digest by path only, so a changed model could have read stale results. The
store is gone. ``benches/lane.py model`` and ``benches/lane.py`` are one script (the lane
goes on from where the model stops), and every run simulates its own decks in its own
folder and prints each deck's folder and CPU seconds. At tt (commit de844ec, extracted
amplifier, idle machine) the six decks took 216 CPU s (walk 109, edge walk 37, amplifier
33, sampler 23, noise 9, clock noise 5) and the whole model bench 239 CPU s.

Model
-----

The model in ``model/`` takes the channel from a scikit-rf vector fit of the line's S21
with its 419 ps high-frequency delay taken out, puts the delay back as a lossless line,
and runs PRBS7 through the fit, the amplifier's step response and its static curve. The
statistical eye, the half-word ``Slice`` and the bang-bang loop all use that one pulse.

- The first vector fit used 4,000 points and took 12 s of wall time and 45 CPU seconds,
  because numpy's BLAS spread it over every core. It now uses 1,000 points, and the model
  bench holds BLAS to one thread. The fit takes 0.6 s and stays within 0.002 dB of the
  line up to 40 GHz.
- Phase 0 of the eye was first put half a UI before the pulse's largest sample. A flat
  cursor has its largest sample at its first point, so a known one-cursor pulse came out
  with its bit split across the phase grid and the eye labelled with the wrong bit. Phase
  0 now lies half a UI before the centre of the one-UI window that holds the most pulse.
- The eye centre was first the phase of the least error rate. Without noise that rate is
  zero across the whole opening, and the centre fell on the opening's first phase. It is
  now the middle of the widest run of phases at the target rate.
- The measured static curve ripples by up to 4 mV where it limits, and the first check of
  a parameter file refused it as not rising. Only its ends and its slope at zero input
  are now held to rising.
- On a made-up corner with a three-pole amplifier the loop settled with its data
  samplers 0.15 UI before the eye centre, because a pulse with a long tail does not put
  its crossings half a UI from the centre. A lock window of 0.2 UI about the eye centre
  then never declared lock. Lock is now counted against the loop's own settled phase,
  and the error rate is still taken at the phases the loop visits.
- The first loop summed the votes of each pair of half-words as they came, half a word
  away from the logic's word. It now pairs the previous word's last data and edge bits
  with data bit 0 and counts the word's own 15 pairs, as the register map states.
- ``Slice.half_word`` first took 0.6 ms on the loaded machine, mostly numpy call
  overhead. Nearest-picosecond pulse taps, a table of sampling offsets for each code and
  cached thresholds for each set of trims brought it to about 0.18 ms.

Crossed corners
---------------

These come from ``make corners`` (``corners/crossed.toml``), schematic runs at the
crossings of process, supply, temperature and passives that the locked corners leave
out. ``doc/corners.rst`` has the table.

- The amplifier's gain falls to 16.74 dB at sscold (ss, 1.14 V, -20 C) and 15.43 dB at
  ssbcs (ss with bcs rsil, 110 C), against 18 dB (la_ac, commit 5e94762). Each stage's
  gm tracks the bias core's gm to within 2%, but the core itself holds gm*Rs at 0.42 at
  tt, 0.41 to 0.43 at slow and fast, and 0.37 at sscold and ssbcs, where a square-law
  1:2 core gives 0.59. At a 1:2 ratio an error in the effective ratio moves gm*Rs 2.4
  times as much. The locked corners hide
  this, because the slow corner's wcs resistors and heat offset the slow process. A 1:4
  core with Rs lengthened to 167 um (same tt current) lifted sscold to 17.93 dB and
  ssbcs to 16.26 dB in a trial on la_ac, and gave 18.71 dB at slow, 18.92 dB at fast and
  21.26 dB at ffwcs. That is not enough at ssbcs, so the core was left as it was. The
  gain was later mended by more current in the amplifier alone (see "Amplifier gain at the
  slow crossings" below).
- The trim range is -53.8 / +53.0 mV at sscold against +-60 mV (sampler_codes, commit
  5e94762), and 61 to 73 mV at the other crossings. The StrongARM turns a microampere of
  DAC current into 0.94 mV at sscold, 1.09 mV at slow and 1.29 mV at ffhotlow, so the
  conversion follows temperature more than process. The DAC reference, iref less a copy
  of the constant-gm current, is 56.7 uA at sscold against 58.8 uA at slow because the
  constant-gm current rises at cold. The locked corners pair ss with heat and ff with
  cold, where the two effects cancel. A reference that rises at cold is needed.
- Operating-point decks at code 63 showed a second effect: the narrow, long DAC cells
  take 0.59 to 0.67 of the current through the wide, short diode at ss and 0.93 to 0.97
  at ff. A first repair, a long-channel copy of iref less a device at vcm_ref, raised the
  sscold reference by 25% but code 63 only to 59.9 mV, because the threshold grows less
  than the current. The reference is now a long-channel copy of iref (its ratio to the
  0.5 um diode rises at cold), less a device at vcm_ref and a narrow copy of iref, which
  both take more at ff and in the heat; the constant-gm copy is gone, so the range no
  longer follows rsil (commit 5b1de3c). sampler_codes gives -61.7 / +61.1 mV at sscold and
  at least +-60.9 mV at every locked and crossed corner, with the mean step between 1.94
  and 2.06 mV (1.70 to 2.31 before). The reference branch draws 89 to 120 uA (115 to 128
  before).
- Adding that one device to ``bias`` changed the mismatch draws of the later devices in
  the ``sampler`` bench. Its worst trimmed residual at tt went from 4.4 to 6.6 mV. The old
  circuit with an unconnected device in the new one's place gives the new untrimmed
  offsets sample for sample and a worst residual of 6.9 mV, so the change is in the
  samples, not the design.
  The new reference's two small devices scale every sampler's range together. Their
  mismatch was first in no bench; the ``sampler`` bench now reads the trim reach under
  mismatch (see "Trim reach under mismatch after the amplifier's bias change").
- Before commit 8acf45c, at sscold (ss, 1.14 V, -20 C) clk_d never started in either pi
  bench (pi and pi_step, commits b90082c and 842885e): clk_d sits at the supply and clk_db at ground from the first
  nanosecond. A 16 ns copy of the pi deck printing the converter's nodes showed the
  preamplifier swinging 200 mV and the coupled input 110 mV about the replica's 0.58 V,
  but the first inverter's output only 0.29 to 0.75 V. The second inverter cannot then
  pull its output against the half-strength aligners, which hold midp high and midn low.
  At ssbcs the same node swings 0.23 to 0.78 V and the paths toggle. At low supply and
  cold the slow inverters biased at their trip point have too little gain for the
  aligners. More gain before them was needed, and the repair is under "Interpolator and
  converter". At the other three crossings every interpolator row held on 842885e.
- The divider and demultiplexers keep their word order and every word at all four
  crossings, with at least 848 ps of setup and 1059 ps of hold slack on the load
  register (divider_states, commit d48a47d, no circuit change to clkdiv or demux14
  since).

Amplifier gain at the slow crossings
------------------------------------

The extracted amplifier gave 16.63 dB at slow_cold (ss, 1.14 V, -20 C, wcs passives) and
15.32 dB at slow_lowres (ss, 1.14 V, 110 C, bcs passives) against 18 dB. The operating
points below are schematic runs of the la_ac deck on commit a507d64.

- Each stage's gm*R follows the core's gm*Rs to about 1% at every corner, so the loss is in
  the core. gm*Rs of the diode device is 0.42 at tt, 0.41 at slow, 0.43 at fast and 0.37 at
  both crossings. Between slow and slow_lowres only the rsil spread changes (core Rs 1676
  against 1270 ohm), and the core current rises from 31.6 to 42.0 uA while I*Rs stays at
  54 mV. The core follows 1/Rs there, not the 1/Rs^2 of a square-law device, and the stages
  need about 56 uA of core current at slow_lowres for the gain they have at slow.
- At slow_lowres the tails sat at the edge of saturation (0.298 to 0.327 V against a
  saturation voltage of 0.300 V), and the mirror from the core delivered 3% less than at tt.
  Neither explains more than a fraction of a dB.
- Ideal cascodes that held the drains of the core devices at the diode voltages, NMOS and
  PMOS, lowered the two crossings by 0.3 dB, so channel-length modulation in the core is
  not the cause.
- Cores of other sizes were tried at an unchanged mirror: widths of 0.5 and 2.5 um,
  ratios of 1:4 and 1:8, and 0.3 um channels. The gain spread over the five corners stayed
  between 3.2 and 4.5 dB in every one.
- A servo of a replica of stage 2 (0.3 of its width and current) was tried, with a
  resistor network comparing its output step against a set multiple of its input step and a
  five-transistor OTA driving ibias_la. An NMOS-input OTA had no input range at 1.14 V and
  -20 C until the network was divided down to about 0.65 V. The replica pair runs at gm/Id
  of 9 to 13, so an 80 mV input step unbalanced it 2:1 and its large-signal gain did not
  follow the amplifier (21.6 dB at slow against 17.8 dB at slow_cold). A step small enough
  for the small-signal gain is only a few times the pair's mismatch offset, and the single
  OTA's loop gain left the replica's gain 4 to 15% off its set value. It was not pursued.
- The stages' gain rises quickly with current. 1.25 times the core current raised slow_cold
  by 2.8 dB and slow_lowres by 2.4 dB, and the bandwidth rose with it, because the negative
  Miller capacitors cancel more at the higher stage gain.

The amplifier now takes 1.4 times the core current (``xmo_la`` 14 um, commit 7a8a99b),
and the core and the other references are unchanged. The Miller capacitors had been sized
for the old stage gain and over-cancelled at the new one (margin 1.5 at tt before 3 dB of
peaking), so they are a fifth shorter, at 2.9 times Cgd. The drain wires are widened for
the new fast-corner tail currents. The common-mode replica's drain sits near 0.9 V while
the tails sit lower, so at 1.4 times the current vcm_ref fell 16 to 23 mV below the
outputs. ``xmrep`` is now 3.8 um (commit 1fe5b67), which puts vcm_ref within 1 mV of the
outputs at tt and fast and 2 to 8 mV below them at the slow corners. ``signoff run
signoff/la.toml`` on the extracted block (commit 1fe5b67) gives:

============================  =====  =====  =====  =========  ===========
Figure                        tt     slow   fast   slow_cold  slow_lowres
============================  =====  =====  =====  =========  ===========
Gain (dB)                     22.53  22.16  22.51  20.71      18.72
Bandwidth (GHz)               2.36   1.72   3.05   2.30       1.93
Peaking (dB)                  0.03   0.00   0.10   0.02       0.00
Miller margin at 3 dB         1.9    1.9    2.0    1.9        2.7
Miller margin at 1.5 dB       1.7    1.6    1.7    1.7        2.3
============================  =====  =====  =====  =========  ===========

The fix spends current and headroom rather than tracking the resistor.

- The gain spread was still 3.8 dB. ``make corners`` (la_ac, extracted amplifier with the
  schematic pad, bias and samplers, commit 1fe5b67) gave 20.71, 18.72, 21.51 and 25.91 dB
  at sscold, ssbcs, ffhotlow and ffwcs. The bias core's drain amplifier later moved these;
  "Crossed corners" gives the figures of the current circuit.
- The tails run below saturation at the slow corners (stage 1 at 0.26 V against a
  saturation voltage of 0.34 V at slow_lowres, 0.27 against 0.31 V at slow), so the
  amplifier's common-mode rejection is lower there.
- The outputs and vcm_ref sit 55 to 70 mV lower at tt, slow and fast. Through ``xmk_dac``
  the trim DAC current rises by 1.8 uA at tt, 1.1 uA at slow and 2.6 uA at fast.
  ``sampler_codes`` gives a trim range of -62.1 / +61.7 mV at tt, -62.2 / +61.8 mV at slow
  and -62.6 / +61.6 mV at fast, and -61.7 / +61.2 mV at slow and -20 C. At the crossings it
  is -61.7 / +61.1 mV at sscold and -60.7 / +60.5 mV at ssbcs. ssbcs moved to -20 C gives
  -60.0 / +59.4 mV, where commit a507d64 gave -60.0 / +59.5 mV, so that miss is older than
  this change.
- ``ibias_pi`` and ``ibias_c2c`` are unchanged, and ``pi_step`` gives the clock figures of
  commit a507d64 at tt, slow and fast (clk_d to clk_db 490.6 to 509.9 ps).
- ``la_offset`` gives a worst output offset of 4.9, 7.1 and 3.8 mV over 20 samples at tt,
  slow and fast.
- The amplifier draws about 0.9 mA more at tt (tails 0.85, 1.33 and 2.0 mA), about 0.5
  pJ/bit, estimated from the operating point and not from a lane run.

Sampler calibration switches and trim reach
-------------------------------------------

The trimmed residual was mostly the calibration path's own offset. The tail's turn-on
kicks both gates, and each path recharges them through its own switch pair, so the
pairs' mismatch gives the cal path and the data path different offsets. Trial runs of
the ``sampler`` bench at fast (20 samples, schematic, on a507d64 with the change in a
copy) showed it:

- With all four input switches free of mismatch (``mm_ok=0``) the residual fell from
  sigma 2.94 mV and worst 6.9 mV to sigma 0.85 mV and worst 3.1 mV, about the step's own
  share. The cal pair alone free gave sigma 1.98 mV, the data pair alone 2.02 mV. Turning
  mismatch off changes the draws of later devices, so these runs do not compare sample
  for sample.
- A 300 ohm ``rppd`` in series with each cal switch, to copy the amplifier's source
  resistance, gave sigma 2.77 mV and worst 6.9 mV. A PMOS shorting the two gates while
  cal is asserted gave 2.38 and 6.6 mV. Neither changes the switches' mismatch.
- Cal switches of 2u/0.26u with gate capacitors of about 3.9 fF gave sigma 1.75 mV and
  worst 4.9 mV, and 3u/0.39u with 3.1 fF gave 1.58 and 3.9 mV. The second was kept
  (commit 386938b). The data pair stays at 1u/0.13u because it loads the amplifier.

The smaller gate capacitors balance the cal switches' larger junctions, so the input
admittance at inp is unchanged (AC at tt: 11.57 against 11.53 fF in reset and 14.74
against 14.70 fF while evaluating, at 0.5 GHz). On 386938b ``la_ac`` gives 1.610, 2.253
and 2.995 GHz at slow, tt and fast against 1.610, 2.255 and 3.001 GHz on a507d64, and
``sampler_codes`` gives clk-to-q of 224, 314 and 162 ps with the clock load unchanged
(11.2 fF at tt). The trim range lost up to 0.5 mV at the thin corners, though. Codes 0
and 63 moved from -61.7 / +61.1 to -61.2 / +60.6 mV at slow and -20 C, and code 63 at
fast from 60.85 to 60.73 mV. The trim diodes were then narrowed from 0.87 to 0.86 um,
which raises the DAC gain by 1.2% (commit d7842cd). On d7842cd ``sampler_codes`` gives:

=====================  =======  =======  =========  ===============
Corner                 Code 0   Code 63  Mean step  Reach above 32
=====================  =======  =======  =========  ===============
tt                     -61.95   +61.58   1.96       60.91
slow                   -62.68   +62.44   1.99       62.01
fast                   -62.68   +61.71   1.97       61.16
slow at -20 C          -61.58   +60.97   1.95       60.67
=====================  =======  =======  =========  ===============

All in mV, schematic. The mean step is the span over 63 codes, and the reach above 32 is
code 63 less code 32. At the crossings of ``corners/crossed.toml`` on d7842cd, ssbcs
gives -61.83 / +61.58 mV and ffhotlow -65.49 / +65.00 mV, a mean step of 2.07 mV, over
the 2 mV LSB (the mean step reached 2.06 mV over the corners on 5b1de3c). At ss, 1.14 V
and -20 C with the bcs passives, which no corner file holds, code 63 gives 59.9 mV on
d7842cd and gave 59.5 mV on a507d64.

The ``sampler`` bench on d7842cd (deck of 8b694f3, schematic, amplifier extracted for
its common mode, 20 samples a corner) gives:

==============================  ======  ======  ======
Figure (mV)                     tt      slow    fast
==============================  ======  ======  ======
Trimmed offset, mean (signed)   -1.19   -0.83   -1.24
Trimmed offset, sigma           1.60    2.01    1.53
Trimmed offset, worst           4.4     4.4     4.1
Untrimmed offset, mean          0.47    0.57    0.24
Untrimmed offset, sigma         10.12   9.53    10.28
Untrimmed offset, worst         19.4    18.1    20.1
Trim reach below code 32, min   58.6    60.6    59.9
Trim reach above code 32, min   58.1    59.9    58.9
==============================  ======  ======  ======

The trimmed mean sits near minus half a step because the search keeps a bit while the
threshold is still below zero. The untrimmed offset is now bisected to 0.25 mV, so that
the reach can be taken from it. The reach is read in a window of 58 to 66 mV, so the
58.1 mV at tt means 58.1 mV or less.

The bench bisects codes 0 and 63 against the threshold at code 32, with the bias
block's DAC reference and each sampler's cells under mismatch. The reach spreads with a
sigma of about 2 mV, so 2 of 60 samples miss below code 32 and 6 above on d7842cd (4 and
9 with the 0.87 um diodes). At sscold (``corners/crossed.toml``, d7842cd, 20 samples) 3
and 1 missed (lowest 59.6 and 58.6 mV), and the trimmed offset had mean -0.59, sigma 2.17
and worst 4.6 mV, the untrimmed offset sigma 8.37 and worst 16.1 mV.

Reach-only trial decks at fast (20 samples, 386938b) split the spread. With the six
``*_dac`` devices of ``bias`` free of mismatch it was still 1.6 / 1.5 mV sigma (lowest
60.9 / 59.1 mV), and with the sampler's cells, diodes and injectors free it was 1.8 /
2.05 mV, with both ends moving together (lowest 61.1 / 58.9 mV). The reference's two
narrow devices and the sampler's 0.15 um cells both matter. The kit draws a width spread
of 4 nm for a whole multiplied device, 2.7% of a 0.15 um cell's current. The nominal
range cannot simply grow, because an LSB of at most 2 mV caps it at +-63 mV and the mean
step is already 1.95 to 1.99 mV. Making ``xmk_dac`` and ``xmn_dac`` four times as wide
and long, with nothing else changed, took code 63 to 57.6 mV at tt and 55.0 mV at slow
and -20 C (``sampler_codes``, trial on 970c308), so the reference must be set again
with them. Later runs (next sections) showed that the spread comes mostly through the
reference from the bias core and the iref diode, so wider and longer DAC devices alone
cannot close the rows ``trim_reach_low`` and ``trim_reach_high``.

The planted fault ``sampler_trim_bits_swapped`` crosses trim bits 4 and 5 at the
steering switches. In patched copies of 386938b and d7842cd, ``sampler_codes`` at tt
gives code 31 at +28.4 and +28.6 mV against -1.3 mV without the patch, so
``trim_code31`` fails. Codes 0 and 63 do not move. Signoff's own fault run of the row on
a copy of c5838bd gave 27.8 to 28.4 mV at tt, slow and fast.

The ``sampler`` bench took 246, 183 and 228 CPU s for 20 samples at tt, slow and fast on
d7842cd, and ``sampler_codes`` in the fault run 59, 72 and 66 CPU s (sums of ngspice's
own times, on a machine shared with other runs). In one profiled sample at fast the two
reach bisections and the two added untrimmed steps took 3.2 s of 12.9 s.

Sampler timing in the model
---------------------------

The StrongARM decides some picoseconds after its clock crosses half the supply. The model
first had every sampler decide at the crossing, so the loop trained on it put the edge
clock on the model's crossings, and in the transistor lane at the trained code 97 to 99%
of the Alexander votes said late while clk_d sat 0.005 to 0.013 UI after the transistor
eye centre (lane, schematic, before commit 4df54fd).

- The model's sampler deck now carries a fifth sampler at trim code 32. Its input is a
  differential ramp from -L to +L through 300 ohm a side at the amplifier's common mode,
  at the model's own median PRBS7 crossing slope at the sampler input (1.48, 1.13 and
  1.81 mV/ps with L of 182, 184 and 201 mV at tt, slow and fast). The ramp's crossing is
  bisected against the clock's second rising crossing in the same ten runs as the
  thresholds, and the aperture delay runs from the clock crossing to the instant at which
  the ramp passes the code's own threshold. The ramp was first timed at its source, ahead
  of the resistors, and is now timed at the sampler pins (see "Sampler aperture at the
  pins"). The fifth sampler costs the deck about 4 CPU
  seconds. A 2 ps time-step limit in place of 10 ps moved the delay by 0.35 ps at tt.
- ``Slice`` adds the delay to every sampling instant, data and edge alike, so the loop
  trains the edge clock one aperture delay before the model's crossings and the data
  clock one aperture delay before the eye centre.
- The lane reads each sampler's output just before its clock's next rising crossing,
  forms the Alexander votes, and takes for each vote the zero crossing of the sampler
  input nearest the edge clock. The implied decision delay is the delay that leaves the
  fewest votes on the wrong side. When one sign holds more than 95% of the votes it is
  bounded on one side only, and only the bound is printed. On the behavioural stand-ins,
  whose samplers decide at the clock crossing, the lane at code 19 gives 19% late votes
  and an implied delay of 1.6 ps.

Lane at the trained code and trims, schematic with the extracted amplifier, commit 7b31218
(model figures from the same runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Trained code (trims all 31)
     - 57
     - 16
     - 4
   * - Model aperture delay (ps)
     - 13.99
     - 12.39
     - 9.72
   * - Late share of the votes (163 votes)
     - 0.423
     - 0.988
     - 0.945
   * - Implied decision delay (ps)
     - 13.27
     - at least 17.74
     - 7.96
   * - Implied less model (ps)
     - -0.72
     - (bound only)
     - -1.76
   * - clk_d against the eye centre (UI)
     - -0.033
     - -0.013
     - -0.005
   * - Decision instant against the eye centre (UI)
     - -0.005
     - +0.012
     - +0.014

At slow the votes still lean late and the model's 12.4 ps lies at least 5.3 ps under what
they imply. Two trials (not committed) did not find the cause. A clock from the slice's
own converter, driven by a 1 GHz sine at the interpolator's output swing, with a sampler
and four pin inverters on each output as in the slice, gave 14.0 ps at slow but 11.3 ps at
tt, where the votes agree with the deck's 14.0 ps. The model's mean PRBS7 edge in place of
the linear ramp gave 10.9 ps at slow. The delay moved by 12 ps when only the deck's bench
clock edge was slowed from 35 to 100 ps, with the clock's 20 to 80% rise nearly unchanged,
so the delay follows the foot of the clock edge rather than its mid-point. The lane's
clock and data crossings are interpolated between points up to 25 ps apart, which may
account for part of it.

The model's residual offset after calibration was half a trim step (0.98 mV) and its
untrimmed sampler sigma 9 mV. Both are now the sampler bench's sigmas over 20 fixed-seed
samples on the schematic, in one table in ``model/blocks.py``: trimmed 2.48, 2.51 and
2.94 mV at tt, slow and fast (commit 7b4ccad), untrimmed 10.2, 9.61 and 10.5 mV (the same
bench run again on a507d64, whose sampler, bias and bench are those of 7b4ccad and which
gave the same trimmed figures). The error rates of the loop are taken at plus and minus
the trimmed sigma.

Code steps and clock-path bench time
------------------------------------

``benches/code_steps.sp`` (``make code_steps``, outside CI) drives both interpolators,
both converters, the divider, the four samplers and demultiplexers and the dummy loads as
the slice does, with bias from ``bias``. The code pins are sources. They step in Gray order
from code 0 up through 63 and round to 0, then down through 63 to 0, 128 steps, with a
fixed skew on each pin of up to 100 ps for the logic's flops and routing. The registers
load on clk500, the divider's fastest output, because clk125 would need 1 us of simulated
time, about 85 CPU minutes a corner. On clk500 a step lands every second clk_d cycle instead of every eighth. The deck
leaves out the logic itself, the amplifier (the samplers see a steady input), mismatch
and supply noise. The post step prints the largest change of phase of clk_d and clk_e in
one cycle, the clk_d edges in every clk125 and clk500 period, and the span and return of
the clk_d phase over the run. Its rows are in ``benches/code_steps.toml``.

Schematic runs of commit 6dee89f (circuits of commit 8acf45c):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Largest clk_d step in one cycle (deg)
     - 7.55
     - 7.66
     - 9.08
   * - Largest clk_e step in one cycle (deg)
     - 6.03
     - 9.27
     - 10.60
   * - clk_d edges in every clk125 period
     - 8
     - 8
     - 8
   * - clk_d edges in every clk500 period
     - 2
     - 2
     - 2
   * - clk_d phase span over the run (deg)
     - 360.99
     - 360.47
     - 360.39
   * - clk_d phase at the end against the start (deg)
     - 0.33
     - 0.88
     - 0.18
   * - clk_d to clk_db (ps)
     - 482.9 to 516.2
     - 489.2 to 508.0
     - 493.6 to 507.8
   * - clk_d to clk_e (ps)
     - 234.9 to 264.1
     - 244.1 to 256.8
     - 244.2 to 257.3
   * - Worst duty error (%)
     - 1.10
     - 1.46
     - 1.68
   * - CPU s
     - 1339
     - 1178
     - 1444

Every row of the deck holds (at most two codes in one cycle, exactly 8 and 2 edges, a
whole turn within one code). The committed configuration, run by signoff from the
worktree at tt on commit f82964d, gave the same figures in 1502 CPU s. A trial at sscold
(ss, 1.14 V, -20 C, wcs, the deck of commit f82964d with the corners of
``corners/crossed.toml``) also met every row of the deck: 7.11 and 8.55 deg for clk_d and
clk_e, exactly 8 and 2 edges, a span of 360.92 deg and a return of 1.08 deg, in 1966 CPU s.
There the worst duty error was 2.15% and clk_d to clk_db 482.0 to 519.5 ps, with a step
every 2 ns. No edge was lost or added in any of the 384 steps. The
largest steps come at fast between codes 7 and 8, 23 and 24, 39 and 40, and 55 and 56,
where the walk's own steps are largest (10.5 deg at fast), so they are the
interpolator's nonlinearity rather than a glitch. A code reaches
clk_d about 2.1 to 2.2 ns after its load edge. The spacing figures are wider than in
``pi_step``, which steps three codes down. Here every code is stepped both ways, and a
step that lands in the clk_d to clk_db half period lengthens it on the way up, as in the
walk (515.4 ps at tt), and shortens it on the way down. They are not rows of this deck,
and the rows on spacing are judged in ``pi_step`` and the walk.

- The code-step deck first needed the load times of clk500. Its first rising edge after
  the reset release comes at 8.27, 8.61 and 9.04 ns at tt, slow and fast (one clk_d cycle
  later at fast), and the registers' own clock rises 0.56, 0.78 and 0.42 ns after it.
  The pins change at one time for all three corners, 0.7 ns before 8.75 ns + 2 ns a step,
  which leaves at least 0.5 ns of setup and hold at each. The post step counts only the
  loads after the reset release, because the divider gives one clk500 edge before it.
- Three ways of cutting the CPU of ``pi`` and ``pi_step`` were tried at tt
  (``doc/attempts/pi_bench_time_1.rst`` to ``_3``). Nearly all of the time is device
  evaluation at 54 time points a nanosecond, so only a shorter deck or a longer step can
  save it. The walk on clk500 halved the walk's cost but gave no settled edge for every
  code (codes up to 5.5 deg off the clk250 walk). ``pi_step`` on clk250 saved 27% but
  moved the lowest clk_d to clk_e by 2.3 ps, because clk250 rises 20 ps later after
  clk_d than clk125 does. A 30 ps maximum step with trtol at 1 cost more than the 20 ps
  step. In the same session the two decks took 406 + 162 CPU s at tt, 340 + 152 at slow
  (196 more for ``pi_step`` at -20 C) and 425 + 213 at fast.
- A step that moves its current over more than a period would put at most about half of
  it in the clk_d to clk_db half period wherever it lands. An RC of about 2 ns on every
  steering driver output met sscold (490.4 ps against 485.7), but the walk no longer saw
  settled codes (smallest step 1.11 deg against 3.90 at tt) and still missed 510 ps at
  tt. About 1 ns let the walk settle but left sscold at 486.4 ps, and a shorter register
  clock delay moved the miss from tt to slow (484.4 ps). None was kept
  (``doc/attempts/crossed_pi_spacing_1.rst`` to ``_3``).

Trim reach under mismatch after the amplifier's bias change
-----------------------------------------------------------

On commit 413d7f5 (the amplifier's new bias) the circuit of d7842cd gives a trim range of
-62.20 / +61.83 mV at tt and -64.88 / +64.27 mV at tt and -20 C (``sampler_codes``,
schematic), with clk-to-q of 234.7 ps and a clock load of 11.15 fF. The ``sampler`` bench
(20 samples a corner, schematic) gives:

==============================  ======  ======  ======
Figure (mV)                     tt      slow    fast
==============================  ======  ======  ======
Trim reach below code 32, min   58.6    59.9    58.4
Trim reach above code 32, min   58.1    59.6    58.1
Reach sigma below code 32       2.0     1.9     1.9
Reach sigma above code 32       1.9     1.7     2.1
Trimmed offset, worst           4.9     5.4     5.1
==============================  ======  ======  ======

3 of 60 samples miss below code 32 and 5 above. The reach is read in a 58 to 66 mV window,
so 58.1 means 58.1 mV or less.

A DC deck split the spread by source. It holds the pair drains at 0.7 V, sets codes 0, 32
and 63, and reads the difference of the two injector currents, with the bias block and
one sampler's trim DAC under mismatch at tt (60 seeds a group, 100 for all, schematic).
The current spreads more than the threshold, which grows less than the current.

=========================================  ===========  ===========
Mismatch only in                           Below 32     Above 32
=========================================  ===========  ===========
Cells ``xu0``-``xu5``                      2.25%        1.20%
Trim diodes and injectors                  0.91%        0.72%
``xmk_dac`` and ``xmn_dac``                0.89%        0.89%
``xmd_dac``                                1.62%        1.62%
``xmr_dac``, ``xmp_dac``, ``xmo_dac``      0.85%        0.85%
iref diode ``xmr``                         1.60%        1.60%
Rest of the bias block                     2.15%        2.15%
Every device                               4.43%        3.71%
=========================================  ===========  ===========

Relative sigma of the reach current. The rest of the bias block acts mainly through the
constant-gm core's short devices (``xmn1`` 1.30%, ``xmn2`` 0.97% alone), whose current
moves ``vcm_ref`` and so the current ``xmk_dac`` takes out. The kit draws one width error
for a whole multiplied device, so the 32-unit cell has the 2.7% width spread of a single
0.15 um device.

The ``sampler`` bench on trial copies confirmed it at tt. With every trim DAC device in the
sampler and the six ``*_dac`` devices free of mismatch, the reach still had a sigma of
1.34 / 1.32 mV and a lowest of 59.9 / 58.1 mV (1.55 / 1.54 mV and 59.4 / 58.1 mV at fast,
0.83 / 0.72 mV and 61.4 / 60.1 mV at slow).
With the whole bias block free of mismatch as well it had a sigma of 0.30 / 0.34 mV and a
lowest of 62.4 / 60.9 mV. Larger DAC devices alone cannot bring the rows in, because the
reference copies the core's and the iref diode's mismatch into every sampler's range.

Larger DAC devices also move the range across the corners. The cells' share of the
``xmd_dac`` current at each corner comes from the difference between the long, narrow
cells and the short, wide diode, so cells of the same W/L at twice the width and length
(0.3u/12u) take more at ss and less at ff. With a shorter diode (1.48u/0.37u), a longer
``xmk_dac`` (0.3u/4.8u), ``xmn_dac`` at 0.3u/1u and ``xmo_dac`` at 1.47u, fitted on the DC
deck at the four corners, ``sampler_codes`` gave -61.95 / +61.95 mV at tt, -60.49 / +60.73
mV at slow, -61.83 / +60.97 mV at fast and -63.54 / +63.29 mV at slow and -20 C, a mean
step of 2.01 mV there (trial on 413d7f5). Clk-to-q was 235.0 ps at tt against 234.7 ps
before (327.3 ps at slow and 171.5 ps at fast, where the unchanged circuit was not run),
and the clock load stayed at 11.15 fF. The cells sit behind the trim diodes, and only the
unchanged injectors load the StrongARM's nodes. At tt the reach
sigma was 1.75 / 2.0 mV, lowest 59.9 / 59.1 mV, and at fast 1.93 / 2.16 mV, lowest 59.1 /
58.1 mV. The trial was not kept.

The records are ``doc/attempts/trim_reach_1.rst`` to ``_3.rst``, and both rows carry
``out_of_reach``. On the DC deck, ``xmk_dac`` removed (``xmo_dac`` at m=14 for the same tt
current) leaves no spread from the rest of the bias block (0.00% against 2.20% over 40
seeds), but the reach current then moves by -4% at slow, +6% at fast and -4% at slow and
-20 C against the present reference, so the corners would need another compensation. The
iref diode's 1.6% would still need a larger diode for the copy. Neither was tried in the
benches.

The planted fault ``sampler_trim_bits_swapped`` still applies to the unchanged
``circuits/sampler.sp``. In a patched copy of 413d7f5, ``sampler_codes`` at tt gives code
31 at +28.4 mV and code 32 at -29.1 mV, so ``trim_code31`` fails, while codes 0 and 63 keep
-62.2 / +61.8 mV.

The benches were not changed. On 413d7f5 and the trial copies the ``sampler`` bench took
214 to 268 CPU s for 20 samples at tt, slow and fast, and ``sampler_codes`` 77 to 90 CPU s for
each of its two runs (the corner, and the corner at -20 C for the cold rows), summed from
ngspice's own times on a shared machine.

Sampler aperture at the pins
----------------------------

At slow the lane's votes at the trained code split again on commit 1c38d98 (amplifier at
1.4 times its old bias, larger cal switches), 77.3% late, and imply 24.08 ps against the
model's 19.00 ps. The waveforms of that lane run (schematic, extracted amplifier) were
read again before any deck was changed:

- The data edge at the sampler input crosses at a median 1.81 mV/ps at slow against the
  ramp's 1.824 mV/ps, at 0.875 V of common mode against the deck's 0.877 V.
- The lane's points are 25 ps apart. The same votes read on a cubic spline at 1 ps imply
  24.50 ps, so the resolution moves the figure by 0.4 ps only.
- Rising and falling transitions alone imply 25.08 and 23.43 ps at slow, so no sampler
  offset is behind it.
- The clock at the sampler pins rises from 10% to its crossing in 29.4, 37.2 and 25.4 ps
  at tt, slow and fast in the lane and in 25.6, 34.4 and 20.2 ps in the deck.

Two clocks shaped as the slice drives them (trial decks, not committed, recorded in
``doc/attempts/lane_decision_delay_3.rst``) matched the lane's pin edge within 3 ps but
lowered the delay at tt to 14.07 and 11.21 ps and left slow at 18.50 and 18.30 ps.

The fault was in the deck's reference. The model's edges are those at the sampler pins
(the amplifier deck probes sin_p and sin_n under four clocked samplers), and the lane
times every crossing there too, but the aperture was taken from the ramp's source ahead of
the 300 ohm resistors. The ramp reaches the pins 2.81, 3.08 and 2.67 ps later at tt, slow
and fast. The deck's last bisection run now measures that lag and the aperture includes it.
The sampler deck alone, on the circuits of commit 3aca279 with the common mode, slope and
level of the lane runs on 1c38d98, gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Aperture delay, source ahead of the resistors (ps)
     - 17.08
     - 19.01
     - 12.49
   * - Aperture delay at the pins (ps)
     - 19.89
     - 22.10
     - 15.16
   * - Implied by the votes on 1c38d98 (ps)
     - 17.28
     - 24.08
     - 11.77
   * - Implied less model (ps)
     - -2.61
     - +1.98
     - -3.39
   * - Sampler deck (CPU s)
     - 34.2
     - 30.3
     - 32.8

The model bench run by signoff at slow on commit 3aca279 (extracted amplifier) gives
22.09 ps, with the sampler deck at 22.4 CPU s. These rows compare the new deck with the old lane. The model now trains its loop on the
later delay, so the lane has to be run on the new commit before the row counts.

The lane on commit e0cd648 (``signoff sim`` at tt, slow and fast, schematic with the
extracted amplifier) trained codes 56, 15 and 3 and met both own rows. clk_d sat -0.045,
-0.038 and -0.016 UI from the transistor eye centre, 21%, 77% and 58% of the 163 votes
said late, and the implied delays of 18.47, 24.08 and 11.77 ps lie -1.43, +1.99 and -3.32
ps from the model's 19.90, 22.09 and 15.09 ps. The tt and fast figures sit within 0.6 and
0.7 of their limits (0.05 UI and 4 ps), so a change to the sampler or its clock must run
the lane at every corner again.

Bring-up firmware and bathtub
-----------------------------

The bringup bench (``signoff sim signoff/garvo.toml bringup --corner tt`` on commit 2c0249d,
RTL in Icarus around the model) met its rows, and these are the points that did not go as
first expected.

- With the far end off, the dead-input run never set NO_TRANSITIONS. The calibrated samplers
  follow the amplifier's noise, so the data carries transitions, and the loop simply never
  locks. A lock time-out alone would have reported a slow loop. The firmware therefore reads
  the checker at the lock time-out and calls the input dead when at least a quarter of the
  bits are in error. The run counted 50814 errors in 98304 bits with the far end off
  against 2658 in 98304 at +5000 ppm, where the loop slips but the data is PRBS7.
- The bathtub walls are much steeper than one code. Between the last error-free code and
  the first closed one the rate jumps from below 1e-4 (no error in 10176 bits) to about
  0.27, so each edge of the bathtub is known only to within the code step around it. The
  width row allows two code steps for this reason, and the interpolator's uneven steps
  (10.6 to 21.1 ps over the sweep in the model's parameters, against the nominal 15.6 ps)
  enter the same budget, as the bathtub counts 1/32 UI a code.
  The run gave 0.928 UI against 0.938 UI for the statistical eye at 1e-3.
- The first known-answer log for the width test closed its left edge with 30 checker
  errors in 10176 bits. The checker counts each bit error three times, so that is a bit
  error rate of 0.98e-3 and the point was open at 1e-3. The case now has 60 errors.

Bathtub at a frequency offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tool froze the loop once for the whole sweep of 65 codes, about 730,000 bits in
the bench, over which a far end at 1 ppm moves the eye by 0.73 UI. The bathtub then held
only a few tenths of a ppm from the near end's frequency, and nothing in the tool could
tell. Each code now has a frozen interval of its own, the loop follows the far end between
them, and the tool sums the loop's movement and refuses the sweep with status 12 beyond
half a code an interval (Logic registers, Bring-up sweep). A probe with the loop tracking
comes first and refuses a large offset before the sweep.

The figures below are from ``signoff sim signoff/garvo.toml bringup --corner tt`` on
commit 31f2dc7 (RTL in Icarus around the model at the committed typical-corner parameters,
10000 bits a code).

.. list-table::
   :header-rows: 1

   * - Far end
     - Exit status
     - Bathtub at 1e-3 (UI)
     - Width error (UI)
     - Drift (codes a point)
     - Drift (ppm)
     - Probe (ppm)
   * - 0 ppm
     - 0
     - 0.9079
     - +0.0057
     - 0.000
     - 0.00
     - -3.01
   * - +0.1 ppm
     - 0
     - 0.9225
     - +0.0204
     - -0.046
     - +0.13
     - -3.01
   * - +1 ppm
     - 0
     - 0.9234
     - +0.0213
     - -0.369
     - +1.01
     - -3.01
   * - +100 ppm
     - 12
     -
     -
     -
     -
     - +102.48

The statistical eye is 0.9021 UI wide at 1e-3 in every run. The probe reads 1 code in about
10,400 bits at the three lower offsets, which is its dither and not a drift. The sweep's own
sum carries at most about 2 codes of dither in 740,000 bits, or 0.08 ppm.

- A scratch run of the bringup testbench with four more offsets on commit 55285c2 (RTL in
  Icarus around the model, outside the configuration's benches) gave status 0 at -1 ppm
  with a width error of -0.0204 UI and +0.369 codes a point (-1.01 ppm). At +2 ppm it
  stopped with status 12 after 15 points at -0.80 codes a point (+2.15 ppm), and at +300
  and -300 ppm the probe read +298.4 and -301.4 ppm and refused before the first point.
- The first trial of the relocked sweep counted each point from the code read at its
  freeze. At 0 ppm its width error was -0.036 UI, against -0.003 UI for the frozen sweep on
  eeac189, because that code carries the loop's dither of about one code and so moved every
  point on its own. The offsets now count from a mean of the loop's recent codes, and the
  fraction that the whole code leaves out enters the edges as the point's phase. That trial
  ran the bench on eeac189 with the change not yet committed.
- A resumed loop settles on the nearer of two eyes 32 codes apart. In a scratch cocotb run
  on eeac189 (RTL around the model, outside the benches) a loop at +300 ppm frozen for 129
  word clocks, 19.8 codes of drift, moved +7 codes in the next 12 reads on its way to +12
  instead of -20, and the run at -300 ppm did the mirror image. A frozen interval of 2048
  bits drifts 20 codes at 300 ppm, so its movement would have been read the wrong way. The
  probe therefore runs with the loop tracking, where reads three word clocks apart see at
  most about 1.2 codes of movement each.
- In the same scratch run LOCK came 513 word clocks after CDR_ENABLE at 0, +1, +100, +300
  and -300 ppm. SETTLED came at the same time at +100 ppm with INTEGRAL at -16, against the
  -52 that 100 ppm needs at 1.9 ppm a step, and INTEGRAL was still at -44 some 2,300 word
  clocks later. At +300 ppm SETTLED came at 1029 word clocks with about -74 of -157. A balanced
  window may sum to 63 in 256 words, so the proportional path can still carry 0.25 x 0.4 =
  0.1 code a word, about 195 ppm, and SETTLED shows the integral near the offset only to
  within that. The bring-up code reads neither SETTLED nor INTEGRAL.
- A register read of two word clocks in the bringup testbench, against three in the
  harness, cut the normal run from 50,621 to 49,119 word clocks, because the counting
  windows set the run's length. It was not kept.
- One access costs about 3 ms of wall time in the bench, and the slowest reply of a run was
  3.2 to 13.9 ms in the run above and 18.8 ms in a trial. The shim's reply deadline is
  500 ms, and the firmware test's silent bus ends the tool in 0.52 s.
- The bench took 164.1 CPU s on 31f2dc7 against 64.6 CPU s on eeac189, on this machine
  while it ran other work. By their word clocks the two sweeps at +0.1 and +1 ppm take about
  48 CPU s each, the refusal at +100 ppm about 3 s, and the normal run's own intervals about
  5 s more than the single frozen sweep.

Jitter tolerance sweep
----------------------

The model bench now finds, at 0.1, 0.3, 1, 3 and 10 MHz, the largest sinusoidal jitter
that keeps the estimated rate at or below 1e-12 at +300 and -300 ppm. The loop locks once
at each offset without jitter, its slice and filter are copied for every amplitude, and
the jitter starts at the next sample with the far end's phase held. Every amplitude runs
2500 word clocks, two periods at 0.1 MHz, and the bisection takes 7 steps below an 8 UIpp
bound (0.0625 UIpp). The logic bench runs the same search on the RTL at +300 ppm in 6
steps (0.125 UIpp), locking from reset before each amplitude and counting checker errors
and slips in 2500 word clocks.

The figures below come from ``signoff sim signoff/garvo.toml model`` at tt on commit
88b91d0 and at slow and fast on commit 83e3f83 (model on schematic blocks with the extracted
amplifier), and from ``signoff sim signoff/garvo.toml logic --corner tt`` on commits 88b91d0
and 1da021f, which gave the same figures (RTL in Icarus around the model of
``model/params_tt.json``). ``doc/jtol_tt.png`` is drawn
by ``benches/plot_jtol.py`` from the tt run's ``jtol.json``.

.. list-table:: Tolerated sinusoidal jitter (UIpp)
   :header-rows: 1

   * - Frequency
     - Model tt
     - Model slow
     - Model fast
     - RTL tt
   * - 0.1 MHz
     - 5.625
     - 5.625
     - 5.5625
     - 5.0
   * - 0.3 MHz
     - 2.125
     - 2.125
     - 2.125
     - 2.0
   * - 1 MHz
     - 0.9375
     - 0.9375
     - 0.875
     - 0.875
   * - 3 MHz
     - 0.625
     - 0.625
     - 0.625
     - 0.625
   * - 10 MHz
     - 0.625
     - 0.5
     - 0.625
     - 0.5

The RTL figures rest on no error and no slip in 39984 checked bits at each passing
amplitude, so they bound no rate below about 2.5e-5. The sweep costs 23.6, 27.2 and 24.2
CPU s at tt, slow and fast on the model bench, and the RTL sweep adds 37 to 48 CPU s to
the logic bench (65.3 and 76.4 against 28.1 CPU s on the same machine under other load).

- The tolerated amplitude depends on the noise draw by about one step. At 1 MHz and tt,
  0.9375 UIpp gives a worst rate of 1e-45 with the sweep's seed and 1e-8.9 with the next
  seed, while 0.875 UIpp stays below 1e-115 with both (``jittered_rate`` on the committed
  typical-corner parameters, 2500 and 6000 word clocks alike). The figure is therefore read
  as about 0.9 UIpp, not as a margin of 0.06 UIpp over 0.875.
- A check in the lock step that stopped the bench when the loop had not locked would have
  crashed the model bench under a fault that breaks the loop, so no row would have told
  which figure moved. The check was dropped. A loop that has not locked wanders through the
  crossings, so every amplitude fails on its rate and the figure is 0.
- Under the planted vote-sign fault the first RTL sweep waited 2048 word clocks for LOCK
  before each of its 35 runs (about 50 CPU s). The sweep now ends at the first run that
  does not lock, writes 0 for every frequency not yet found and fails its check, which
  costs 14.6 CPU s under the fault.
- The model loop runs about 4000 word clocks a second in one thread, so a sweep locked
  under jitter at every amplitude, as ``characterise_loop`` does, would have cost about
  twice the 24 to 27 CPU s that the copied lock costs. The slice was not vectorised.

Noise and jitter budget in the model
------------------------------------

The model used to carry two random sources, the amplifier's output noise and the jitter
of the data interpolator and the converter's preamplifier. It now names every source, each
a parameter of its own with its ``sources`` text, and the totals add in power:

Bench CPU for the CI budget
---------------------------

The CI run on 741466a took 205.0 CPU minutes on 8 cores against a budget of 200, and
further benches are due, so the decks had to give back about 25 CPU minutes without
weakening a row. The rules stand: no bench reads what another bench, corner or run wrote,
and every figure that a row reads stays the same within its printed resolution, or moves
only towards the harsher side.

We took the split from that run's logs (ngspice's ``Total elapsed time`` for a deck, the
printed ``bench_cpu_s`` or ``model_cpu_s`` for a command bench). Under the CI's load these
read higher than the CPU of the same deck on a quieter machine (the sampler bench at tt:
440 s in CI, about 185 s here), so each saving below comes from a pair of runs of the old
and new deck in one session on this machine, and is scaled to the CI figure.

.. list-table::
   :header-rows: 1

   * - Source (parameter)
     - How it is made
     - tt
     - slow
     - fast
   * - Amplifier noise at the sampler input (``noise_mv_rms``, mV rms)
     - ``.noise`` of the amplifier deck, as before
     - 2.87
     - 2.73
     - 3.03
   * - Sampler noise, input-referred (``sampler_noise_mv_rms``, mV rms)
     - integration-phase estimate from the sampler deck's transient
     - 0.60
     - 0.65
     - 0.58
   * - Total voltage noise (mV rms)
     - in power
     - 2.93
     - 2.81
     - 3.09
   * - Interpolator and preamplifier jitter (``rj_ps_rms``, ps rms)
     - ``.noise`` of the clock deck over the preamplifier's slope, as before
     - 0.51
     - 1.00
     - 0.28
   * - Converter stages (``cmos_jitter_ps_rms``, ps rms)
     - ``.noise`` of each held stage over its slope in the walk
     - 0.64
     - 1.19
     - 0.41
   * - Total random jitter (ps rms)
     - in power
     - 0.81
     - 1.56
     - 0.50
   * - clk_d to clk_db over the data walk (ps)
     - lowest and highest of every cycle
     - 498.1..517.2
     - 494.9..521.3
     - 498.1..523.3
   * - clk_e to clk_eb over the edge walk's single steps (ps)
     - lowest and highest
     - 498.5..517.9
     - 497.2..512.1
     - 499.5..512.4

The figures come from ``signoff sim signoff/garvo.toml model`` at tt, slow and fast on
commit 3ccc973 (model, with the schematic cells and the extracted amplifier).

The samplers' noise is an estimate, because ngspice's devices are silent in transient.
The sampler deck's last bisection run leaves the code-32 sampler's input within a step of
its threshold, and that run now saves the gm of both input devices and both trim
injectors and the threshold voltage of the cross-coupled NMOS pair. The integration window
runs from the clock's rising crossing of vdd/2 to the first instant at which either
cross-coupled NMOS reaches its threshold (T_int 55.4, 82.1 and 39.6 ps at tt, slow and
fast). Each device puts 4kT*gamma*gm of channel noise into its drain over the window, with
gamma taken as 1, and the input pair turns the input into charge with its mean gm::

  sigma^2 = 2kT*gamma * int(sum of the four gm) dt / (int(mean input gm) dt)^2

This is 4kT*gamma*(gm_in + gm_other)/(gm_in^2*T_int) at constant gm, and the integrals
also weigh the first picoseconds after the crossing, where the tail is barely on. The
reset noise of the drain nodes and the noise of the regeneration phase are left out.

The converter's stages are read in a short deck of their own (``cmos_noise``), one copy of
the converter for each stage of the path that drives clk_d. Each stage's input is held at
DC by a source that follows a 1e6 s low-pass, so nothing upstream reaches the stage. An
inverter's input is servoed so that its output rests at vdd/2, and the other path's node on
an aligner's gate is held at vdd/2, because it crosses with this one. The coupling node
ahead of the first inverter is a stage too, with its bias resistor's noise, which no figure
held before. The last copy carries a sampler and four pin inverters on each clock. The
output noise of each copy is divided by the median slope of the same node at its rest
level in the data walk, in the direction that leads to a rising clk_d. The first inverter
(0.46, 0.90 and 0.30 ps) and the coupling node (0.30, 0.48 and 0.20 ps) dominate, because
their edges are slow (3.5 and 0.5 mV/ps at tt). An inverter held at its crossing keeps its
full gain over the whole band, so this overstates the noise of an edge that passes in tens
of ps.

The code-step jitter is read in the two walks. The spacing from each clock edge to the
next edge of its complement is taken over the cycle before each step's first new edge and
the dwell after it, and its lowest and highest values are kept. The data walk steps every
code once, so every cycle counts. The edge walk now walks its codes in groups of three, and
only the step into the measured code counts. The statistical eye takes the data samples at
clk_db with a dual-Dirac jitter at the two ends (half the samples each) about the mean
spacing, on top of the random jitter, so it stands for the clk_d samplers as well. The
bit-level slice draws each clk_db and clk_eb sample at one end or the other from a stream
of its own, and clk_eb now sits at the edge walk's own mean spacing.

The model bench's figures before (commit a6f4869) and after (commit 3ccc973):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - Statistical eye width at 1e-12 (UI)
     - 0.918
     - 0.876
     - 0.898
     - 0.836
     - 0.918
     - 0.864
   * - Statistical eye height at 1e-12 (mV)
     - 406.4
     - 403.7
     - 419.6
     - 416.6
     - 404.7
     - 393.7
   * - ``ber_ppm_log10`` (300 ppm)
     - -1082
     - -1011
     - -1213
     - -1007
     - -865
     - -819
   * - ``ber_sj_log10`` (0.4 UIpp at 1 MHz)
     - -1040
     - -966
     - -1113
     - -937
     - -812
     - -777
   * - Dither (UIpp)
     - 0.163
     - 0.162
     - 0.176
     - 0.171
     - 0.186
     - 0.190
   * - Peak phase error (UI)
     - 0.120
     - 0.121
     - 0.117
     - 0.124
     - 0.141
     - 0.140

The lock time stays at 45 word clocks at every corner, and every CDR row is met. The eye
loses 0.04 to 0.06 UI of width. At tt the random sources alone take 0.004 UI of it (the
eye on the committed tt parameters with the code-step jitter set to zero is 0.914 UI
wide), so the code-step jitter is nearly all of the loss.

``cmos_noise`` took 5.3, 11.1 and 10.0 CPU s at tt, slow and fast in those runs, and
6.9 to 7.7 CPU s alone at each corner. It runs in the amplifier chain, which ends well
before the data walk, so the characterisation's wall time is unchanged. The edge walk's
eight more codes lengthen its transient from 45.6 to 61.6 ns, about 11 CPU s by that
length. Its deck took 31.0, 46.3 and 37.6 CPU s against 32.8, 28.2 and 29.9 CPU s before,
on a shared machine whose load also moved the unchanged data walk by up to a third.
Together the two add about 18 CPU s to each characterisation. The lane, edge-vote and
model benches each characterise their corner, so a CI run pays this nine times, about
3 CPU minutes, and it already sits at its budget. The saved device vectors cost the
sampler deck nothing that the machine's noise shows.

What did not work:

- The sampler deck first saved the device vectors once, ahead of the bisection loop.
  ``reset`` drops them, and ``wrdata`` then wrote each device's value at the last point
  as a constant (0.16 mS of input gm over the whole run) without an error, which gave
  2.3 mV. Each run of the loop now saves them after its ``reset``, and a test holds the
  deck to that.
- The first clk_e to clk_eb spread was read over every cycle of the edge walk, which
  stepped seven codes between its pairs. That gave 491.9..595.7 ps at tt, and windows on the
  single steps alone still read -30.5 ps at slow, because the step came one dwell after a
  jump and clk_eb had not settled (its first new edge 28 ps off). The walk now reaches each
  measured code by two single steps, two dwells after the jump, for eight more codes of
  walk.
- One copy of the whole clock path (interpolator, converter, full loads) for each stage in
  a single deck took about 40 CPU s, nearly all in the operating point that each ``noise``
  repeats over every copy. The interpolator is left out (the held input blocks everything
  upstream) and only the last copy carries the clock loads, which brings it to about
  7 CPU s. Loads on the last two copies cost 15.0 against 7.2 CPU s at tt and moved the
  penultimate stage's noise by 5% only. In the first deck, ``setplot noise2`` after each
  analysis read the first stage's total five times, because the k-th analysis writes
  the plot ``noise(2k)``.
- ``srcsteps=5`` cut the deck from 15.2 to 8.4 CPU s at tt, but at slow it found an
  operating point with the first inverter's output at 0.06 V, which the deck's rest check
  refused. Plain Newton from nodesets at vdd/2 found a different point at tt, where the
  second inverter's output read 4.43 mV against 3.24 mV, because the later stages and their
  aligners can rest either way and load the node differently. The deck keeps the source
  stepping of every block deck, which gave the same figures as the nodeset run at all
  three corners, and that stage's figure is known to depend on the operating point by
  about 40%.

   * - Bench
     - CI on 741466a (s)
     - Old and new deck here (s)
     - Estimate for CI (s)
   * - ``edge_votes`` (tt)
     - 890.7
     - moved into ``lane``
     - 0
   * - ``lane`` (tt, slow, fast)
     - 1338 + 1276 + 1427
     - edge lanes 293 + 307 at tt
     - 4647
   * - ``sampler`` (20 samples at tt, slow, fast)
     - 440 + 364 + 304
     - 55.4 and 45.2 for 6 samples at tt
     - 904
   * - ``sampler_codes`` (tt, slow, fast, slow at -20 C)
     - 87 + 88 + 80 + 94
     - 55.5 and 30.2 at tt
     - 190
   * - ``divider_states`` (tt, slow, fast)
     - 219 + 219 + 236
     - 147.0 and 105.8 at tt
     - 485
   * - ``la_compression`` (tt, slow, fast)
     - 41 + 43 + 40
     - 30.6 and 7.5 at tt
     - 30
   * - Fault ``la_layout_inputs_swapped``
     - 187 + 195 + 172 (model)
     - tt only
     - 187
   * - Fault ``sampler_trim_bits_swapped``
     - 66 + 66 + 59 (``sampler_codes``)
     - tt only, 52.9 against 55.5
     - 64

Together these give back about 1420 s (23.7 CPU minutes) in the CI's terms. The ``pi``
and ``pi_step`` decks, the lane deck and the model's block decks are unchanged.

The cuts, and the runs behind them:

- The lane bench runs the two 128-bit edge-vote lanes (8 codes early and late) at tt in
  a thread beside its main lane, on its own block decks and training, and the
  ``edge_votes`` bench is gone with its second characterisation and training. Its rows
  read ``lane.edge_*``. ``signoff sim signoff/garvo.toml lane --corner tt`` on 2bb04c9
  printed 30 votes each way, none on the wrong side, and two RTL words each way with the
  expected sign, as the ``edge_votes`` bench did in the CI run. The lanes' replays work
  in folders of their own. ``LANE_EDGE_VOTES=1`` adds them at another corner.
- ``sampler``: the untrimmed search starts over +-32 mV in 8 steps and the trimmed
  residual over +-4 mV in 5 steps. Both windows lie on the bins of the old searches
  (0.25 mV), and a threshold in an outer bin runs the old search (+-128 mV in 10 steps,
  +-16 mV in 7) again, so no value is clipped at the window. A trim step reads three
  decisions in a 2.56 ns run and runs the whole 3.56 ns for the fourth only when exactly
  two are 1, because three decide a 3-of-4 vote otherwise. ``signoff sim ... sampler
  --corner tt,slow,fast`` on 2069fc8 printed every figure of all 60 samples as the CI
  run did, with 16% fewer Newton iterations (805,131 against 955,587).
- ``sampler_codes`` alters the trim and input sources in place, where it ran
  ``alterparam`` and ``reset`` at each of the 72 steps, and each code's search starts in a
  window of the old grid (0.122 mV bins from -250 mV) about its expected threshold: 8
  steps for codes 0 and 63, 6 for 31 and 32 and 7 for 30 and 34, with the full 12-step
  search when it lands in an outer bin. On aeb426c every printed figure at tt, slow, fast
  and both -20 C runs equals the CI run's. With the planted fault of crossed trim bits
  code 31 falls back to the full search and reads +28.3813 mV, as before.
- ``divider_states`` takes a 40 ps largest step in place of the 20 ps print step. The
  slacks, against a 10 ps run at tt (893.29 and 1081.87 ps), were:

  ==============  ==========  ==========  ==========  ==========  ==========
  Largest step     10 ps       20 ps       30 ps       40 ps       50 ps
  ==============  ==========  ==========  ==========  ==========  ==========
  Setup, tt (ps)   893.29      891.96      886.43      884.23      881.13
  Hold, tt (ps)    1081.87     1082.14     1078.38     1074.69     1084.74
  CPU at tt (s)    232.2       147.0       133.8       105.8       105.3
  ==============  ==========  ==========  ==========  ==========  ==========

  At 40 ps slow gave 842.78 / 1119.30 ps (847.97 / 1118.59 at 20 ps) and fast 910.88 /
  1049.71 ps (920.37 / 1057.98), so the worst setup and hold slacks over the corners fall
  by 5.2 and 8.3 ps, and the slow hold slack, which is not the worst, rises by 0.7 ps.
  Word order, word errors and the 8 starts are unchanged. The slacks sit 840 to 1120 ps
  above a bar of 0, so a step that reads them up to 10 ps low is a fair trade. 50 ps cost
  no less and read the hold slack 2.6 ps high at tt, so it was not taken.
- ``la_compression`` had its 5 ps print step as its largest step. At 20 ps the
  compression moved from 2.157424 / 2.305713 / 1.609373 dB to 2.157441 / 2.305766 /
  1.609402 dB at tt, slow and fast (printed only), because the levels are averages over
  settled half-periods.
- The two planted faults that act at every corner are caught by rows at tt alone:
  ``cdr_track_ppm_typ`` (the model's tracking error rate) and ``trim_code31_typ``. The
  swapped amplifier inputs invert the data at every corner (log10 error rate 0 at all
  three in the CI run), and the crossed trim bits put code 31 at +27.3 to +28.4 mV at
  all three, so the copies run the model and ``sampler_codes`` at one corner in place of
  three. The locked and own rows at every corner are unchanged.

Tried and not kept:

- ``sampler_codes`` searches with a 10 or 20 ps largest step in place of 5 ps moved codes
  0 and 63 outward by three bins (-62.561 and +62.195 mV at 10 ps against -62.195 and
  +61.829 mV), a kinder trim range, so the 5 ps step stays.
- In the trim search, a stopped transient resumed after the third decision gave other
  time points after the stop (233 against 230 in a small deck), so the fourth decision
  could move. The step runs the whole transient again instead.
- Each transient of the sampler bench spends about 20% of its Newton iterations on its
  operating point (83 of 404 in a trial of sample 1 at tt). Nodesets on all 59 nodes
  from the first operating point cut that to 6, and nodesets on the bias block's nodes
  alone to about 43. It would put about 30 of the sampler's and the bias block's
  internal node names into the bench, and each operating point would converge to a
  slightly different point, so it was left. With uic each trial would start from another
  state.
- ``la_offset`` with ``noopiter`` skipped the failing direct Newton attempt (205 against
  305 iterations) but moved the offsets in the seventh digit for about 20 s over 60
  runs, so it was left.
- Not tried: the lane deck's 25 ps step (about 970 CPU s a corner, every figure of the
  lane rests on its points), the model's block decks, which set the trained code, and the
  flow's thread count.

Trim reach and step
-------------------

The rows ``trim_reach_low`` and ``trim_reach_high`` missed in 3 and 5 of 60 mismatch
samples, and the largest trim step at fast was already 2.44 mV (code 31 to 32). The
shared DAC reference spreads every sampler's reach by up to 8% (see "Trim reach under
mismatch after the amplifier's bias change"), and an LSB held at 2 mV capped the nominal
reach near 62 mV, so a sample 1.5 sigma low fell short. The reach bench read a 58 to 66
mV window, and a reach below it read 58.1 mV whatever its value.

The DAC now runs at the plan's larger step. Half the largest step counts against the 12
mV trimmed offset, so the largest step may reach 3 mV, and the mean step (code 0 to code
63 over 63) 2.1 mV.

- The trim diodes are narrower, 0.755 um against 0.86 um, which raises the injectors'
  gain from 1.55 to 1.77.
- At the higher gain the steps into codes 0 and 63 came out 2.93 mV at tt and 3.30 mV at
  slow (3.42 mV at slow and -20 C) on a trial with 0.79 um diodes (schematic, not
  committed), against a mean of 2.06 to 2.09 mV. At those codes one diode carries no
  cell current. Two always-on unit cells on each diode (``xkp``, ``xkn``) brought the end
  steps to 2.32 and 2.44 mV, and they take 3 to 6% off the span, which the narrower
  diodes restore.
- The reach bench searches 56 to 72 mV in 6 steps of the same 0.25 mV bins. A reach in an
  outer bin runs again over 0 to 128 mV in 9 steps, so it reads its true value.
- ``sampler_codes`` also searches codes 1 and 62 and both codes of every carry into bits
  3, 4 and 5 (7 and 8, 15 and 16, 23 and 24, 39 and 40, 47 and 48, 55 and 56). A step
  swaps the cell of the lowest zero bit against all the cells below it, so its error grows
  with the order of the carry. The conversion bends most at the ends of the range, so the
  largest step lies among these nine. The later codes take narrow windows from a code
  already searched. The rows ``trim_step_max`` (at most 3 mV) and ``trim_step_mean`` (at
  most 2.1 mV) read them at tt, slow and fast. ``step_mv`` is now the mean step from code
  24 to code 39, as codes 30 and 34 are no longer searched.

Without mismatch (``sampler_codes``, schematic sampler and bias with the extracted
amplifier's common mode, run on 36df954):

=====================  =======  =======  =========  =============  ==========
Corner                 Code 0   Code 63  Mean step  Largest step   clk-to-q
=====================  =======  =======  =========  =============  ==========
tt                     -65.37   +64.88   2.067      2.32 (ends)    238.2 ps
slow                   -62.81   +62.56   1.990      2.44 (ends)    333.1 ps
fast                   -66.47   +65.25   2.091      2.69 (31-32)   174.3 ps
slow at -20 C          -62.32   +61.83   1.971      2.56 (62-63)   364.9 ps
=====================  =======  =======  =========  =============  ==========

Codes and steps in mV. Before the change the same bench gave -62.20 / +61.83 mV, 234.7
ps at tt and a mean step of 1.97 mV at tt and 1.98 mV at fast. At tt and -20 C, which no
row holds, the mean step is 2.159 mV. Codes 31 and 32 stay within their rows (-2.14 to
-1.53 and +0.55 mV), the calibration votes hold and the clock load is 11.14 fF at tt
against 11.15 fF.

With mismatch (``sampler`` bench, 20 samples a corner, same commit):

==============================  ======  ======  ======
Figure (mV)                     tt      slow    fast
==============================  ======  ======  ======
Trim reach below code 32, min   61.9    61.1    61.9
Trim reach above code 32, min   61.1    60.4    60.6
Reach sigma below code 32       2.23    2.21    2.61
Reach sigma above code 32       1.88    1.61    2.25
Trimmed offset, worst           5.6     5.6     5.9
Trimmed offset, sigma (signed)  2.31    2.29    2.26
Untrimmed offset, worst         16.6    15.9    17.6
==============================  ======  ======  ======

The unchanged circuit and bench (6454d11) on the same machine gave a lowest reach of 58.6
/ 58.1 mV at tt, 59.9 / 59.6 mV at slow and 58.4 / 58.1 mV at fast (58.1 mV is the
window's floor), and a trimmed offset of sigma 1.81 to 2.24 mV and worst 4.9 to 5.4 mV.
Both reach rows are now met in every sample and no longer carry ``out_of_reach`` (the
records ``trim_reach_1`` to ``_3`` stay), and the trimmed offset rows hold with about 6 mV
of 12 mV. The trimmed sigma grows with the step, and the model's stated trimmed sigmas
(``SAMPLER_OFFSETS_MV``, 1.81, 2.24 and 1.96 mV) date from before the change.

The margin is small. The reach above code 32 spans 31 steps, so a mean step of at most
2.1 mV holds it near 65 mV at fast, and the lowest of 20 samples there lies 6% below
nominal (sample 4, a low draw of the bias block's reference). The fast corner's mean step
must therefore lie between about 2.08 and 2.1 mV, and it is 2.091 mV. The keep-alive cells
take more off the span at slow than at fast, so slow now has the least margin (sample 17,
65.1 mV below code 32 and 60.4 mV above). Without them slow met the reach with 2.9 mV to
spare, but its end steps broke 3 mV. A smaller spread of the reference (a larger core and
iref diode in bias) would widen the window.

The trial with 0.79 um diodes and no keep-alive cells gave a lowest reach of 62.1 / 61.4,
62.9 / 62.9 and 61.6 / 60.1 mV at tt, slow and fast with the same samples, and
``trim_step_max`` missed at slow (3.30 mV).

The planted fault ``sampler_trim_bits_swapped`` still applies to ``circuits/sampler.sp``
(``git apply --check``), since the keep-alive cells come after the steering switches.

Bench CPU, ngspice's own elapsed time on this machine with two runs at a time:

- ``sampler_codes`` takes 58 to 70 s a run against 29 to 39 s before, about +29 s for each
  of its four CI runs (tt, slow, fast and slow at -20 C). It searches 18 codes in 90
  transients against 6 codes in 42.
- ``sampler`` took 204, 174 and 201 s for 20 samples at tt, slow and fast against 174,
  169 and 204 s for the unchanged bench in the same session. The reach search adds two
  transients a sample and the wide search 9 more for a sample outside 56.25 to 71.75 mV,
  about +10 to +15 s a corner, within the runs' own scatter.

Bias core current over the supply
---------------------------------

The constant-gm core's current rises by 15.9 to 19.2% from 1.14 to 1.26 V at the five
corners of the drawn amplifier, and ``vcm_ref`` moves by 68 to 73 mV (``bias`` bench,
circuits of 6454d11, extracted amplifier on ``vcm_ref`` and ``ibias_la``). Every CML
current mirrors the core, so the supply adds to the process spread, and supply ripple
becomes bias ripple.

==============  ======================================  =========  ===============
Corner          Core current at 1.14 / 1.20 / 1.26 V    Change     vcm_ref change
==============  ======================================  =========  ===============
tt              45.25 / 49.41 / 53.41 uA                16.52%     73.3 mV
slow            31.57 / 34.51 / 37.35 uA                16.75%     72.7 mV
fast            66.72 / 72.63 / 78.25 uA                15.88%     72.1 mV
slow_cold       39.33 / 43.61 / 47.72 uA                19.22%     72.7 mV
slow_lowres     41.96 / 46.35 / 50.60 uA                18.64%     68.4 mV
==============  ======================================  =========  ===============

The supply reaches the core through two drains. ``xmn2`` has its drain on the PMOS diode
``vp``, which follows vdd, while ``xmn1`` is a diode at a fixed voltage, and ``xmp1`` has its
drain on the NMOS diode ``vn`` while ``xmp2`` is a diode. At tt the core's 1u/0.13u NMOS
carries 5.2% more current per 100 mV of Vds, and the 10u/1u PMOS 0.8% per 100 mV of Vsd.
The loop multiplies such a ratio error between its branches (about 2.4 times at 1:2).
With the drain of ``xmn2`` held by an ideal source and an ideal PMOS copy the change was
0.00% at every corner, so nothing else in the block follows the supply.

Three recorded attempts found no passive repair (trials on 6454d11, schematic, recorded as
attempts 1 to 3 of the row):

- Longer core devices leave too much. 0.5 um at 1:2 gave 10.8 to 13.5%, and 1 um at 1:4
  still 6.2 to 7.4%, because the kit's NMOS carries 2.25% more per 100 mV even at 1 um.
- A cascode on ``xmn2`` must fit under ``vp``, only 0.39 to 0.45 V at 1.14 V. With an ideal
  gate bias and a 1:4 core the best trial gave 2.8 to 4.5%.
- A cascode of the PMOS half has no room above ``vn`` (about 0.7 V). A full cascode with
  ideal gate biases gave 7.5 to 14.5%.

The fix is a drain amplifier. Neither core PMOS is a diode. An NMOS pair with a PMOS mirror
load holds ``vd2``, the drain of ``xmn2``, at ``vn`` and drives the gate line ``vp``, so both
PMOS devices run at the same Vsd and both NMOS drains stay put. This needs no stacked
headroom. The change is now 0.06 to 0.35% (``bias`` bench, extracted amplifier, circuits
of fade6c4), with details in attempt 4 of the row. Four failures on the way:

- A thin-oxide input pair left its output device in triode at slow_lowres and 1.14 V,
  because its tail sits at ``vn`` less a Vgs while its output must reach ``vp`` at 0.37 V.
  The change there stayed at 5 to 7%. Thick-oxide inputs have the Vgs that puts the tail
  near ground.
- A tail current that grows with ``vn`` faster than the mirror load can carry latched the
  amplifier with both inputs in triode and the core at 130 uA. The load is now sized well
  above the tail.
- A start-up switch watching ``vn`` let go with the core at a few microamperes and the
  thick-oxide pair still off. The operating points were right at every corner, but a
  power-up ramp at fast stayed at 5 uA. The switch now watches ``vd2``, and the ``bias``
  bench ramps the block up from zero at every corner (row ``bias_startup``).
- At 10 uA of tail current the loop had 11 to 35 degrees of phase margin against the pole
  at ``vd2``. At 2 uA, with ``xcvp`` grown to 14u x 14u, it has 43 to 63 degrees.

The corner currents at 1.20 V moved by -4.6% (slow) to +12.6% (slow_cold), because the old
core's short-channel ``xmn2`` lost current at its lower drain voltage at cold and with low
rsil, which is the same drain dependence that made the supply fault. The amplifier's gain
rose at slow_lowres and slow_cold (18.72 to 20.09 dB and 20.71 to 22.58 dB) and fell at
fast (22.51 to 21.93 dB) in ``signoff run signoff/la.toml`` (extracted amplifier, before
on 9fbbb59 and after on fade6c4). The bias block's supply current at tt and 1.20 V is
523.5 uA against 522.9 uA (schematic operating point) and no longer follows the supply.
The power-up run takes the ``bias`` bench from about 1.6 to 4.4 s a corner.

Sampler output near a metastable decision
-----------------------------------------

At the slow corner an edge sampler's output sat between 20% and 80% of vdd at its
retiming edge in 4 of 339 edge retimes of a lane, and a lone sampler with a 2 ps input step
crossed mid-rail up to 821 ps after its clock. Two things combine. Near a balanced input the
StrongARM itself regenerates slowly at slow (ss, 1.14 V, 110 C): setb and resetb settle near
0.55 V, where its latch devices have little overdrive, and in a lone-sampler trial their
difference grew with a time constant of 70 to 90 ps, so the StrongARM was often still
undecided when clk fell. Precharge then turns every output driver off, and q and qb were
left to the 0.15 um keepers, which took several hundred picoseconds more to pull them apart.
``sd1`` and ``se1`` are retimed 500 ps after their own clock, so the first retiming
flip-flop could take a mid-rail input.

The ``sampler_resolution`` deck measures it. It drives one sampler with the bias block, the
amplifier's common mode (vcm_ref) and 300 ohm per side, with a 2 ps step of 120 mVppd, the
slice's clk_d edge and a demultiplexer on q. It bisects the step's crossing against the
clock, then sweeps the crossing in 0.1 ps steps on a grid fixed to the bench's time base,
so the point nearest the flip lies anywhere within 0.05 ps of it, and prints the latest
time after the clock at which q or qb is between 10% and 90% of vdd. Each side of the sweep
runs out until a point takes that side's decision within 10% of the nominal clock to rail,
with the step doubling after six points. It costs 77 CPU s at slow and 95 CPU s at slow and
-20 C, and ``retime_resolution`` 50 CPU s at slow (ngspice's elapsed time on a shared
machine, commit a4c8aa0).

The keepers are now cross-coupled inverters of normal strength (0.6 um and 0.3 um), which
regenerate q and qb while the StrongARM precharges, and the drivers still overcome them
about two to one. At slow (schematic, direct ngspice runs with signoff's header on the base
commit 6454d11, ``signoff sim`` on a4c8aa0):

=================================  ================  ================
Figure                             6454d11           a4c8aa0
=================================  ================  ================
Worst time to the rails            938.5 ps (1)      907.6 ps
Point nearest the flip             0.035 ps off      0.049 ps off
About 0.15 ps from the flip        875.7 ps          763.5 ps
About 0.25 ps from the flip        907.3 ps          707.4 ps
About 0.55 ps from the flip        763.1 ps          611.1 ps
About 2 ps from the flip           481.6 ps          489.7 ps
Full step 60 ps before the clock   281.6 ps          289.6 ps
=================================  ================  ================

(1) Still between the rails at the end of the 950 ps window.

At slow and -20 C the worst point moved from 939.7 ps (still between the rails) to 914.0
ps, and a point about 0.13 ps from the flip from 922.0 to 753.9 ps. The row
(``sampler_q_rail``, at most 450 ps) is not met. The worst points are those where the
StrongARM is still undecided when clk falls, and no output stage can finish a decision that
the StrongARM has not made. Even 2 ps from the flip q reaches the rails only near 490 ps,
which the StrongARM sets. Two second latches between the StrongARM and the drivers were
tried (see the row's attempt records). The stronger one brought the worst point to 753 ps
but every full decision to 369 ps, 80 ps later, so neither was kept. Keepers twice as
strong, each turned off through a series device on the side that its driver pulls (2 um
and 1 um, a trial not kept), gave 876.6 ps at the worst point and 353.6 ps for a full
decision, because their gates load q and qb. With 10 mV of overdrive the clock to
mid-rail moved from 327.9 to 338.2 ps at slow (``sampler_codes``), the supply current rose
from 132.4 to 136.2 uA, and the clock load stayed at 10.57 fF.

Because the sampler cannot always reach the rails in time, every demultiplexer now takes
its input through two flip-flops on the same clock (``xretime`` and ``xresolve``). The
first one keeps its edge (sd0, sd1 and se0 on clk_d, se1 on clk_e), so a late decision can
leave it nearly metastable, but it then has a whole clk_d period to resolve. The
``retime_resolution`` deck sweeps the data edge at one demultiplexer's input through the
first flip-flop's own window in the same way, and on a4c8aa0 at slow its output reached the
rails (outside 20% to 80% of vdd) at most 541.4 ps after ck_p, 0.004 ps from its flip,
against 1000.5 ps less the second flip-flop's setup time of 145.3 ps, a slack of 313.8 ps.
The slave's output dips to about 89% of vdd as ck_p falls, a glitch that the second
flip-flop never samples, so the 10% band is not used there.

The stream is one clk_d period later, so the four streams stay aligned and the word
latency grows by 2 UI. The internal clock buffer that drives both flip-flops is 1.6 um and
0.8 um, as for the other stages. ``divider_states`` expects every bit one period earlier
and gave no word error or order mismatch at tt, slow and fast, with setup slack 888.2,
845.7 and 912.7 ps (884.2, 842.8 and 910.9 ps before) and hold slack 1074.9, 1121.5 and
1048.7 ps (1074.7, 1119.3 and 1049.7 ps before).

Supply current of the lane
--------------------------

The lane's ``i(vdd)`` alternated from one time point to the next with an amplitude that
grew along the run. In the whole lane at tt on commit 6454d11 the rms change from one
point to the next was 1.26 mA over the first 30 ns and 10.9 mA over the last 45 ns,
against a mean of 12.4 mA. The energy row integrated it away, but no peak current could
be read.

We found the element with trial copies of the slice that put a 0 V source in each
block's supply pin, in 64-bit lanes at fast (code 20, trims 32, schematic with the
extracted amplifier, all vectors saved). From 32 to 36 ns the supply current alternated
by 5.0 mA. The clock-load dummies gave 1.8 mA of it, each converter 0.7 mA and each
sampler 0.3 to 0.5 mA. The node voltages that alternated most were the PSP model's
internal gate nodes (``#gp`` in the saved vectors) of the dummies' second inverters
(``xdlndb1`` and its like, 9.8 mV), whose outputs ``dz*`` carry nothing but their own
drains, then the gate nodes of the samplers' ``xd2`` and of the demultiplexers' clock
inverters.

- Cause. The internal gate node sits behind next to no resistance, so its time constant
  is far below the 25 ps step. Trapezoidal integration gives such a stiff mode a growth
  factor near -1 a step, so any error flips sign at every point and hardly decays. The
  charge current that reaches the ideal supply feeds back into no node, so nothing damps
  it there. The bench's sources are B sources without breakpoints, so ngspice never
  drops back to first order, which would clear it. In the fast trial the point-to-point
  rms rose from 0.9 to 6.2 mA over the first 16 ns, fell at the reset source's
  breakpoint at 16 ns, and rose again to 5.0 mA by 36 ns.
- Fix. The lane's supply now comes through the package (0.2 ohm and 1 nH for the vdd and
  ground wires together, values assumed for a bond wire and lead each, in the bench), and
  the slice carries 200 pF of MIM decoupling in ``rx_slice.sp``. The ringing stays inside
  the slice, between the gate nodes and the decoupling, and ``i(vdd)`` is the current
  drawn through the package. The lane prints its peak and point-to-point rms over the
  first 30 ns and over the measured interval, and the largest droop of the on-chip supply.

The choice rests on 64-bit trial lanes at tt against a reference with a 5 ps step and
reltol 1e-3 (7,214 points). CPU seconds on the shared machine vary by a fifth, so the
counts decide.

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points
     - Newton iterations
     - Supply current in the first 30 ns, peak and point-to-point rms (mA)
     - Sampler input against the reference, largest and rms (mV)
     - clk_d against the reference (ps)
   * - Trapezoidal, ideal supply
     - 1,455
     - 7,306
     - 14.67, 1.240
     - 11.4, 3.0
     - +3.5
   * - Gear
     - 1,865 (272 rejected)
     - 8,937
     - 14.10, 0.220
     - 29.8, 8.0
     - +4.5
   * - Gear, trtol 15
     - 1,455
     - 7,325
     - 14.06, 0.222
     - 31.2, 9.1
     - +5.7
   * - Trapezoidal, package and decoupling
     - 1,455
     - 7,311
     - 13.32, 0.024
     - 11.3, 3.5
     - +5.6
   * - Reference, 5 ps step
     - 7,214
     - 24,169
     - 14.16, 0.078
     -
     -

Gear took 28% more points at the same tolerance. With trtol 15 it took none, but at the
25 ps step it damped the amplifier's output, and the sampler input moved three times as
far from the reference as with trapezoidal integration, so the lane's eye and every
figure read from it would have moved with the integrator. The package costs no points.
Its clock edges move 2.1 ps later than with the ideal supply, which the 2.5 mV mean drop
across the package explains, and the sampler input stays as close to the reference. At
fast the supply current's point-to-point rms in the first 30 ns fell from 3.05 mA
(trapezoidal, ideal supply) to 0.045 mA, and the on-chip supply fell at most 8.6 mV below
1.26 V.

Whole lanes (``signoff sim signoff/garvo.toml lane``, schematic with the extracted
amplifier), tt before and after on commits 6454d11 and acd22f4, fast and slow after on
acd22f4:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ideal supply
     - tt, package
     - fast, package
     - slow, package
   * - Supply current in the first 30 ns, peak (mA)
     - 14.79
     - 13.70
     - 19.88
     - 9.43
   * - Same, point-to-point rms (mA)
     - 1.259
     - 0.023
     - 0.031
     - 0.023
   * - Supply current after settling, peak (mA)
     - 20.05
     - 12.77
     - 18.86
     - 8.59
   * - Same, point-to-point rms (mA)
     - 7.180
     - 0.011
     - 0.014
     - 0.008
   * - Largest droop of the on-chip supply after settling (mV)
     - not printed
     - 3.75
     - 5.28
     - 2.51
   * - Energy (pJ/bit)
     - 7.466
     - 7.433
     - 11.641
     - 4.738
   * - clk_d against the eye centre (UI)
     - -0.0449
     - -0.0416
     - -0.0127
     - -0.0335
   * - Decision instant against the eye centre (UI)
     - -0.0051
     - -0.0018
     - +0.0175
     - +0.0106
   * - Eye height (mV)
     - 447.1
     - 444.0
     - 440.5
     - 443.1
   * - Lane deck time points and Newton iterations
     - 7,795 and 39,396
     - 7,795 and 39,316
     - 7,796 and 43,427
     - 7,794 and 36,168
   * - Lane deck CPU s
     - 734
     - 807
     - 860
     - 819

The ideal-supply figures at tt come from the old run's ``lane.dat`` read by the new
measurement. The lane deck's points and iterations did not change at tt, and the block
decks of the same bench, which did not change either, took 250 and 201 CPU s in the two
runs, so the CPU seconds show the machine's load rather than the deck.

Note that the corner's supply is now the board's, so the slice runs 2 to 5 mV lower than
before. The on-chip ripple follows the package resonance with the decoupling near
355 MHz, which lies between the clk125 harmonics.

Sampler output levels at the retiming edges
-------------------------------------------

The lane reads sd0, sd1 and se0 at every rising crossing of half the supply by clk_d at
the demultiplexers' clock pin, and se1 at those of clk_e, from 32 ns on. The pin's
crossing comes before the retiming flop's own clock, so this is the harder read. The
row ``lane_sample_level`` holds the largest distance from the nearer rail to 10% of vdd.
On acd22f4 (schematic, extracted amplifier) the worst was 0.54% at tt (se0), 0.25% at
fast (se0) and 7.68% at slow (se1 at 145.194 ns), over 651, 651 and 649 edges.

That run still had the 0.15 um keepers, the old bias core and the amplifier before its
tails were widened. With all of the repairs in place (``signoff run signoff/garvo.toml`` on
b8fd6d3, schematic with the extracted amplifier) the lane trains to other codes (57, 16
and 3), and se1 is between the rails at one of its clk_e edges at tt (24.6% at 47.649 ns)
and at slow (48.2% at 155.207 ns), while fast reads 0.38%. Each is a decision that the
StrongARM had not made when clk fell, the case of the ``sampler_q_rail`` rows. Every bit of
those lanes was received without error, because the second retiming flip-flop gives the
first a whole period. The row stays in ``signoff/pending`` until the StrongARM regenerates
faster at slow.

StrongARM regeneration at the slow corner
-----------------------------------------

Near the flip at slow the StrongARM's setb and resetb settle at 0.55 to 0.6 V, while the
pair's drains sit near 50 mV and the tail node near 25 mV. The input pair and the tail are
then in triode, and each side carries only the crowbar current of the cross-coupled
inverters at their trip point, where both latch devices are near threshold. On a quick deck
(one sampler as in ``sampler_resolution``, DC input 1 mV beyond the threshold, direct
ngspice runs with signoff's slow header on commit 1185138, schematic) setb and resetb part
with a time constant of 84 ps and are 300 mV apart 460 ps after the clock. A 2 um PMOS
latch gives 69 ps, a 6 um tail 80 ps, and removing the whole output stage from the nodes
56 ps, because the latch's own gates and drains are about two thirds of the load.

A trial with a 2 um PMOS latch, a 5 um tail and an output stage that drives xd1 and xd3
through a second inverter (the dummies left out) read 617.0 ps at slow and 939.2 ps at
slow and -20 C (``sampler_resolution``), against 829.4 and 924.4 ps for the drawn circuit
on the same commit, but the sweep's point nearest the flip lay 0.048 ps from it against
0.007 ps, and its neighbours 0.1 ps away gained 68 to 180 ps. It added about 40 ps to every
full decision, clock to q grew by 7 to 9% (``sampler_codes``) and the clock load by 15%
with the tail, 12.85 against 11.14 fF at tt. At slow and -20 C q rose more than 400 ps after
the clock and that run gave no figures, and the mean trim step at fast fell to 2.066 mV,
under the 2.08 mV the reach needs. It was not kept, and the row's fourth attempt record has
the figures. A decision that the StrongARM has not made by the time clk falls is still
taken by the second retiming flip-flop.

Rows that the circuit repairs moved
-----------------------------------

Two rows that were met before the repairs miss in ``signoff run signoff/garvo.toml`` on
b8fd6d3 (schematic with the extracted amplifier), and both are in ``signoff/pending``:

- ``trim_code32`` reads -0.061 mV at fast against 0 to 3 mV. The threshold at raw code 32
  follows the sampler's input common mode, which rose to 0.97 V at fast when the amplifier's
  mirror diode went to 27.5 um to keep stage 3's tail saturated with the new bias core. With
  the 23.5 um diode it read +0.55 mV. Centring the DAC against the common mode, or a tail
  margin won elsewhere than the mirror ratio, are the repairs to try.
- ``lane_decision_delay`` gives no figure at slow. At the trained code 96.3% of the 163
  votes say late, so the votes only bound the implied delay (at least 21.69 ps) against the
  model's aperture of 17.85 ps. The model's slow aperture fell from 21.69 ps with the bias
  core's higher slow-corner current and the amplifier's higher common mode, while the
  transistor votes did not move with it. The decision instant itself sits +0.011 UI from
  the eye centre. The cause is not found yet. The model's aperture deck loads each sampler
  with 3 fF where the slice has a demultiplexer, and drives its clock through a copy of the
  converter's output inverter from a bench pulse, and those are the differences to check
  first.
