la_offset: amplifier output offset with the offset loop closed, one mismatch sample a run

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref 50u

* FAR END
rsp farp 0 50
rsn farn 0 50
ccp farp padp 10n   ; AC coupling at the far end
ccn farn padn 10n

* PADS
xpadp padp corep vdd 0 rx_pad
xpadn padn coren vdd 0 rx_pad

* AMPLIFIER AND BIAS
xla corep coren outp outn vcm_ref ibias_la vdd 0 la
xbias iref ibias_la ibias_pi ibias_c2c ibias_dac vcm_ref vdd 0 bias

* ROUTE TO THE SAMPLERS
* The amplifier's layout ends at its pins, and the top-level route to the four samplers is drawn
* by no layout, so its estimate stays beside them.
cwp outp 0 30f   ; route estimate
cwn outn 0 30f   ; route estimate

* SAMPLER LOAD
vtrim5 trimhi 0 {vdd}
xs0 outp outn 0 0 trimhi 0 0 0 0 0 q0 qb0 ibias_dac vcm_ref vdd 0 sampler
xs1 outp outn 0 0 trimhi 0 0 0 0 0 q1 qb1 ibias_dac vcm_ref vdd 0 sampler
xs2 outp outn 0 0 trimhi 0 0 0 0 0 q2 qb2 ibias_dac vcm_ref vdd 0 sampler
xs3 outp outn 0 0 trimhi 0 0 0 0 0 q3 qb3 ibias_dac vcm_ref vdd 0 sampler

.control
set num_threads=1
op
let out_offset_signed_mv = (v(outp) - v(outn)) * 1000
let out_offset_mv = abs(out_offset_signed_mv)
let stage1_offset_mv = (v(xla.o1p) - v(xla.o1n)) * 1000
let loop_filter_mv = (v(xla.fp) - v(xla.fn)) * 1000
print out_offset_signed_mv out_offset_mv stage1_offset_mv loop_filter_mv
.endc

.end
