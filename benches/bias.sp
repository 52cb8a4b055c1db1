bias: constant-gm core current and vcm_ref over the supply range

* SUPPLY AND REFERENCE
* The ramps serve the power-up run at the end. The operating points use the DC values.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iiref vdd iref dc 50u pwl(0 0 1u 50u)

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

* POWER-UP
* An operating point can land on the zero-current state, so the block is also brought up
* from zero by ramping the supply and the reference together, and the core current at the
* end is held against the operating point at the corner's supply.
save v(vdd) @n.xbias.xmn1.nsg13_lv_nmos[ids]
tran 5n 3u uic
let core_tran = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
meas tran startup_ua find core_tran at=2.9u
meas tran startup_vdd find v(vdd) at=2.9u
let startup_ref = 0
let k = 0
while k < 3
  if abs(supply[k] - startup_vdd) < 1e-3
    let startup_ref = core_ua[k]
  end
  let k = k + 1
end
let startup_error_pct = 100*abs(startup_ua - startup_ref)/startup_ref
echo "startup_ua = $&startup_ua"
echo "startup_error_pct = $&startup_error_pct"
rusage all
.endc

.end
