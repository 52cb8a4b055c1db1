bias: constant-gm core current and vcm_ref over the supply range

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref 50u

* DEVICE UNDER TEST
xbias iref ibias_la ibias_pi ibias_c2c ibias_dac vcm_ref vdd 0 bias

* AMPLIFIER
* Its termination centre tap loads vcm_ref and its tails take ibias_la, as in the slice. The
* inputs rest on the termination, as behind the AC-coupled pads.
xla inp inn outp outn vcm_ref ibias_la vdd 0 la

.control
set num_threads=1

* Vectors made before the first analysis stay visible in every plot.
let core_ua = vector(3)
let vcm_ref_v = vector(3)
let supply = vector(3)
let supply[0] = 1.14
let supply[1] = 1.2
let supply[2] = 1.26
let k = 0
let level = 0

* SUPPLY STEPS
* The core current is read at xmn1, the diode of the constant-gm pair.
while k < 3
  let level = supply[k]
  alter vdd dc = $&level
  op
  let core_ua[k] = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
  let vcm_ref_v[k] = v(vcm_ref)
  let k = k + 1
end

let core_ua_114 = core_ua[0]
let core_ua_120 = core_ua[1]
let core_ua_126 = core_ua[2]
let vcm_ref_114 = vcm_ref_v[0]
let vcm_ref_120 = vcm_ref_v[1]
let vcm_ref_126 = vcm_ref_v[2]
let core_change_pct = 100*abs(core_ua[2]-core_ua[0])/core_ua[1]
let vcm_ref_change_mv = 1000*(vcm_ref_v[2]-vcm_ref_v[0])
echo "core_ua_114 = $&core_ua_114"
echo "core_ua_120 = $&core_ua_120"
echo "core_ua_126 = $&core_ua_126"
echo "vcm_ref_114 = $&vcm_ref_114"
echo "vcm_ref_120 = $&vcm_ref_120"
echo "vcm_ref_126 = $&vcm_ref_126"
echo "core_change_pct = $&core_change_pct"
echo "vcm_ref_change_mv = $&vcm_ref_change_mv"
rusage all
.endc

.end
