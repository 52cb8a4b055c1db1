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
   * -
     -
     - 10
     - r
     - 0
     - SETTLED. The last lock window was good and its votes balanced, see below.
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
at least 128 words had s other than 0, and fewer than 2 slip pairs were seen. LOCK is set
at the end of the second good window in a row and cleared at the end of any other window,
so a single clean window between slips does not show LOCK. LOCK also clears at once on a
slip and when the loop stops running.

The sum of s is no part of LOCK, because the votes stay one-sided for a whole window
while the loop tracks slow jitter without error. With the far end at +300 ppm and 1.5
UIpp at 100 kHz, or 1.0 UIpp at 300 kHz, LOCK was read in 48 of 48 STATUS polls, one a
window, with no slip pair and no checker error in 196,640 bits each (RTL around the
model, commit 17da1b8). The same cases on the RTL of commit 5c955da, whose good window
also needed a sum within -63 to +63, read LOCK in 20 and 19 of 48 polls.

SETTLED is updated at the end of every window as well. It is set when that window was
good and its sum of s lay within -63 to +63, and cleared at the end of any other window
and when the loop stops running. It is not sticky, and a slip clears it only at the end
of the window. The mean s of a tracking loop is (offset - integral) / KP, where the offset
is the far end's phase drift a word, so a set bit puts the integral register within a
quarter of KP of that drift averaged over the window. At the reset KP of 410 that is
about 100 INTEGRAL units, or 195 ppm. It does not show that the integral has reached the
offset. From a cleared integral at +300 ppm, LOCK was first read 648 word clocks after
CDR_ENABLE and SETTLED 904, with INTEGRAL at -69 of the -157 that the offset needs (RTL
around the model, commit 17da1b8). A far end faster than the local clock needs a falling
code, so its INTEGRAL is negative.

Software can wait for SETTLED after LOCK to know that the integral has taken up the
frequency offset to within about 195 ppm, for example before it reads INTEGRAL as an
estimate of that offset. With SETTLED set, at least three quarters of KP (0.30 code a
word at the reset KP) are left for the proportional path to follow jitter, a little less
than the 0.32 code a word of 0.4 UIpp at 1 MHz. SETTLED may fall while LOCK holds, under
slow jitter (it was read in 33 and 31 of the 48 polls of the cases above) and after a
change of the far end's frequency, and neither is a fault. Slips are reported by
LOSS_OF_LOCK alone.

Slip detection
--------------

A slip pair is one of a word's 16 vote pairs whose two data bits are equal while its edge
bit has the other value. With the data samplers inside the eye, the edge bit between two
equal bits takes their value, so a slip pair needs a data sampler near a crossing or a
wrong decision. Every slip carries the data samplers across a crossing. While the loop
runs, the slip pairs of each lock window are counted, and a word that brings the count to
2 or more is a slip, as is every later word of that window with a slip pair. A slip sets
LOSS_OF_LOCK and clears LOCK at once. LOSS_OF_LOCK must be read within two windows (512
word clocks) of the first half-word in which a data sample lies across a bit edge. On the
RTL around the model (commit 17da1b8), with STATUS read every 8 word clocks, it was read
9 word clocks after that half-word at 1.2 UIpp, 1 MHz and +300 ppm, and 19 word clocks
after it at +5000 ppm.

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

Bring-up sweep
--------------

``bringup run`` calibrates, waits for LOCK and watches it, and then measures the bathtub one
code at a time from 32 codes below the loop's code to 32 above. Each point is counted in a
frozen interval of its own:

- CONTROL gets FREEZE and COUNT_CLEAR, and CODE is read.
- OVERRIDE takes the point's code and OVERRIDE_ENABLE walks there.
- The errors and bits are the difference of two counter snapshots at least the requested
  bits apart, so the walks and the relock never count.
- The code walks back to the frozen code, FREEZE and OVERRIDE_ENABLE are cleared, and the
  loop runs while CODE is read four times, then STATUS (LOSS_OF_LOCK ends the run with
  status 10) and the counters, which give the interval's length in bits.

The code read at a freeze carries the loop's dither of about one code, so the offsets count
from a mean of the loop's recent codes (about 8 reads), rounded and moved only when the
mean leaves it by more than 0.75 code. The fraction left over is printed as the point's
phase, and the edges of the bathtub are placed at the phases.

Drift
~~~~~

A far end that runs off frequency moves the eye while the loop is frozen. When the loop runs
again it follows, and the CODE reads after a freeze show the movement. Every read adds its
movement since the read before, taken the shorter way round the 64 codes, so the sum over
the sweep is the loop's whole movement. The tool prints it in codes a point and as the far
end's offset, -10^6 × codes / (32 × bits) in ppm. A positive offset lowers the code.

A point whose interval drifts by d codes averages the error rate over d codes of phase,
which narrows the bathtub by up to d codes. The width row allows 0.0625 UI (2 codes) for
the code steps at the two edges and the interpolator's uneven steps, and we give drift a
quarter of it. A bathtub therefore holds while the drift is at most 0.5 code (1/64 UI) an
interval. With 10000 bits a point an interval lasts about 11,400 bits in the bringup bench
(commit 31f2dc7, RTL in Icarus around the model), which puts the bound at 0.5 / (32 × 11,400) = 1.4e-6, or 1.4 ppm. The default of 20000
bits halves it to about 0.7 ppm.

The loop settles every 32 codes, because d0 and d1 swap eyes, so the movement after a
frozen interval is known only while it stays well inside 16 codes. Before the sweep the
tool therefore measures the drift with the loop tracking. It reads CODE eight times between
counter reads until at least one point's bits have passed, and those reads are too close
together for any offset the loop can follow to be mistaken. The tool exits with status 12
(drift) in any of these cases:

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Check
     - Limit
     - Reason
   * - Probe, loop tracking, before the sweep
     - 4 codes in one point's bits
     - Each reading carries up to 2 codes of dither, so a point then drifts at most about
       6 codes and a frozen interval of twice its bits stays short of 16.
   * - One frozen interval
     - 8 codes
     - A larger movement is too near the 16 codes at which the loop would settle on the
       neighbouring eye to be trusted.
   * - Sweep, after every point
     - 0.5 code a point, with 4 codes of room for dither until the last point
     - The drift bound above.

The probe assumes CODE reads less than about 40 word clocks apart, which keeps the
movement between reads under 16 codes at the 780 ppm that the proportional path alone
follows (0.4 code a word). The bringup bench reads every three word clocks.
