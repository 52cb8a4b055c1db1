Logic registers
===============

The register bus of ``rx_logic`` is synchronous to clk125. ``write`` and ``read`` are
sampled on the rising edge of clk125 together with ``addr`` and ``wdata``. A read loads
``rdata`` on that edge, and ``rdata`` holds the value until the next read. Every register
is 16 bits wide. Unused bits and unused addresses read 0, and writes to them are ignored.
A bit of access rc is sticky, and a read of its register returns it and clears it. An
event on the same clock edge as that read sets the bit again for the next read. The
datapath runs on the falling edge of clk125. A write takes effect there on the first
falling edge after the rising edge that samples it, except KP, KI, OVERRIDE and the CDR
control bits, which the filter copies to the falling edge first and uses one word clock
later.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 10 52

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x00
     - CONTROL
     - 0
     - w1
     - 0
     - CAL_START. Writing 1 starts offset calibration of all four samplers, and restarts
       it if one is running. Reads 0.
   * -
     -
     - 1
     - rw
     - 0
     - CDR_ENABLE. The loop runs while this is 1 and calibration is not busy. Writing 0
       holds the code and clears the integral register.
   * -
     -
     - 2
     - rw
     - 0
     - FREEZE. Holds the phase accumulator and the integral register.
   * -
     -
     - 3
     - rw
     - 0
     - OVERRIDE_ENABLE. The code walks one step a word clock toward OVERRIDE, the shorter
       way round (up on a tie of 32), then holds. The integral register holds. It takes
       priority over FREEZE and CDR_ENABLE.
   * -
     -
     - 4
     - rw
     - 0
     - CHECK_ENABLE. The PRBS7 checker counts while this is 1.
   * -
     -
     - 5
     - w1
     - 0
     - COUNT_CLEAR. Writing 1 clears the error and bit counters. Reads 0.
   * -
     -
     - 6
     - rw
     - 0
     - GENERATE. ``word`` carries the PRBS7 generator instead of the received data.
   * - 0x01
     - STATUS
     - 0
     - r
     - 0
     - CAL_DONE. Set when a calibration ends, cleared by CAL_START.
   * -
     -
     - 1
     - r
     - 0
     - CAL_BUSY. Calibration running. The ``cal`` output is this bit.
   * -
     -
     - 5:2
     - r
     - 0
     - CAL_FAIL for d0, d1, e0, e1 (bit 2 is d0). Set when that sampler's final code is
       0 or 63, or when its search reached the time-out.
   * -
     -
     - 6
     - r
     - 0
     - CAL_TIMEOUT. A search of the last calibration reached the time-out.
   * -
     -
     - 7
     - r
     - 0
     - LOCK. See below.
   * -
     -
     - 8
     - rc
     - 0
     - LOSS_OF_LOCK. Set on a slip, see below.
   * -
     -
     - 9
     - rc
     - 0
     - NO_TRANSITIONS. Set at the end of a window of 256 words in which fewer than 16
       words carried a data transition, see below.
   * - 0x02
     - KP
     - 9:0
     - rw
     - 410
     - Proportional gain in units of 2^-10 code a word (410 is 0.40 code).
   * - 0x03
     - KI
     - 9:0
     - rw
     - 16
     - Integral gain in units of 2^-16 code a word per word.
   * - 0x04
     - OVERRIDE
     - 5:0
     - rw
     - 0
     - Override target, binary code.
   * - 0x05
     - CODE
     - 5:0
     - r
     - 0
     - Current code, binary (the pins carry its Gray code).
   * - 0x06
     - INTEGRAL
     - 15:0
     - r
     - 0
     - Integral register bits 21:6, signed, in units of 2^-10 code a word.
   * - 0x08 to 0x0B
     - TRIM_D0, TRIM_D1, TRIM_E0, TRIM_E1
     - 5:0
     - rw
     - 32
     - Sampler trims, offset binary. Calibration writes them. Bus writes are ignored
       while CAL_BUSY is 1.
   * - 0x10
     - ERROR_LOW
     - 15:0
     - r
     - 0
     - Error counter bits 15:0. This read also copies the error and bit counters into a
       snapshot.
   * - 0x11
     - ERROR_HIGH
     - 15:0
     - r
     - 0
     - Error counter bits 31:16, from the snapshot.
   * - 0x12
     - BITS_LOW
     - 15:0
     - r
     - 0
     - Bit counter bits 15:0, from the snapshot.
   * - 0x13
     - BITS_HIGH
     - 15:0
     - r
     - 0
     - Bit counter bits 31:16, from the snapshot.

