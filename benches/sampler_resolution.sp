sampler resolution: nearly metastable decisions to the rails at the demultiplexer input

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref vdd iref 50u
xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd 0 bias
xrtap vcm_ref tap 0 rsil w=0.5u l=71.55u   ; the amplifier's load on vcm_ref, its centre tap
xctap tap 0 cap_cmim w=25.8u l=25.8u

* CLOCK
* clk rises about 40 ps after each falling edge of the bench edge, through the converter's
* output inverter and wire. Beside the sampler it drives the demultiplexer and three pin
* inverters, each with a like inverter behind it, as clk_d does in the slice.
bck ckin 0 v = {vdd}*pwl(time-0.2n-1n*floor((time-0.2n)/1n), 0,1, 40p,0, 500p,0, 540p,1, 1n,1)
xdrp clk ckin vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xdrn clk ckin 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=2
cwclk clk 0 20f
xpp2 pin2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpn2 pin2 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
xbp2 pin2 pin2f vdd 0 demux14_inv wp=1u wn=0.5u
xpp3 pin3 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpn3 pin3 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
xbp3 pin3 pin3f vdd 0 demux14_inv wp=1u wn=0.5u
xpp4 pin4 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpn4 pin4 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
xbp4 pin4 pin4f vdd 0 demux14_inv wp=1u wn=0.5u

* INPUT
* A 2 ps step of 120 mVppd, the smallest eye the sampler must take at the slow corner, about
* the amplifier's common mode and through its output resistance. The decision before the step
* is a 0, and the first run crosses 60 ps before the clock.
vstep step 0 pwl(0 -0.06 1.179n -0.06 1.181n 0.06)
bsrcp srcp 0 v = v(vcm_ref) + 0.5*v(step)
bsrcn srcn 0 v = v(vcm_ref) - 0.5*v(step)
rsrcp srcp inp 300
rsrcn srcn inn 300

* DEVICE UNDER TEST, TRIM AT THE CENTRE
vcal cal 0 0
vtr5 trim5 0 {vdd}
vtr4 trim4 0 0
vtr3 trim3 0 0
vtr2 trim2 0 0
vtr1 trim1 0 0
vtr0 trim0 0 0
xdut inp inn clk cal trim5 trim4 trim3 trim2 trim1 trim0 q qb ib_dac vcm_ref vdd 0 sampler

* LOAD
* The demultiplexer that takes q in the slice. clk500 and clk250 are held low, so its 1:2 and
* load stages stay still. qb has no load in the slice.
vhalf clk500 0 0
vquarter clk250 0 0
xdemux q clk clk500 clk250 dq3 dq2 dq1 dq0 vdd 0 demux14

.control
set num_threads=1

* Control vectors are made before the first run because vectors made later are lost with each new plot.
let vsupply = 0
let band_low = 0
let band_high = 0
let half = 0
let tclk = -1
let tclock = 0
let early = 0
let late = 0
let mid = 0
let edge_start = 0
let edge_end = 0
let decision = 0
let decision_early = 0
let decision_late = 0
let n = 0
let centre = 0
let pitch = 1e-13
let grid = 0
let k = 0
let side = 0
let count = 0
let rail = 0
let rail_q = 0
let rail_qb = 0
let worst = 0
let worst_at = 0
let outer_early = 0
let outer_late = 0
let outer_early_rail = 0
let outer_late_rail = 0
let bracketed = 1
let points = 0
let failures = 0
let window = 950e-12
let nominal = 0
let quick = 0
let cap = 28
let fine = 6
let stride = 1
let bad = 0
let decided = 0
let expected = 0

* CLOCK CROSSING AND NOMINAL CLOCK TO RAIL
* The first run's step crosses 60 ps before the clock. A point's rail time is the last time
* step after the clock crossing at which q or qb is between 10% and 90% of vdd, to within the
* 8 ps largest step.
tran 1p 2.2n 0 8p
let vsupply = v(vdd)[0]
let band_low = 0.1*vsupply
let band_high = 0.9*vsupply
let half = vsupply/2
let tclock = -1
meas tran tclock when v(clk)=$&half rise=2
if tclock < 0
  let failures = failures + 1
end
let tclk = tclock
let after = (time gt tclk)*(time lt tclk + window)
let inside_q = (v(q) gt band_low)*(v(q) lt band_high)*after
let inside_qb = (v(qb) gt band_low)*(v(qb) lt band_high)*after
let rail_q = vecmax(inside_q*time) - tclk
let rail_qb = vecmax(inside_qb*time) - tclk
let nominal = rail_q*(rail_q ge rail_qb) + rail_qb*(rail_qb gt rail_q)
let quick = 1.1*nominal

