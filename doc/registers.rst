Logic registers
===============

The register bus of ``rx_logic`` is synchronous to clk125. ``write`` and ``read`` are
sampled on the rising edge of clk125 together with ``addr`` and ``wdata``. A read loads
``rdata`` on that edge, and ``rdata`` holds the value until the next read. Every register
is 16 bits wide. Unused bits and unused addresses read 0, and writes to them are ignored.
The datapath runs on the falling edge of clk125. A write takes effect there on the first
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
       0 or 63, or on a time-out.
   * -
     -
     - 6
     - r
     - 0
     - CAL_TIMEOUT. The last calibration ended on its time-out.
   * -
     -
     - 7
     - r
     - 0
     - LOCK. See below.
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
edge, and the falling edge loads both into the word register, so ``word`` changes on the
falling edge. The half-word taken on the rising edge is the older one and forms
``word[7:0]``, and the one taken on the falling edge forms ``word[15:8]``. Bit 0 of
``word`` is the oldest.

Each word gives 16 Alexander votes. The first pairs the previous word's last data bit and
last edge bit with the word's own data bit 0. The others pair data bits j and j+1 with
edge bit j for j = 0 to 14. The edge bit 15 of a word votes with the next word.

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

LOCK is updated every 256 word clocks. It is set when, over that window, the loop ran on
every word, at least 128 words had s other than 0, and the sum of s lies within -63 to
+63. It clears at once when the loop stops running.

Calibration
-----------

Calibration asserts ``cal`` and searches each sampler's trim from the MSB. Each step sets
the trial bit, lets 4 words pass for the new trim to reach the word register, counts the
sampler's 1 decisions over the next 256 words (2048 decisions), and keeps the bit when
more than 1024 were 1. The six steps take 1560 word clocks. A final code of 0 or 63 sets
that sampler's CAL_FAIL bit. A calibration that has not finished after 2048 word clocks
ends with CAL_TIMEOUT and every CAL_FAIL bit set, and the trims keep their last values.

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

Reset
-----

``rst_n`` is asserted low. Inside, it clears every flop at once and is released through
two flops on the falling edge of clk125.
