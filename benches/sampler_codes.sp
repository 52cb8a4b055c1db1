sampler trim codes, clk-to-q and cal isolation

.param code=32 vin=0 vtog=0 calon=0
.param b5={floor(code/32)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
iiref vdd iref 50u
xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd 0 bias

* CLOCK AND CONTROLS
vclk clk 0 pulse(0 {vdd} 0.2n 35p 35p 465p 1n)
vcal cal 0 {calon*vdd}
vt5 trim5 0 {b5*vdd}
vt4 trim4 0 {b4*vdd}
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}

* AMPLIFIER SIDE
* 300 ohm per side as at the amplifier's output. With vtog set, the input alternates between
* vin-vtog and vin+vtog at the middle of each low clock phase.
vsrcp srcp cm pulse({(vin-vtog)/2} {(vin+vtog)/2} 0.95n 20p 20p 980p 2n)
vsrcn cm srcn pulse({(vin-vtog)/2} {(vin+vtog)/2} 0.95n 20p 20p 980p 2n)
rsrcp srcp inp 300
rsrcn srcn inn 300

* DEVICE UNDER TEST
xdut inp inn clk cal trim5 trim4 trim3 trim2 trim1 trim0 q qb ib_dac vcm_ref vdut 0 sampler
cloadq q 0 3f     ; demux input
cloadqb qb 0 3f   ; demux input

* AMPLIFIER
* Its inputs rest at the termination's common mode, as behind the AC-coupled pads, and its
* outputs set the common mode of the sampler inputs. The control section reads that common
* mode from an operating point and then drops the amplifier, whose extraction would otherwise
* double the cost of every transient while it only holds a DC level.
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
* Codes 0, 31, 32 and 63 set the range rows. The codes after them give the steps at both ends
* and at the carries into bits 3, 4 and 5 (7 to 8 and on, every eighth code), 31 to 32
* already among them.
let codes = vector(18)
let first = vector(18)
let steps = vector(18)
let reference = vector(18)
let kind = vector(18)
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 63
let first[0] = 1408
let first[1] = 2016
let first[2] = 2016
let first[3] = 2432
let steps[0] = 8
let steps[1] = 6
let steps[2] = 6
let steps[3] = 8

* The later codes take their windows from a code already searched: the lower code of a carry
* 32 bins about the mean step's line from the code below it (kind 0), and the upper code and
* the end codes 16 bins from 1.2 to 3.2 mV beyond their neighbour (kind 1 above, -1 below).
let codes[4] = 1
let reference[4] = 0
let kind[4] = 1
let j = 5
let c = 7
while c < 63
  if c <> 31
    let codes[j] = c
    let reference[j] = j - 1
    let kind[j] = 0
    let codes[j+1] = c + 1
    let reference[j+1] = j
    let kind[j+1] = 1
    let j = j + 2
  end
  let c = c + 8
end
let reference[11] = 2
let codes[17] = 62
let reference[17] = 3
let kind[17] = -1
let mean = 0
let line = 0
let anchor = 0
let thr = vector(18)
let bin = 0.5/4096
let count = 0
let again = 0
let bottom = 0
let top = 0
let j = 0
let n = 0
let c = 0
let lo = 0
let hi = 0
let mid = 0
let half = 0
let leak = 0
let vq = 0
let vcentre = 0
let side = 0
let rest = 0
let weight = 0
let level = 0
let vsupply = 0

* AMPLIFIER COMMON MODE
op
let cm_op = v(cm)
let vsupply = v(vdd)
alterparam amplifier_cm = $&cm_op
alterparam amplifier = 0
reset

* THRESHOLD BY BISECTION
* Every search ends in a bin of the 12-step search over +-250 mV (0.122 mV). Each code
* starts in a window of that grid about its expected threshold (bins from -250 mV in first,
* steps in steps). A threshold in the window's outer bin may lie beyond it, so the code
* then runs the whole 12-step search.
* Each step alters the source values in place. alterparam and reset would expand the whole
* netlist again at every step.
let j = 0
while j < 18
  let c = codes[j]
  let rest = c
  let weight = 32
  foreach name vt5 vt4 vt3 vt2 vt1 vt0
    let level = floor(rest/weight)*vsupply
    let rest = rest - floor(rest/weight)*weight
    alter $name dc = $&level
    let weight = weight/2
  end
  if j >= 4
    let mean = (thr[3]-thr[0])/63
    let anchor = floor((0.25 + thr[reference[j]]/1000)/bin)
    let line = thr[reference[j]] + (c - codes[reference[j]])*mean
    let first[j] = (kind[j] eq 0)*(floor((0.25 + line/1000)/bin) - 16) + (kind[j] eq 1)*(anchor + 10) + (kind[j] eq -1)*(anchor - 26)
    let steps[j] = 4 + (kind[j] eq 0)
  end
  let count = steps[j]
  let lo = -0.25 + first[j]*bin
  let again = 1
  while again > 0
    let hi = lo + 2^count*bin
    let bottom = lo
    let top = hi
    let n = 0
    while n < count
      let mid = (lo+hi)/2
      let side = mid/2
      alter @vsrcp[pulse] = [ $&side $&side 0.95n 20p 20p 980p 2n ]
      alter @vsrcn[pulse] = [ $&side $&side 0.95n 20p 20p 980p 2n ]
      tran 1p 1.6n 0 5p
      let half = v(vdd)[0]/2
      let vq = v(q)[length(v(q))-1]
      if vq > half
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    let again = ((hi gt top - bin/2) + (lo lt bottom + bin/2))*(count lt 12)
    if again > 0
      let count = 12
      let lo = -0.25
    end
  end
  let thr[j] = (lo+hi)/2*1000
  let j = j + 1
