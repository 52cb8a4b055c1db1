retime resolution: the demultiplexer's first flip-flop near its own metastable point

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* As clk_d in the slice, from the converter's output inverter and wire. The sampler's clock
* pin is the 10.5 fF that sampler_codes reads at the slow corner, and three pin inverters with
* like inverters behind them stand for the other demultiplexers and clkdiv. clk500 and clk250
* are held low, so the 1:2 and load stages stay still.
bck ckin 0 v = {vdd}*pwl(time-0.2n-1n*floor((time-0.2n)/1n), 0,1, 40p,0, 500p,0, 540p,1, 1n,1)
xdrp clk ckin vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xdrn clk ckin 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=2
cwclk clk 0 20f
csampler clk 0 10.5f
xpp2 pin2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpn2 pin2 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
xbp2 pin2 pin2f vdd 0 demux14_inv wp=1u wn=0.5u
xpp3 pin3 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpn3 pin3 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
xbp3 pin3 pin3f vdd 0 demux14_inv wp=1u wn=0.5u
xpp4 pin4 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpn4 pin4 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
xbp4 pin4 pin4f vdd 0 demux14_inv wp=1u wn=0.5u
vhalf clk500 0 0
vquarter clk250 0 0

* DATA
* A sampler output rising in 50 ps, first 300 ps before the clock edge.
vdata d 0 pwl(0 0 0.05n 0 0.1n {vdd})

* DEVICE UNDER TEST
xdm d clk clk500 clk250 q3 q2 q1 q0 vdd 0 demux14

* LAST STATE
* Each run starts with the low input of the previous cycle held in the first flip-flop's slave,
* and the first rising edge of clk takes the data. A whole earlier cycle would double the run.
.ic v(xdm.xretime.s)=0

.control
set num_threads=1

* Control vectors are made before the first run because vectors made later are lost with each new plot.
let vsupply = 0
let band_low = 0
let band_high = 0
let half = 0
let tclk = 0
let tnext = 0
let tclock = -1
let tclock_next = -1
let tdata = -1
let early = 0
let late = 0
let mid = 0
let edge_start = 0
let edge_end = 0
let decision = 0
let level = 0
let decision_early = 0
let decision_late = 0
let bad = 0
let decided = 0
let expected = 0
let n = 0
let centre = 0
let pitch = 1e-13
let grid = 0
let k = 0
let side = 0
let count = 0
let rail = 0
let nominal = 0
let quick = 0
let worst = 0
let worst_at = 0
let outer_early = 0
let outer_late = 0
let outer_early_rail = 0
let outer_late_rail = 0
let setup = 0
let bracketed = 1
let points = 0
let failures = 0
let cap = 28
let fine = 12
let stride = 1

* CLOCK AND NOMINAL CLOCK TO RAIL
* Data 300 ps before the clock edge. Times run from the flip-flops' own clock, ck_p,
* whose next rising edge the second flip-flop takes. The output is at a rail outside 20% to
* 80% of vdd here, because the slave's output dips to about 89% of vdd as ck_p falls, a
* glitch that the second flip-flop never samples.
tran 1p 1.4n 0 5p
let vsupply = v(vdd)[0]
let band_low = 0.2*vsupply
let band_high = 0.8*vsupply
let half = vsupply/2
meas tran tclock when v(xdm.ck_p)=$&half rise=1
meas tran tclock_next when v(xdm.ck_p)=$&half rise=2
let bad = (tclock lt 0) + (tclock_next lt 0)
if bad > 0
  let failures = failures + 1
end
let tclk = tclock
let tnext = tclock_next
let after = (time gt tclk)*(time lt tnext)
let inside = (v(xdm.stream_early) gt band_low)*(v(xdm.stream_early) lt band_high)*after
let nominal = vecmax(inside*time) - tclk
let quick = 1.1*nominal

