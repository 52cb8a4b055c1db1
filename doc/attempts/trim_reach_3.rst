trim_reach, attempt 3
=====================

Rows: ``trim_reach_low`` and ``trim_reach_high`` (``sampler`` bench, 20 mismatch samples at
tt, slow and fast, at least 60 mV, schematic).

Change tried (trials on commit 413d7f5, not committed): the limit of any resizing of the
trim DAC. Every device of the sampler's trim DAC (cells, steering switches, diodes,
injectors and bit inverters) and the six ``*_dac`` devices of the bias block were set free
of mismatch (``mm_ok=0``), as if they were infinitely large. A second copy also set every
other device of the bias block free of mismatch, leaving the StrongARM, the input and cal
switches and the amplifier's common mode under mismatch.

============================  ==============  ===============  ===============
Trial, corner                 Lowest below    Lowest above     Sigma (mV)
============================  ==============  ===============  ===============
DAC ideal, tt                 59.9 (1 short)  58.1 (2 short)   1.34 / 1.32
DAC ideal, slow               61.4            60.1             0.83 / 0.72
DAC ideal, fast               59.4 (1 short)  58.1 (1 short)   1.55 / 1.54
DAC and bias ideal, tt        62.4            60.9             0.30 / 0.34
============================  ==============  ===============  ===============

The reach is in mV, read in the bench's 58 to 66 mV window, so 58.1 means 58.1 mV or less.
Turning mismatch off changes the draws of the devices after it in the netlist, so the
samples do not compare one for one. Sample 4 was the lowest above code 32 in the
unchanged circuit at tt and fast and in every DAC-ideal run, since the bias block comes
first and keeps its draws. The copy with the whole bias block ideal was run at tt only.

Why it fell short: with the trim DAC free of mismatch the reach still spreads with a sigma
of 1.3 to 1.55 mV at tt and fast and misses, so no size of the DAC devices meets the rows
at those corners. The spread comes from the rest of the bias block, which the reference
copies. ``xmk_dac`` takes its
current at ``vcm_ref``, which moves with the current of the short-channel constant-gm
core (``xmn1``, ``xmn2``), and ``xmr_dac`` and ``xmn_dac`` copy iref through the 2u/0.5u
diode ``xmr``. With the bias block free of mismatch as well, the StrongARM, its switches
and the amplifier's common mode leave a sigma of about 0.3 mV.