* METASTABLE POINT
* Bisection of the step's crossing from 20 ps before the clock crossing to 80 ps after it,
* 10 steps to 0.1 ps, on the sign of q - qb at the end of the window. The sweep starts on
* both grid points beside the result, so one of them is the nearest.
let early = tclk - 20e-12
let late = tclk + 80e-12
foreach bound 0 1
  if $bound = 0
    let mid = early
  else
    let mid = late
  end
  let edge_start = mid - 1e-12
  let edge_end = mid + 1e-12
  alter @vstep[pwl] = [ 0 -0.06 $&edge_start -0.06 $&edge_end 0.06 ]
  tran 1p 2.2n 0 8p
  let decision = v(q)[length(v(q))-1] gt v(qb)[length(v(qb))-1]
  if $bound = 0
    let decision_early = decision
  else
    let decision_late = decision
  end
end
let bad = (decision_early ne 1) + (decision_late ne 0)
if bad > 0
  echo "bisection ends do not bracket a decision: $&decision_early $&decision_late"
  let failures = failures + 1
end
let n = 0
while n < 10
  let mid = (early + late)/2
  let edge_start = mid - 1e-12
  let edge_end = mid + 1e-12
  alter @vstep[pwl] = [ 0 -0.06 $&edge_start -0.06 $&edge_end 0.06 ]
  tran 1p 2.2n 0 8p
  if v(q)[length(v(q))-1] gt v(qb)[length(v(qb))-1]
    let early = mid
  else
    let late = mid
  end
  let n = n + 1
end
let centre = (early + late)/2

* SWEEP
* The crossing steps by 0.1 ps on a grid fixed to the bench's time base, not to the point
* found, so the point nearest the flip lies anywhere within 0.05 ps of it. Each side runs
* out from the grid point nearest the flip until a point takes that side's decision and
* reaches the rails within 10% of the nominal clock to rail. After 6 points the step doubles
* at each point, through the slow tail of the window, for 28 points at most.
let grid = floor(centre/pitch + 0.5)
foreach direction -1 1
  let side = $direction
  let k = 0
  if side > 0
    let k = 1
  end
  let count = 0
  let stride = 1
  let rail = 1
  let decided = -1
  let expected = side lt 0
  while ((rail gt quick) + (decided ne expected))*(count lt cap)
    let mid = (grid + side*k)*pitch
    let edge_start = mid - 1e-12
    let edge_end = mid + 1e-12
    alter @vstep[pwl] = [ 0 -0.06 $&edge_start -0.06 $&edge_end 0.06 ]
    tran 1p 2.2n 0 8p
    let after = (time gt tclk)*(time lt tclk + window)
    let inside_q = (v(q) gt band_low)*(v(q) lt band_high)*after
    let inside_qb = (v(qb) gt band_low)*(v(qb) lt band_high)*after
    let rail_q = vecmax(inside_q*time) - tclk
    let rail_qb = vecmax(inside_qb*time) - tclk
    let rail = rail_q*(rail_q ge rail_qb) + rail_qb*(rail_qb gt rail_q)
    let rail = rail*(rail gt 0)
    let decided = v(q)[length(v(q))-1] gt v(qb)[length(v(qb))-1]
    if rail > worst
      let worst = rail
      let worst_at = mid - tclk
    end
    let offset_ps = (mid - tclk)*1e12
    let rail_ps = rail*1e12
    echo point $&offset_ps ps after the clock, rails at $&rail_ps ps
    let points = points + 1
    let count = count + 1
    if count ge fine
      let stride = 2*stride
    end
    let k = k + stride
  end
  if (rail gt quick) + (decided ne expected) > 0
    let bracketed = 0
  end
  if side < 0
    let outer_early = mid - tclk
    let outer_early_rail = rail
  else
    let outer_late = mid - tclk
    let outer_late_rail = rail
  end
end
rusage all

* RESULTS
* A figure is printed only when every measure behind it succeeded.
if failures = 0
  let metastable_crossing_ps = (centre - tclk)*1e12
  let nearest_ps = abs(grid*pitch - centre)*1e12
  let window_early_ps = outer_early*1e12
  let window_late_ps = outer_late*1e12
  let window_early_rail_ps = outer_early_rail*1e12
  let window_late_rail_ps = outer_late_rail*1e12
  let worst_crossing_ps = worst_at*1e12
  let q_rail_ps = worst*1e12
  let nominal_rail_ps = nominal*1e12
  echo "nominal_rail_ps = $&nominal_rail_ps"
  echo "metastable_crossing_ps = $&metastable_crossing_ps"
  echo "nearest_ps = $&nearest_ps"
  echo "window_early_ps = $&window_early_ps"
  echo "window_early_rail_ps = $&window_early_rail_ps"
  echo "window_late_ps = $&window_late_ps"
  echo "window_late_rail_ps = $&window_late_rail_ps"
  echo "worst_crossing_ps = $&worst_crossing_ps"
  echo "sweep_points = $&points"
  echo "sweep_bracketed = $&bracketed"
  echo "q_rail_ps = $&q_rail_ps"
else
  echo "measure failures $&failures"
end
.endc

.end
