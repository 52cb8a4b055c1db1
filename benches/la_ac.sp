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
vsense_la vdd vdd_la 0   ; amplifier supply current
xla corep coren outp outn vcm_ref ibias_la vdd_la 0 la
xbias iref ibias_la ibias_pi ibias_c2c ibias_dac vcm_ref vdd 0 bias

* ROUTE TO THE SAMPLERS
* The amplifier's layout ends at its pins, and the top-level route to the four samplers is drawn
* by no layout, so its estimate stays beside them.
cwp outp 0 30f   ; route estimate
cwn outn 0 30f   ; route estimate

* TAIL COPIES
* The extraction renumbers the tail fingers, so each tail's operating point is read from a copy
* of one of its fingers held at that tail's own gate and drain voltages.
egate gate_copy 0 ibias_la 0 1
edrain1 drain_copy1 0 xla.t1 0 1
edrain2 drain_copy2 0 xla.t2 0 1
edrain3 drain_copy3 0 xla.t3 0 1
xtail1 drain_copy1 gate_copy 0 0 sg13_lv_nmos w=26u l=0.5u   ; stage 1 finger
xtail2 drain_copy2 gate_copy 0 0 sg13_lv_nmos w=36u l=0.5u   ; stage 2 finger
xtail3 drain_copy3 gate_copy 0 0 sg13_lv_nmos w=35u l=0.5u   ; stage 3 finger

* SAMPLER LOAD
* Half-rate quadrature clocks hold two samplers in evaluation at every instant, with their input
* pairs on and their drains discharged, and two in reset. The clocks are static levels here,
* and the AC runs once with all four in reset and once with two evaluating. The four samplers
* load the same nodes alike, so either pair stands for both halves of the clocking.
vtrim5 trimhi 0 {vdd}
vclkd clkd 0 0
vclke clke 0 0
vclkdb clkdb 0 0
vclkeb clkeb 0 0
xs0 outp outn clkd 0 trimhi 0 0 0 0 0 q0 qb0 ibias_dac vcm_ref vdd 0 sampler
xs1 outp outn clkdb 0 trimhi 0 0 0 0 0 q1 qb1 ibias_dac vcm_ref vdd 0 sampler
xs2 outp outn clke 0 trimhi 0 0 0 0 0 q2 qb2 ibias_dac vcm_ref vdd 0 sampler
xs3 outp outn clkeb 0 trimhi 0 0 0 0 0 q3 qb3 ibias_dac vcm_ref vdd 0 sampler

.control
* Vectors made before the first analysis stay visible in every plot.
let gain_db_state = vector(2)
let bw_ghz_state = vector(2)
let peaking_db_state = vector(2)
let state = 0
let hp_corner_khz = 0

* OPERATING POINT
op
let tail1_v = v(xla.t1)
let tail2_v = v(xla.t2)
let tail3_v = v(xla.t3)
let vcm_ref_v = v(vcm_ref)
let out_cm_v = (v(outp) + v(outn)) / 2
print tail1_v tail2_v tail3_v vcm_ref_v out_cm_v

* TAIL SATURATION
let tail1_margin_mv = (v(xla.t1) - @n.xtail1.nsg13_lv_nmos[vdss]) * 1000
let tail2_margin_mv = (v(xla.t2) - @n.xtail2.nsg13_lv_nmos[vdss]) * 1000
let tail3_margin_mv = (v(xla.t3) - @n.xtail3.nsg13_lv_nmos[vdss]) * 1000
let tail1_gm_gds = @n.xtail1.nsg13_lv_nmos[gm] / @n.xtail1.nsg13_lv_nmos[gds]
let tail2_gm_gds = @n.xtail2.nsg13_lv_nmos[gm] / @n.xtail2.nsg13_lv_nmos[gds]
let tail3_gm_gds = @n.xtail3.nsg13_lv_nmos[gm] / @n.xtail3.nsg13_lv_nmos[gds]
let tail_margin_mv = tail1_margin_mv
if tail2_margin_mv < tail_margin_mv
  let tail_margin_mv = tail2_margin_mv
end
if tail3_margin_mv < tail_margin_mv
  let tail_margin_mv = tail3_margin_mv
end
let la_supply_ma = i(vsense_la) * 1000
print tail1_margin_mv tail2_margin_mv tail3_margin_mv tail_margin_mv
print tail1_gm_gds tail2_gm_gds tail3_gm_gds la_supply_ma

let vdd_op = v(vdd)
set clock_high = "$&vdd_op"

* GAIN OVER HALF THE SOURCE EMF
* Two clock states: all in reset, then d and eb evaluating.
while state < 2
  if state = 1
    alter @vclkd[dc] = $clock_high
    alter @vclkeb[dc] = $clock_high
  end
  ac dec 50 10k 20g
  let gain = vdb(outp, outn) - vdb(emfp, emfn) + 6.0206
  * low-frequency gain at 100 MHz, above the offset-loop corner
  meas ac gain_lf find gain at=100e6
  meas ac gain_top max gain from=100e6 to=20e9
  let level_3db = gain_lf - 3
  meas ac f3db when gain=level_3db fall=last
  let gain_db_state[state] = gain_lf
  let bw_ghz_state[state] = f3db / 1e9
  let peaking_db_state[state] = gain_top - gain_lf
  if state = 0
    * OFFSET-LOOP CORNER
    meas ac fhp when gain=level_3db rise=1
    let hp_corner_khz[0] = fhp / 1e3
  end
  let state = state + 1
end

* WORST STATE
let gain_db = gain_db_state[0]
let bw_ghz = bw_ghz_state[0]
let peaking_db = peaking_db_state[0]
let state = 1
while state < 2
  if gain_db_state[state] < gain_db
    let gain_db = gain_db_state[state]
  end
  if bw_ghz_state[state] < bw_ghz
    let bw_ghz = bw_ghz_state[state]
  end
  if peaking_db_state[state] > peaking_db
    let peaking_db = peaking_db_state[state]
  end
  let state = state + 1
end
if peaking_db < 0
  let peaking_db = 0
end
let bw_reset_ghz = bw_ghz_state[0]
let bw_clocked_ghz = bw_ghz_state[1]
let bw_clock_change_pct = 100 * (bw_reset_ghz - bw_ghz) / bw_reset_ghz
print gain_db bw_ghz peaking_db hp_corner_khz
print bw_reset_ghz bw_clocked_ghz bw_clock_change_pct
.endc

.end