The two counters are coherent when ERROR_LOW is read first and the other three follow.
They then give both counts at the same word clock.

Word and votes
--------------

The 2:1 takes one half-word on the rising edge of clk125 and the next on the falling
edge, and the falling edge loads both into the word register. The half-word taken on the
rising edge is the older one and forms bits 7:0, and the one taken on the falling edge
forms bits 15:8. Bit 0 is the oldest. The votes, the calibration and the checker read the
word register. The ``word`` pins come from an output register, which takes the word
register, or the PRBS7 generator under GENERATE, on the next rising edge. ``word``
therefore changes on the rising edge of clk125 and holds for a whole period, half a word
clock after the word register loads.

Each word gives 16 Alexander votes. The first pairs the previous word's last data bit and
last edge bit with the word's own data bit 0. The others pair data bits j and j+1 with
edge bit j for j = 0 to 14. The edge bit 15 of a word votes with the next word.

Pin timing
----------

Every output leaves a flop. The output delays below are the flow's constraints, relative
to the rising edge of clk125 at the block's clock pin, with 0.2 ns of setup uncertainty
and a 5% derate. The routed logic of commit 18801e1 meets them. Its worst setup slack,
0.383 ns at the slow corner, is on the ``code`` pins, and its worst hold slack over the
whole block is 0.073 ns.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 40

   * - Pins
     - Launched on
     - Max (ns)
     - Min (ns)
     - Taken by
   * - ``word``, ``rdata``
     - rising edge
     - 5.0
     - 0.0
     - The integrator's registers on the next rising edge
   * - ``code``
     - falling edge
     - 1.6
     - 0.0
     - The interpolators' code registers after the next rising edge
   * - ``trim_d0`` to ``trim_e1``, ``cal``
     - falling edge
     - 1.6
     - 0.0
     - The samplers, as levels

The integrator thus has 5 ns of each period for its route and setup on ``word`` and
``rdata``. The pins hold at least until the rising edge, so the integrator's route must
cover its registers' hold time. The trims and ``cal`` reach no register, and calibration
lets 4 words pass after every change, so they keep the budget of the code pins. On the
inputs, each half-word changes 2.0 ns after an edge of clk125 and holds 2.0 ns either
side of the next edge, and the bus inputs arrive at most 1.6 ns and at least 0.4 ns after
the rising edge.

Word latency
------------

The worst bit of a word reaches the ``word`` pins 32.2 UI after it reaches the pads,
about 2 word clocks, against a limit of 56 UI. The output register adds half a word clock
(8 UI) of this, and the same lane gave 24.2 UI without it (fresh-clone CI run on commit
61445a9). The figure is the lane's ``latency_ui`` at tt on commit 6e86ff2, from the
schematic lane with the drawn amplifier's extraction and its demultiplexer outputs
replayed through the RTL. The replay times each word at the clk125 edge where it reaches
the pins, so it counts every register stage of the RTL.

Loop latency
------------

The votes are counted from the word register, and the filter, the accumulator and the
code register are clocked on the falling edge of clk125 as the word register is. The
code that answers a word's votes is at the ``code`` pins exactly one word clock after the
falling edge that registers that word. Counted from the oldest edge sample in a word to
the new code at the pins, the loop takes 2.5 word clocks. That sample is taken about 1.5
word clocks before the word is registered (8 UI of collection, the demultiplexer's
retime, and the half word clock for which the older half-word waits in the 2:1), using
the 13.1 to 13.7 UI pad-to-demultiplexer latency of the schematic lane runs. The
interpolators load the code through a delay of about 0.4 ns (0.55 ns at slow) after the
next rising edge of clk125, a little over half a word clock after it reaches the pins, so
the new phase follows the oldest sample by about 3 word clocks.

Filter
------

Per word the filter takes s = sign(sum of the 16 votes). With the loop running, the
integral register (22 bits, signed, saturating, units of 2^-16 code) takes s times KI,
and then the phase accumulator (16 bits, 6 integer and 10 fractional, wrapping) takes s
times KP plus the new integral register shifted right by 6 bits. The code is the
accumulator's integer part.

