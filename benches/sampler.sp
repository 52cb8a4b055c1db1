sampler mismatch: untrimmed offset, trim search, trimmed residual and trim reach

.param code=32 vin=0 calon=0
.param b5={floor(code/32)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iiref vdd iref 50u
xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd 0 bias

* CLOCK AND CONTROLS
vclk clk 0 pulse(0 {vdd} 0.1n 35p 35p 465p 1n)
vcal cal 0 {calon*vdd}
vt5 trim5 0 {b5*vdd}
vt4 trim4 0 {b4*vdd}
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}

* AMPLIFIER SIDE
vsrcp srcp cm {vin/2}
vsrcn cm srcn {vin/2}
rsrcp srcp inp 300   ; amplifier output resistance
rsrcn srcn inn 300

* DEVICE UNDER TEST
xdut inp inn clk cal trim5 trim4 trim3 trim2 trim1 trim0 q qb ib_dac vcm_ref vdd 0 sampler
cloadq q 0 3f     ; demux input
cloadqb qb 0 3f   ; demux input

* AMPLIFIER
* Its inputs rest at the termination's common mode, as behind the AC-coupled pads, and its
* outputs set the common mode of the sampler inputs. Its own offset stays out of the figure.
* The control section reads that common mode from an operating point and then drops the
* amplifier, whose extraction would otherwise double the cost of every transient while it
* only holds a DC level. It comes last, so the mismatch draws before it stay the same
* across the reset.
.param amplifier=1 amplifier_cm=0
.if (amplifier == 1)
xla lainp lainn laoutp laoutn vcm_ref ib_la vdd 0 la
bcm cm 0 v = 0.5*(v(laoutp)+v(laoutn))
.else
vcm cm 0 {amplifier_cm}
xrtap vcm_ref tap 0 rsil w=0.5u l=71.55u   ; the amplifier's load on vcm_ref, its centre tap
xctap tap 0 cap_cmim w=25.8u l=25.8u
.endif

.control
set num_threads=1

* Control vectors are made before the first run because vectors made later are lost with each new plot.
* Each step alters the source values in place. alterparam and reset would expand the whole
* netlist again, about a third of the bench's CPU.
let n = 0
let k = 0
let lo = 0
let hi = 0
let mid = 0
let half = 0
let vq = 0
let tread = 0
let ones = 0
let bit = 0
let trial = 0
let final = 0
let untrimmed = 0
let trimmed = 0
let side = 0
let rest = 0
let weight = 0
let level = 0
let vsupply = 0
let centre = 0
let towards = 0
let reach = 0
let reach_low = 0
let reach_high = 0
let window = 0
let bottom = 0
let steps = 0
let again = 0
let counted = 0
let tend = 0

* AMPLIFIER COMMON MODE
op
let cm_op = v(cm)
alterparam amplifier_cm = $&cm_op
alterparam amplifier = 0
reset

* UNTRIMMED OFFSET
* Threshold at the centre code 32 through the input switches, cal deasserted. Each trial
* takes two decisions at the same input and keeps the second, which follows a real one.
* 8 steps over +-32 mV leave a 0.25 mV bin, fine enough to take the trim's reach from. A
* threshold in an outer bin may lie beyond it, so the search then runs again over +-128 mV
* in 10 steps, on the same bins.
let window = 0.032
let steps = 8
let again = 1
while again > 0
  let lo = -window
  let hi = window
  let n = 0
  while n < steps
    let mid = (lo+hi)/2
    let side = mid/2
    alter vsrcp dc = $&side
    alter vsrcn dc = $&side
    tran 4p 1.5n 0 20p
    let vsupply = v(vdd)[0]
    let half = vsupply/2
    let vq = v(q)[length(v(q))-1]
    if vq > half
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let again = ((hi gt window*0.999) + (lo lt -window*0.999))*(window lt 0.1)
  let window = 0.128
  let steps = 10
end
let untrimmed = (lo+hi)/2*1000

