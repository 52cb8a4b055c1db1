Garvo receive slice
===================

Garvo is a 2 Gb/s NRZ receive slice for the retimer chip of a short-reach optical module,
on IHP SG13G2 at 1.2 V. It takes a TIA's differential output over a flex-and-package trace
and delivers a 16-bit word at 125 MHz, with the oldest bit in ``word[0]``. Clock and data
recovery is a half-rate bang-bang loop: four samplers take two data and two edge
decisions per 1 GHz clock period, and the logic turns their Alexander votes into one
interpolator code through a second-order filter.

The analog and clock blocks, joined in ``rx_slice``, are ngspice subcircuits on the kit's
sg13_lv MOS, rsil and cap_cmim devices, except two sg13_hv_nmos devices in the bias
block's drain amplifier. The logic, ``rx_logic``, is synthesisable SystemVerilog. A
Python model of the slice, built from block simulations at each corner, trains the logic
and gives the loop's error-rate estimates.

.. list-table::
   :header-rows: 1
   :widths: 14 6 80

   * - Block
     - Count
     - Function
   * - ``rx_pad``
     - 2
     - Bond pad with 200 fF, ESD diodes to both rails, pad-to-core metal.
   * - ``la``
     - 1
     - 100 ohm rsil termination centre-tapped to the input common mode, and a three-stage
       CML limiting amplifier with cross-coupled negative Miller capacitors on every stage
       and an offset loop from the third stage to the first. Drawn and extracted.
   * - ``bias``
     - 1
     - Constant-gm core on rsil, started from ``iref``. Currents for the amplifier,
       interpolators, converters and trim DACs, and the replica common mode ``vcm_ref``.
   * - ``sampler``
     - 4
     - StrongARM latch with a 6-bit current-DAC offset trim and calibration switches that
       take ``vcm_ref`` in place of the input. d0 and d1 take the data at clk_d and clk_db, e0 and e1 the edges
       at clk_e and clk_eb.
   * - ``pi``
     - 2
     - CML phase interpolator, 64 codes per 1 GHz period (one code is 1/32 UI). Both take
       the same Gray code on clk125. The edge interpolator takes (Q, -I), so it sits 90 deg
       after the data interpolator at every code.
   * - ``c2c``
     - 2
     - CML-to-CMOS converter giving a clock and its complement to the samplers.
   * - ``clkdiv``
     - 1
     - Divides clk_d to clk500, clk250 and clk125 from one reset chain.
   * - ``demux14``
     - 4
     - CMOS 1:4 demultiplexer, one a sampler, to 250 MHz half-words.
   * - ``rx_logic``
     - 1
     - RTL. Last 2:1 and word register, CDR filter, offset calibration of all four
       samplers, PRBS7 generator and checker, register block.

Pins
----

Analog slice
~~~~~~~~~~~~

``rx_slice`` in ``circuits/rx_slice.sp``. Digital pins swing between ``vss`` and ``vdd``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Pin
     - Direction
     - Meaning
   * - ``padp``, ``padn``
     - in
     - Differential data input at the pads, AC-coupled at the far end.
   * - ``ip``, ``in``
     - in
     - 1 GHz reference clock I, differential.
   * - ``qp``, ``qn``
     - in
     - 1 GHz reference clock Q, differential, 90 deg after I.
   * - ``iref``
     - in
     - 50 uA reference current into the bias block.
   * - ``rst_n``
     - in
     - Reset of the interpolators' code registers and the clock divider, asserted low.
   * - ``cal``
     - in
     - Calibration. While asserted, every sampler takes ``vcm_ref`` on both inputs in
       place of the amplifier's outputs.
   * - ``code5`` to ``code0``
     - in
     - Interpolator code, Gray, loaded by both interpolators after the rising edge of
       clk125.
   * - ``trim_d0_5`` to ``trim_d0_0``, and the same for d1, e0 and e1
     - in
     - Sampler offset trims, offset binary (code 32 is the centre).
   * - ``data0_3`` to ``data0_0``, ``data1_3`` to ``data1_0``
     - out
     - Data half-word from the d0 and d1 demultiplexers, on clk250. ``q0`` is the oldest.
   * - ``edge0_3`` to ``edge0_0``, ``edge1_3`` to ``edge1_0``
     - out
     - Edge half-word from the e0 and e1 demultiplexers, on clk250.
   * - ``clk250``
     - out
     - Half-word clock, 250 MHz.
   * - ``clk125``
     - out
     - Word clock, 125 MHz, for ``rx_logic`` and the code registers.
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V supply and ground.

Logic
~~~~~