LOCK is updated every 256 word clocks. A window is good when the loop ran on every word,
at least 128 words had s other than 0, the sum of s lies within -63 to +63, and fewer than
2 slip pairs were seen. LOCK is set at the end of the second good window in a row and
cleared at the end of any other window. One good window is not enough, because a loop
acquiring a 300 ppm offset can balance its first window while the integral register is
still far from that offset. LOCK also clears at once on a slip and when the loop stops
running.

Slip detection
--------------

A slip pair is one of a word's 16 vote pairs whose two data bits are equal while its edge
bit has the other value. With the data samplers inside the eye, the edge bit between two
equal bits takes their value, so a slip pair needs a data sampler near a crossing or a
wrong decision. Every slip carries the data samplers across a crossing. While the loop
runs, the slip pairs of each lock window are counted, and a word that brings the count to
2 or more is a slip, as is every later word of that window with a slip pair. A slip sets
LOSS_OF_LOCK and clears LOCK at once.

We did not use a limit on runs of same-sign votes. On the model, a loop slipping at +5000
ppm gives runs of at most 8 words against up to 7 in the dither of a locked loop, and a
loop tracking 0.4 UIpp at 1 MHz gives runs of up to 51 words against 57 to 65 when it
slips at 1.2 UIpp.

A loop that starts with its data samplers near a crossing can set LOSS_OF_LOCK while it
acquires, so software reads STATUS once when LOCK is first seen and watches the bit from
then on. The loop does not run under FREEZE or OVERRIDE_ENABLE, so a bathtub scan sets
neither bit.

Calibration
-----------

Calibration asserts ``cal`` and searches the trim of every sampler from the MSB, each
sampler on its own. Each step sets the trial bit, lets 4 words pass for the new trim to
reach the word register, and counts the sampler's 1 decisions over the next 256 words
(2048 decisions). The step ends on a clear majority, which is more than 17/32 or fewer
than 15/32 of the decisions being 1 (more than 1088 or fewer than 960). A tally between
the two extends the step by a second block of 256 words on the same trim, counted together
with the first, and that block ends the step on the bare majority (more than 2048 of
4096). The trial bit is kept when more than half of the step's decisions were 1.

A search without an extended step takes 1560 word clocks, and an extended step adds 256. A
working sampler extends at most one step, as every other trial threshold lies a code or
more from its offset, which gives a clear majority unless the noise spans several codes. A
search that has not ended 2048 word clocks after CAL_START has reached the time-out. It
stops there with its trim at its last value, and sets that sampler's CAL_FAIL bit and
CAL_TIMEOUT. A sampler that decides at random extends nearly every step and so reaches the
time-out in its fourth or fifth step, while the other searches go on as before. A final
code of 0 or 63 also sets that sampler's CAL_FAIL bit. Calibration ends, and CAL_BUSY
falls, when every search has ended.

The samplers' bits in a word are d0 on the even data bits, d1 on the odd data bits, e0 on
the even edge bits and e1 on the odd edge bits.

PRBS7
-----

The generator and the checker use x^7 + x^6 + 1, with bit n equal to bit n-6 XOR bit
n-7. After reset the generator starts from seven ones, so its first bits are 0000001.
The checker predicts each received bit from the seven before it, so it needs no seed.
The first word after CHECK_ENABLE is set only fills its history. After that every word
adds 16 to the bit counter, and each bit that differs from its prediction adds one error.
A single flipped bit therefore counts as 3 errors. Both counters stop at 2^32 - 1.

Transitions
-----------

With the far end silent, every sampler decides on its own offset and the noise. A residual
offset that holds both data samplers at one value gives constant data, which the checker
predicts without error. The data transitions are therefore watched in windows of 256
words that run whether or not the checker counts. A word carries a transition when two
adjacent data bits differ, its bit 0 and the previous word's bit 15 included. A window in
which fewer than 16 words carry one sets NO_TRANSITIONS. Calibration cuts the samplers off
the input, so it holds the window at its start. Data samplers that follow the noise give
random data instead, and the checker then counts an error on about half the bits.

Reset
-----

``rst_n`` is asserted low. Inside, it clears every flop at once and is released through
two flops on the falling edge of clk125.
