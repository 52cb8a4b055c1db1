lane_decision_delay, attempt 2
==============================

Row: decision delay implied by the transistor samplers' Alexander votes at the trained
code, less the model's aperture delay, within +-4 ps at tt, slow and fast (``lane``
bench, schematic with the extracted amplifier, model figures from the same run).

Change tried: the model's mean PRBS7 edge at the sampler input in place of the linear
ramp at the median crossing slope, in the model's sampler deck. Trial on the circuits
of commit 7b31218, not committed.

Result: 10.9 ps at slow against 12.4 ps from the committed ramp, and the votes of that
commit's lane implied at least 17.74 ps there. Figures at tt and fast were not recorded.
The curved edge moved the delay away from the votes, so the shape of the data edge is
not what the ramp leaves out.