* METASTABLE POINT
* Bisection of the data edge from 230 to 70 ps before the clock crossing, 12 steps to 40 fs,
* on stream_early at the next edge. Captured data leaves it low.
let early = tclk - 230e-12
let late = tclk - 70e-12
foreach bound 0 1
  if $bound = 0
    let mid = early
  else
    let mid = late
  end
  let edge_start = mid - 25e-12
  let edge_end = mid + 25e-12
  alter @vdata[pwl] = [ 0 0 $&edge_start 0 $&edge_end $&vsupply ]
  tran 1p 1.4n 0 5p
  let level = -1
  meas tran level find v(xdm.stream_early) at=$&tnext
  if level < 0
    let failures = failures + 1
  end
  let decision = level lt half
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
while n < 12
  let mid = (early + late)/2
  let edge_start = mid - 25e-12
  let edge_end = mid + 25e-12
  alter @vdata[pwl] = [ 0 0 $&edge_start 0 $&edge_end $&vsupply ]
  tran 1p 1.4n 0 5p
  let level = -1
  meas tran level find v(xdm.stream_early) at=$&tnext
  if level < 0
    let failures = failures + 1
  end
  if level lt half
    let early = mid
  else
    let late = mid
  end
  let n = n + 1
end
let centre = (early + late)/2

* SWEEP
* As in the sampler deck, 0.1 ps steps on a grid fixed to the time base, each side out until
* a point takes that side's decision and reaches the rails within 10% of the nominal clock to
* rail, the step doubling after 12 points. The early side's last point then gives the
* flip-flop's setup time, from the data input's crossing to ck_p's, to within that point's
* step.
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
    let edge_start = mid - 25e-12
    let edge_end = mid + 25e-12
    alter @vdata[pwl] = [ 0 0 $&edge_start 0 $&edge_end $&vsupply ]
    tran 1p 1.4n 0 5p
    let after = (time gt tclk)*(time lt tnext)
    let inside = (v(xdm.stream_early) gt band_low)*(v(xdm.stream_early) lt band_high)*after
    let rail = vecmax(inside*time) - tclk
    let rail = rail*(rail gt 0)
    let level = -1
    meas tran level find v(xdm.stream_early) at=$&tnext
    if level < 0
      let failures = failures + 1
    end
    let decided = level lt half
    if rail > worst
      let worst = rail
      let worst_at = mid - tclk
    end
    let offset_ps = (mid - tclk)*1e12
    let rail_ps = rail*1e12
    echo point $&offset_ps ps after ck_p, rails at $&rail_ps ps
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
    let tdata = -1
    meas tran tdata when v(xdm.d_n)=$&half fall=1
    if tdata < 0
      let failures = failures + 1
    end
    let setup = tclk - tdata
  else
    let outer_late = mid - tclk
    let outer_late_rail = rail
  end
end
rusage all

* RESULTS
* A figure is printed only when every measure behind it succeeded.
if failures = 0
  let retime_period_ps = (tnext - tclk)*1e12
  let retime_nominal_ps = nominal*1e12
  let retime_metastable_ps = (centre - tclk)*1e12
  let retime_nearest_ps = abs(grid*pitch - centre)*1e12
  let retime_window_early_ps = outer_early*1e12
  let retime_window_early_rail_ps = outer_early_rail*1e12
  let retime_window_late_ps = outer_late*1e12
  let retime_window_late_rail_ps = outer_late_rail*1e12
  let retime_setup_ps = setup*1e12
  let retime_rail_ps = worst*1e12
  let retime_slack_ps = (tnext - tclk - setup - worst)*1e12
  echo "retime_period_ps = $&retime_period_ps"
  echo "retime_nominal_ps = $&retime_nominal_ps"
  echo "retime_metastable_ps = $&retime_metastable_ps"
  echo "retime_nearest_ps = $&retime_nearest_ps"
  echo "retime_window_early_ps = $&retime_window_early_ps"
  echo "retime_window_early_rail_ps = $&retime_window_early_rail_ps"
  echo "retime_window_late_ps = $&retime_window_late_ps"
  echo "retime_window_late_rail_ps = $&retime_window_late_rail_ps"
  echo "retime_sweep_points = $&points"
  echo "retime_sweep_bracketed = $&bracketed"
  echo "retime_setup_ps = $&retime_setup_ps"
  echo "retime_rail_ps = $&retime_rail_ps"
  echo "retime_slack_ps = $&retime_slack_ps"
else
  echo "measure failures $&failures"
end
.endc

.end