end

let thr_code0_mv = thr[0]
let thr_code31_mv = thr[1]
let thr_code32_mv = thr[2]
let thr_code63_mv = thr[3]
let step_mv = (thr[11]-thr[10])/15
let step_mid_mv = thr[2]-thr[1]

* LARGEST AND MEAN STEP
* A step from code k to k+1 swaps the cell of the lowest zero bit of k against all the cells
* below it, so its error from a binary weight grows with the order of the carry. Steps that
* carry into bit 2 or below swap at most 7 LSB of cells. The StrongARM's conversion bends
* most at the ends of the range, where one trim diode carries the least current, and its
* slope changes by a few percent over eight codes. The largest step therefore lies at one
* of the seven carries into bits 3, 4 and 5 or at one of the two end steps, and all nine
* are measured here. step_mv is the mean step from code 24 to code 39.
let step_code1_mv = thr[4]-thr[0]
let step_code8_mv = thr[6]-thr[5]
let step_code16_mv = thr[8]-thr[7]
let step_code24_mv = thr[10]-thr[9]
let step_code32_mv = step_mid_mv
let step_code40_mv = thr[12]-thr[11]
let step_code48_mv = thr[14]-thr[13]
let step_code56_mv = thr[16]-thr[15]
let step_code63_mv = thr[3]-thr[17]
let step_max_mv = max(step_mid_mv, max(step_code1_mv, step_code63_mv))
let j = 5
while j < 17
  let step_max_mv = max(step_max_mv, thr[j+1]-thr[j])
  let j = j + 2
end
let step_mean_mv = (thr[3]-thr[0])/63
echo "thr_code0_mv = $&thr_code0_mv"
echo "thr_code31_mv = $&thr_code31_mv"
echo "thr_code32_mv = $&thr_code32_mv"
echo "thr_code63_mv = $&thr_code63_mv"
echo "step_mv = $&step_mv"
echo "step_mid_mv = $&step_mid_mv"
echo "step_code1_mv = $&step_code1_mv"
echo "step_code8_mv = $&step_code8_mv"
echo "step_code16_mv = $&step_code16_mv"
echo "step_code24_mv = $&step_code24_mv"
echo "step_code32_mv = $&step_code32_mv"
echo "step_code40_mv = $&step_code40_mv"
echo "step_code48_mv = $&step_code48_mv"
echo "step_code56_mv = $&step_code56_mv"
echo "step_code63_mv = $&step_code63_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_mean_mv = $&step_mean_mv"

* CLK-TO-Q WITH 10 MV OVERDRIVE
alterparam code = 32
let vcentre = thr[2]/1000
alterparam vin = $&vcentre
alterparam vtog = 0.01
reset
tran 1p 3.6n 0 2p
let half = v(vdd)[0]/2
meas tran tq_rise trig v(clk) val=$&half rise=1 td=3.1n targ v(q) val=$&half rise=1 td=3.1n
meas tran tq_fall trig v(clk) val=$&half rise=1 td=2.1n targ v(q) val=$&half fall=1 td=2.1n
meas tran tqb_rise trig v(clk) val=$&half rise=1 td=2.1n targ v(qb) val=$&half rise=1 td=2.1n
meas tran tqb_fall trig v(clk) val=$&half rise=1 td=3.1n targ v(qb) val=$&half fall=1 td=3.1n
let tcq_ps = 1e12*max(max(tq_rise,tq_fall),max(tqb_rise,tqb_fall))
echo "tcq_ps = $&tcq_ps"

* CURRENT AND CLOCK LOAD
meas tran idut avg i(vdut) from=1.2n to=3.2n
meas tran qclk integ i(vclk) from=3.15n to=3.5n
let idd_ua = -1e6*idut
let cclk_ff = -1e15*qclk/v(vdd)[0]
echo "idd_ua = $&idd_ua"
echo "cclk_ff = $&cclk_ff"

* CAL ISOLATION
* With cal asserted, each code is set about 7 mV from the balance point and the amplifier side is
* driven 150 mV the other way, so a leaking switch would flip the vote.
alterparam calon = 1
alterparam vtog = 0
alterparam vin = 0.15
alterparam code = 36
reset
tran 1p 1.6n 0 5p
let half = v(vdd)[0]/2
let cal_vote_pos = v(q)[length(v(q))-1] gt half
let gate_diff_v = v(xdut.gatep)-v(xdut.gaten)
meas tran leak_pos avg gate_diff_v from=0.2n to=1.6n
meas tran gate_cm avg v(xdut.gatep) from=0.2n to=1.6n
meas tran vcm_ref_v avg v(vcm_ref) from=0.2n to=1.6n
meas tran out_cm_v avg v(cm) from=0.2n to=1.6n
echo "cal_vote_pos = $&cal_vote_pos"
echo "cal_cm_v = $&gate_cm"
let leak = abs(leak_pos)

alterparam vin = -0.15
alterparam code = 27
reset
tran 1p 1.6n 0 5p
let half = v(vdd)[0]/2
let cal_vote_neg = v(q)[length(v(q))-1] gt half
let gate_diff_v = v(xdut.gatep)-v(xdut.gaten)
meas tran leak_neg avg gate_diff_v from=0.2n to=1.6n
let cal_leak_mv = 1000*max(leak,abs(leak_neg))
echo "cal_vote_neg = $&cal_vote_neg"
echo "cal_leak_mv = $&cal_leak_mv"
rusage all
.endc

.end