* TRIM SEARCH
* Successive approximation from the MSB with cal asserted and the amplifier side at zero: the
* trial bit stays when at least 3 of 4 decisions are 1 (threshold still below zero). One
* decision near balance is a coin toss, so each step counts four. The first three decisions
* settle the vote unless exactly two are 1, and only then does the step run again for the
* whole 3.56 ns and count all four.
alter vcal dc = $&vsupply
alter vsrcp dc = 0
alter vsrcn dc = 0
let final = 0
let bit = 32
while bit >= 1
  let trial = final + bit
  let rest = trial
  let weight = 32
  foreach name vt5 vt4 vt3 vt2 vt1 vt0
    let level = floor(rest/weight)*vsupply
    let rest = rest - floor(rest/weight)*weight
    alter $name dc = $&level
    let weight = weight/2
  end
  let counted = 3
  let tend = 2.56e-9
  while counted > 0
    tran 4p $&tend 0 20p
    let half = v(vdd)[0]/2
    let ones = 0
    let k = 0
    while k < counted
      let tread = 0.55e-9 + k*1e-9
      meas tran vq find v(q) at=$&tread
      if vq > half
        let ones = ones + 1
      end
      let k = k + 1
    end
    let counted = (ones eq 2)*(counted eq 3)*4
    let tend = 3.56e-9
  end
  if ones >= 3
    let final = trial
  end
  let bit = floor(bit/2)
end

* TRIMMED RESIDUAL
* Threshold at the final code, cal deasserted, through the input switches again. 5 steps
* over +-4 mV leave a 0.25 mV bin. A residual in an outer bin runs again over +-16 mV in
* 7 steps on the same bins, and one beyond that range reads 15.9 mV.
alter vcal dc = 0
let rest = final
let weight = 32
foreach name vt5 vt4 vt3 vt2 vt1 vt0
  let level = floor(rest/weight)*vsupply
  let rest = rest - floor(rest/weight)*weight
  alter $name dc = $&level
  let weight = weight/2
end
let window = 0.004
let steps = 5
let again = 1
while again > 0
  let lo = -window
  let hi = window
  let n = 0
  while n < steps
    let mid = (lo+hi)/2
    let side = mid/2
    alter vsrcp dc = $&side
    alter vsrcn dc = $&side
    tran 4p 1.5n 0 20p
    let half = v(vdd)[0]/2
    let vq = v(q)[length(v(q))-1]
    if vq > half
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let again = ((hi gt window*0.999) + (lo lt -window*0.999))*(window lt 0.01)
  let window = 0.016
  let steps = 7
end
let trimmed = (lo+hi)/2*1000

* TRIM REACH
* Thresholds at codes 0 and 63 against the threshold at code 32, so that the sample's own
* offset drops out. 6 steps over 56 to 72 mV from it leave a 0.25 mV bin. A reach in an
* outer bin may lie beyond the window, so the search then runs again over 0 to 128 mV in
* 9 steps, on the same bins. No cell current reaches 128 mV, twice the nominal reach.
let centre = untrimmed/1000
let towards = -1
while towards <= 1
  let level = (towards+1)/2*vsupply
  foreach name vt5 vt4 vt3 vt2 vt1 vt0
    alter $name dc = $&level
  end
  let bottom = 0.056
  let window = 0.016
  let steps = 6
  let again = 1
  while again > 0
    let lo = bottom
    let hi = bottom + window
    let n = 0
    while n < steps
      let mid = (lo+hi)/2
      let side = (centre+towards*mid)/2
      alter vsrcp dc = $&side
      alter vsrcn dc = $&side
      tran 4p 1.5n 0 20p
      let half = v(vdd)[0]/2
      let vq = v(q)[length(v(q))-1]
      if (vq > half) eq (towards > 0)
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    let again = ((hi gt bottom+window*0.999) + (lo lt bottom+window*0.001))*(window lt 0.1)
    let bottom = 0
    let window = 0.128
    let steps = 9
  end
  let reach = (lo+hi)/2*1000
  if towards < 0
    let reach_low = reach
  else
    let reach_high = reach
  end
  let towards = towards + 2
end

let offset_untrimmed_signed_mv = untrimmed
let offset_untrimmed_mv = abs(untrimmed)
let offset_trimmed_signed_mv = trimmed
let offset_trimmed_mv = abs(trimmed)
let trim_code = final
echo "offset_untrimmed_signed_mv = $&offset_untrimmed_signed_mv"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "trim_code = $&trim_code"
echo "offset_trimmed_signed_mv = $&offset_trimmed_signed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "trim_reach_low_mv = $&reach_low"
echo "trim_reach_high_mv = $&reach_high"
rusage all
.endc

.end