``rx_logic`` in ``rtl/rx_logic.sv``. Half-word bit 2k comes from the even sampler's
``q{k}`` and bit 2k+1 from the odd one's, so ``data_half`` is data0_0, data1_0, data0_1
and so on from bit 0.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 64

   * - Pin
     - Direction
     - Width
     - Meaning
   * - ``clk125``
     - in
     - 1
     - Word clock. The register bus is sampled on its rising edge, the datapath runs on
       its falling edge.
   * - ``rst_n``
     - in
     - 1
     - Reset, asserted low, released inside through two flops on the falling edge.
   * - ``data_half``
     - in
     - 8
     - Data half-word from the slice.
   * - ``edge_half``
     - in
     - 8
     - Edge half-word from the slice.
   * - ``addr``
     - in
     - 6
     - Register address.
   * - ``wdata``
     - in
     - 16
     - Register write data.
   * - ``write``, ``read``
     - in
     - 1 each
     - Register write and read strobes.
   * - ``rdata``
     - out
     - 16
     - Register read data, held until the next read.
   * - ``word``
     - out
     - 16
     - Received word, or the PRBS7 generator under GENERATE, from a register on the
       rising edge of clk125. Bit 0 is the oldest.
   * - ``code``
     - out
     - 6
     - Interpolator code, Gray, to ``code5`` to ``code0``.
   * - ``trim_d0``, ``trim_d1``, ``trim_e0``, ``trim_e1``
     - out
     - 6 each
     - Sampler trims, offset binary.
   * - ``cal``
     - out
     - 1
     - Calibration running (CAL_BUSY), to the slice's ``cal``.

Registers
---------

Every register is 16 bits wide on a bus synchronous to clk125. The bits, access types,
reset values and the sequences of calibration, lock and slip detection are given in the
*Logic registers* document.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Address
     - Name
     - Purpose
   * - 0x00
     - CONTROL
     - Calibration start, CDR enable, freeze, code override, PRBS7 checker enable,
       counter clear, generator on ``word``.
   * - 0x01
     - STATUS
     - Calibration done, busy, failure per sampler and time-out, LOCK, SETTLED, and the
       sticky LOSS_OF_LOCK and NO_TRANSITIONS bits.
   * - 0x02
     - KP
     - Proportional gain of the CDR filter.
   * - 0x03
     - KI
     - Integral gain of the CDR filter.
   * - 0x04
     - OVERRIDE
     - Code that the loop walks to under OVERRIDE_ENABLE.
   * - 0x05
     - CODE
     - Current interpolator code, binary.
   * - 0x06
     - INTEGRAL
     - Integral register of the filter.
   * - 0x08 to 0x0B
     - TRIM_D0, TRIM_D1, TRIM_E0, TRIM_E1
     - Sampler trims, written by calibration.
   * - 0x10 to 0x13
     - ERROR_LOW, ERROR_HIGH, BITS_LOW, BITS_HIGH
     - PRBS7 error and bit counters, 32 bits each, read as a coherent snapshot.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Condition
     - Value
   * - Supply
     - 1.2 V +-5% (1.14 to 1.26 V)
   * - Junction temperature
     - -20 to 110 C
   * - Data rate
     - 2 Gb/s NRZ (500 ps UI), PRBS7 in every bench
   * - Reference clocks
     - 1 GHz I and Q, differential, from vdd - 0.4 V to vdd through 50 ohm with 100 ps
       edges in the benches
   * - Bias reference
     - 50 uA into ``iref``
   * - Far end
     - TIA output stage, 50 ohm per side, 200 fF pads, 100 ps edges, 50 mVppd into a
       matched load, AC-coupled
   * - Channel
     - Differential RLGC ladder with skin and dielectric loss, 3 dB at 1 GHz. The channel
       is the project's own model, and no compliance with a standard is claimed.
   * - Receiver input
     - 100 ohm rsil termination centre-tapped to the input common mode, behind a 200 fF
       pad with ESD
   * - Word clock
     - 125 MHz (``clk125``), 16 bits a word

The figures below were taken at these corners. The locked corners pair the slow process
with the low supply, 110 C and the worst-case passives, and the fast process with the high
supply, -20 C and the best-case passives. The drawn amplifier is also run at the slow
process and low supply crossed with the cold end (slow_cold) and with the best-case
passives (slow_lowres), where its gain falls furthest. Other crossings of the range are
run outside CI and reported in the *Crossed corners* document.

.. generated:: corners

Results
-------

Every figure in this section comes from @RUN@, which ran ``signoff run`` on each
configuration:

.. generated:: verdicts

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
``signoff/pending``, listed under open items below.

Views
~~~~~

Each figure is marked with the view that made it. The slice benches simulate every block
as a schematic with estimated wire loads, except the limiting amplifier, whose extracted
netlist every one of them takes. Note that signoff labels the slice's values "schematic"
(or "configured" for its own commands), because that configuration is of kind models,
while each bench's cell list in the run names the amplifier as Magic's extraction, and
that list sets the view below. The drawn amplifier's own
configuration simulates the extraction alone, with the pads, bias block and samplers
around it as schematics. Model figures come from the Python model, RTL figures from
``rx_logic`` in Icarus around the model, and routed figures from the logic after the
kit's OpenROAD flow. The cells below are read from the run's folders.

.. generated:: views

.. generated:: extraction

Other checks of the same run:

