lane_decision_delay, attempt 1
==============================

Row: decision delay implied by the transistor samplers' Alexander votes at the trained
code, less the model's aperture delay, within +-4 ps at tt, slow and fast (``lane``
bench, schematic with the extracted amplifier, model figures from the same run).

Change tried: the aperture sampler's clock in the model's sampler deck taken from the
slice's own converter (``c2c``), driven by a 1 GHz sine at the interpolator's output
swing, with a sampler and four pin inverters on each converter output as in the slice.
Trial on the circuits of commit 7b31218, not committed.

Result: an aperture delay of 14.0 ps at slow against 12.4 ps from the committed deck,
and 11.3 ps at tt against 14.0 ps. Fast was not recorded. On the lane of commit 7b31218
the votes implied 13.27 ps at tt and at least 17.74 ps at slow (98.8% of them late), so
the trial moved tt from -0.72 to +1.97 ps off the votes and left slow at least 3.7 ps
short. The converter's clock lowered the delay at tt and raised it at slow, and no
single change of the clock moved both corners towards the votes.
