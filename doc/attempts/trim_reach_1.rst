trim_reach, attempt 1
=====================

Rows: ``trim_reach_low`` and ``trim_reach_high``, the threshold at code 32 less that at
code 0, and at code 63 less that at code 32, at least 60 mV in every one of 20 mismatch
samples at tt, slow and fast (``sampler`` bench, schematic).

Change tried: calibration switches of 3u/0.39u with gate capacitors of about 3.1 fF
(commit 386938b), then trim diodes narrowed from 0.87 to 0.86 um, which raises the DAC
gain by 1.2% (commit d7842cd). The cells stayed at 0.15u/5.5u and the reference devices
``xmk_dac`` (0.15u/0.8u) and ``xmn_dac`` (0.15u/0.5u, m=3) as they were.

Result on d7842cd (deck of 8b694f3, amplifier extracted for its common mode):

=========  =====================  =====================
Corner     Reach below code 32    Reach above code 32
=========  =====================  =====================
tt         58.6 mV                58.1 mV or less
slow       60.6 mV                59.9 mV
fast       59.9 mV                58.9 mV
=========  =====================  =====================

Lowest of 20 samples at each corner, 2 of 60 samples short below code 32 and 6 above.
At sscold (``corners/crossed.toml``) 3 and 1 of 20 were short (59.6 and 58.6 mV).
Without mismatch ``sampler_codes`` gave -61.95 / +61.58 mV at tt and a mean step of 1.95
to 1.99 mV over the corners.

Why it fell short: the reach spreads with a sigma of about 2 mV, and an LSB of at most
2 mV caps the nominal range near +-63 mV, so a sample 1.5 sigma low misses. The gain
change moved the nominal ends by about 1%, far less than the spread.

The same circuit after the amplifier's bias change (commit 413d7f5, which lowered the
sampler common mode by 55 to 70 mV) gives at tt a lowest reach of 58.6 mV below code 32
and 58.1 mV or less above it, 1 and 2 of 20 samples short, sigma 2.0 and 1.9 mV, and
-62.2 / +61.8 mV without mismatch.