.. generated:: checks

Specification rows, slice
~~~~~~~~~~~~~~~~~~~~~~~~~

The locked rows of ``signoff/garvo.limits.toml``. A row with samples runs 20 fixed-seed
mismatch samples a corner, and the table gives the worst of them (or their range, where
the row has no limit). A row with both bounds gives the lowest and highest value at that
corner. An empty cell is a corner at which the row is not run, and the logic and flow rows
run once, with the flow timing its own slow and fast corners.

.. generated:: locked:garvo

The model's error rates are Gaussian tail estimates, printed as the run gave them. A value
far below -12 means only that the estimated rate lies below 1e-12, so the loop's margin is
given as the sinusoidal jitter it tolerates (own rows below, and the jitter tolerance
plot). The estimates assume the noise and jitter below, each from the model bench's own
block decks at the corner in the fresh-clone CI run on commit 08f28c2. Random sources add
in power. Each sampler's threshold is also off by the sampler bench's trimmed sigma (2.46,
3.09 and 2.32 mV), and each sampler decides the model's aperture delay after its clock
(19.2, 17.9 and 14.0 ps).

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 30

   * - Source
     - tt
     - slow
     - fast
     - How it is made
   * - Amplifier, its termination and the far end's source resistors, at the sampler input (mV rms)
     - 1.90
     - 2.03
     - 1.86
     - ``.noise``, 100 kHz to 20 GHz
   * - Samplers' own input-referred noise (mV rms)
     - 0.60
     - 0.65
     - 0.58
     - Estimate: integration-phase formula with the input and trim devices' gm and the
       integration time read from the model's sampler transient, gamma 1; drain reset and
       regeneration noise left out
   * - Total voltage noise (mV rms)
     - 2.00
     - 2.13
     - 1.95
     -
   * - Interpolator and converter preamplifier (ps rms)
     - 0.51
     - 0.95
     - 0.30
     - ``.noise`` at a crossing, 1 MHz to 20 GHz, over the preamplifier's slope in the walk
   * - CMOS stages of the converter and the sampler clock pins (ps rms)
     - 0.63
     - 1.11
     - 0.45
     - Estimate: ``.noise`` of each stage held at its switching point, over that node's
       slope in the walk, stages added in power
   * - Total random jitter (ps rms)
     - 0.81
     - 1.46
     - 0.54
     -
   * - Code-step jitter of clk_db about its mean, lowest and highest (ps)
     - -5.7, +13.5
     - -9.3, +17.3
     - -5.5, +19.3
     - Spread of clk_d to clk_db over every cycle of the model's code walk, applied as
       dual-Dirac jitter
   * - Code-step jitter of clk_eb about its mean, lowest and highest (ps)
     - -5.5, +13.9
     - -5.8, +8.8
     - -4.4, +10.9
     - Spread of clk_e to clk_eb over every cycle of the edge walk, as above

The lane sends 381 PRBS7 bits through ngspice, whose devices are noiseless in transient, so
a lane with no error proves no low error rate.

Specification rows, drawn amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked rows of ``signoff/la.limits.toml``, on the extracted amplifier alone.

.. generated:: locked:la

Own rows, slice
~~~~~~~~~~~~~~~

Rows that ``signoff/garvo.toml`` adds to the specification's, held the same way. Rows
marked printed gate nothing.

.. generated:: own:garvo

Own rows, drawn amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~

.. generated:: own:la

Plots
-----

.. figure:: doc/eye_tt.png
   :width: 70%

   Eye at the data-sampler input at tt, drawn by ``benches/plot_eye.py`` from the lane
   bench's folder of @RUN@. Schematic blocks with the extracted amplifier.

.. figure:: doc/bathtub_tt.png
   :width: 70%

   Bathtub at tt from the bringup bench of @RUN@: errors counted by the C bring-up code
   while it steps the frozen interpolator, against the model's statistical eye. RTL and
   bring-up code around the model.

.. figure:: doc/jtol_tt.png
   :width: 70%

   Jitter tolerance at tt from the model bench of @RUN@: sinusoidal jitter amplitude
   against frequency at the estimated error rate of 1e-12. Model.

.. figure:: doc/training_tt.png
   :width: 70%

   Training at tt: interpolator code and trims against word clocks, from the lane bench's
   training run of @RUN@ (``train.json``), drawn by ``benches/plot_training.py``. RTL in
   Icarus around the model on that run's own block parameters.

.. figure:: doc/channel_loss.png
   :width: 70%

   Channel loss, differential S21 of the RLGC ladder from its equations and from an
   ngspice AC run, drawn by ``channel/plot_loss.py`` on commit baf6fc0. Channel model.

.. figure:: doc/la_layout.png
   :width: 70%

   Limiting amplifier layout, drawn by ``layout/la.py`` on commit 9f95f03, the script's last
   change, so the picture is the layout that the run extracted.

Open items
----------

Each line of ``signoff/pending``, with the figure of the run where the item is a row.

.. generated:: open
