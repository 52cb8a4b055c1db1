la_ac: pad, termination and limiting amplifier into four samplers

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref 50u

* FAR END
vsp emfp 0 dc 0 ac 0.5
vsn emfn 0 dc 0 ac -0.5
rsp emfp farp 50
rsn emfn farn 50
ccp farp padp 10n   ; AC coupling at the far end
ccn farn padn 10n

* PADS
xpadp padp corep vdd 0 rx_pad
xpadn padn coren vdd 0 rx_pad

* AMPLIFIER AND BIAS
xla corep coren outp outn vcm_ref ibias_la vdd 0 la
xbias iref ibias_la ibias_pi ibias_c2c ibias_dac vcm_ref vdd 0 bias

* SAMPLER LOAD
vtrim5 trimhi 0 {vdd}
xs0 outp outn 0 0 trimhi 0 0 0 0 0 q0 qb0 ibias_dac vcm_ref vdd 0 sampler
xs1 outp outn 0 0 trimhi 0 0 0 0 0 q1 qb1 ibias_dac vcm_ref vdd 0 sampler
xs2 outp outn 0 0 trimhi 0 0 0 0 0 q2 qb2 ibias_dac vcm_ref vdd 0 sampler
xs3 outp outn 0 0 trimhi 0 0 0 0 0 q3 qb3 ibias_dac vcm_ref vdd 0 sampler

.control
* OPERATING POINT
op
let tail1_v = v(xla.t1)
let tail2_v = v(xla.t2)
let tail3_v = v(xla.t3)
let vcm_ref_v = v(vcm_ref)
let out_cm_v = (v(outp) + v(outn)) / 2
print tail1_v tail2_v tail3_v vcm_ref_v out_cm_v

* GAIN OVER HALF THE SOURCE EMF
ac dec 50 10k 20g
let gain = vdb(outp, outn) - vdb(emfp, emfn) + 6.0206
* low-frequency gain at 100 MHz, above the offset-loop corner
meas ac gain_db find gain at=100e6
meas ac gain_max max gain from=100e6 to=20e9
let level_3db = gain_db - 3
meas ac f3db when gain=level_3db fall=last
let bw_ghz = f3db / 1e9
let peaking_db = gain_max - gain_db
if peaking_db < 0
  let peaking_db = 0
end
print bw_ghz peaking_db

* OFFSET-LOOP CORNER
meas ac fhp when gain=level_3db rise=1
let hp_corner_khz = fhp / 1e3
print hp_corner_khz
.endc

.end
