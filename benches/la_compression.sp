la_compression: limiting amplifier output swing at the largest far-end level

.param emf=0.2   ; differential EMF peak-to-peak, twice the nominal 50 mVppd into a matched load

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref 50u

* FAR END
* 100 MHz square wave with 100 ps edges, slow enough for the output to settle each half period.
* It starts from zero so that the coupling capacitors begin at the mean of the wave.
.param high={emf/4}
vsp emfp 0 dc 0 ac 0.5 pwl(0 0 1n 0 1.1n {high} 6n {high} 6.1n {-high} 11n {-high} 11.1n {high}
+ 16n {high} 16.1n {-high} 21n {-high} 21.1n {high} 26n {high})
vsn emfn 0 dc 0 ac -0.5 pwl(0 0 1n 0 1.1n {-high} 6n {-high} 6.1n {high} 11n {high} 11.1n {-high}
+ 16n {-high} 16.1n {high} 21n {high} 21.1n {-high} 26n {-high})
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
* SMALL-SIGNAL GAIN AT 100 MHZ
ac lin 1 100e6 100e6
let gain_lin = mag(v(outp) - v(outn)) / 0.5
let gain_db = db(gain_lin)

* LARGE SIGNAL
* The largest step was the 5 ps print step. 20 ps moves the figures by less than 0.0001 dB
* for a quarter of the CPU, because they are averages over settled half-periods.
tran 5p 22n 0 20p
let vod = v(outp) - v(outn)
* input level into a matched load, half the EMF
let vfar = (v(emfp) - v(emfn)) / 2
meas tran out_high avg vod from=14n to=15.9n
meas tran out_low avg vod from=19n to=20.9n
meas tran far_high avg vfar from=14n to=15.9n
meas tran far_low avg vfar from=19n to=20.9n
meas tran outp_high max v(outp) from=11n to=21n
meas tran outp_low min v(outp) from=11n to=21n
let in_ppd_mv = (far_high - far_low) * 1000
let out_ppd_mv = (out_high - out_low) * 1000
let out_pp_se_mv = (outp_high - outp_low) * 1000
let gain_db = ac1.gain_db
let linear_ppd_mv = ac1.gain_lin * in_ppd_mv
let compression_db = db(linear_ppd_mv / out_ppd_mv)
print gain_db in_ppd_mv out_ppd_mv out_pp_se_mv linear_ppd_mv compression_db
.endc

.end
