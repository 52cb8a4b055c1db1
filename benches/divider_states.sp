divider_states: clkdiv and two demux14 started from each counter state

* START STATE
* Every counter state (clk500, clk250, clk125), each of the four synchroniser states twice.
.param start=0
.param count0={start-2*floor(start/2)}
.param count1={floor(start/2)-2*floor(start/4)}
.param count2={floor(start/4)-2*floor(start/8)}
.param sync1={count1}
.param sync2={abs(count0-count2)}
.ic v(xdiv.xbit0.m)={vdd*count0} v(xdiv.xbit1.m)={vdd*count1} v(xdiv.xbit2.m)={vdd*count2}
.ic v(xdiv.xsync1.m)={vdd*sync1} v(xdiv.xsync2.m)={vdd*sync2}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCKS AND RESET
* Clocks and sampler outputs are B sources on a wrapped time: unlike pulse and PWL sources
* they set no breakpoints, each of which would cut the step tenfold.
bclkd clkd_source 0 v = {vdd}*pwl(time-1n*floor(time/1n), 0,0, 40p,1, 500p,1, 540p,0, 1n,0)
rclkd clkd_source clk_d 50
bclke clke_source 0 v = {vdd}*pwl(time-250p-1n*floor((time-250p)/1n), 0,0, 40p,1, 500p,1, 540p,0, 1n,0)
rclke clke_source clk_e 50
vrst rst_n 0 pwl(0 0 3.2n 0 3.3n {vdd})

* SAMPLER OUTPUTS
* Two 12-bit patterns in which every cyclic 4-bit window differs, so a slipped or reordered word
* never matches. Each bit settles 100 ps after its sampler clock (d0 at 0, e270 at 750 ps).
bdata data_source 0 v = {vdd}*pwl(time-100p-12n*floor((time-100p)/12n), 0,1, 40p,1, 1n,1, 1.04n,0,
+ 5n,0, 5.04n,1, 6n,1, 6.04n,0, 7n,0, 7.04n,1, 8n,1, 8.04n,0, 10n,0, 10.04n,1, 12n,1)
rdata data_source data 100
bedge edge_source 0 v = {vdd}*pwl(time-850p-12n*floor((time-850p)/12n), 0,0, 40p,1, 4n,1, 4.04n,0,
+ 5n,0, 5.04n,1, 6n,1, 6.04n,0, 7n,0, 7.04n,1, 9n,1, 9.04n,0, 12n,0)
redge edge_source edge 100

* BLOCKS
xdiv clk_d rst_n clk500 clk250 clk125 vdd 0 clkdiv
xdata data clk_d clk500 clk250 data_q3 data_q2 data_q1 data_q0 vdd 0 demux14
xedge edge clk_e clk500 clk250 edge_q3 edge_q2 edge_q1 edge_q0 vdd 0 demux14

* LOADS
* Clock pins of the two demultiplexers left out here, of both interpolators and of the logic.
xmp500a n500a clk500 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn500a n500a clk500 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmp500b n500b clk500 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn500b n500b clk500 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmp250a n250a clk250 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn250a n250a clk250 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmp250b n250b clk250 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn250b n250b clk250 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmp125a n125a clk125 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn125a n125a clk125 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmp125b n125b clk125 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn125b n125b clk125 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmp125c n125c clk125 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn125c n125c clk125 0 0 sg13_lv_nmos w=0.5u l=0.13u

.options noinit

.control
set num_threads=1
let starts = 8
let start = 0
let starts_done = 0
let order_mismatch_count = 0
let word_error_count = 0
let measure_failures = 0
let setup_worst = 1
let hold_worst = 1
let pairs_timed = 0
let first_signature = 0
let first_load = vector(2)
let tvalid = 9n
let tstop = 22n

* START LOOP
while start lt starts
  alterparam start = $&start
  reset
  * A 40 ps largest step takes 28% less CPU than 20 ps and keeps the slacks within 10 ps
  * of a 10 ps run, on the low side at the worst corners.
  tran 20p 22n 0 40p
  let vh = vecmax(v(vdd))/2
  let signature = 0
  let weight = 1
  let load_now = vector(2)
  let index = 0

  while index lt 2
    if index = 0
      let loadclock = v(xdata.quarter_p)
      let input0 = v(xdata.word0)
      let input1 = v(xdata.word1)
      let input2 = v(xdata.word2)
      let input3 = v(xdata.word3)
      let output0 = v(data_q0)
      let output1 = v(data_q1)
      let output2 = v(data_q2)
      let output3 = v(data_q3)
      let source = v(data_source)
      let phase = 0
    else
      let loadclock = v(xedge.quarter_p)
      let input0 = v(xedge.word0)
      let input1 = v(xedge.word1)
      let input2 = v(xedge.word2)
      let input3 = v(xedge.word3)
      let output0 = v(edge_q0)
      let output1 = v(edge_q1)
      let output2 = v(edge_q2)
      let output3 = v(edge_q3)
      let source = v(edge_source)
      let phase = 250p
    end

    * LOAD EDGES AFTER THE PIPELINE HAS FILLED
    let high = loadclock gt vh
    let n = length(high)
    let rising = ((high[1,n-1] - high[0,n-2]) gt 0)*(time[1,n-1] gt tvalid)
    let edges = floor(mean(rising)*(n-1) + 0.5)
    let signature = signature + edges*weight
    let weight = weight*16
    if edges gt 0
      let tload = vector(edges)
      let k = 0
      while k lt edges
        let rise = k + 1
        let tedge = -1e9
        meas tran tedge when loadclock=$&vh rise=$&rise td=$&tvalid > /dev/null
        if tedge lt -1e8
          let measure_failures = measure_failures + 1
        end
        let tload[k] = tedge

        * WORD AND EXPECTED BITS
        * Bit i of the word loaded at tedge was first retimed at clock rise base+i, where base
        * counts back five periods from the clk_d falling edge that made the load edge (four
        * through the 1:4 tree and one through the second retiming flip-flop).
        let tsample = tedge + 2n
        if tsample lt tstop
          let word = 0
          let expect = 0
          let bitweight = 1
          let base = floor((tedge - 0.6n)/1n) - 5
          foreach bit 0 1 2 3
            let qv = -1e9
            meas tran qv find output$bit at=$&tsample > /dev/null
            let tsource = (base + $bit)*1n + phase + 20p
            let dv = -1e9
            meas tran dv find source at=$&tsource > /dev/null
            if qv lt -1e8
              let measure_failures = measure_failures + 1
            end
            if dv lt -1e8
              let measure_failures = measure_failures + 1
            end
            let word = word + (qv gt vh)*bitweight
            let expect = expect + (dv gt vh)*bitweight
            let bitweight = bitweight*2
          end
          echo start $&start demux $&index load $&k word $&word expected $&expect
          if word ne expect
            let word_error_count = word_error_count + 1
          end
          let signature = signature + word*weight
          let weight = weight*16
        end
        let k = k + 1
      end
      let load_now[index] = tload[0]

      * SLACK TO EVERY CHANGE AT THE LOAD REGISTER INPUTS
      foreach bit 0 1 2 3
        let high = input$bit gt vh
        let changes = floor(mean(abs(high[1,n-1] - high[0,n-2]))*(n-1) + 0.5)
        let j = 0
        while j lt changes
          let crossing = j + 1
          let tchange = -1e9
          meas tran tchange when input$bit=$&vh cross=$&crossing > /dev/null
          if tchange lt -1e8
            let measure_failures = measure_failures + 1
          else
            let gap = tload - tchange
            let setup = vecmin(gap + (gap le 0))
            let hold = vecmin((gap gt 0) - gap)
            if setup lt setup_worst
              let setup_worst = setup
            end
            if hold lt hold_worst
              let hold_worst = hold
            end
            let pairs_timed = pairs_timed + 1
          end
          let j = j + 1
        end
      end
    end
    let index = index + 1
  end

  * ORDER AGAINST THE FIRST START
  if start = 0
    let first_signature = signature
    let first_load[0] = load_now[0]
    let first_load[1] = load_now[1]
  else
    let differ = (signature ne first_signature) + (vecmax(abs(load_now - first_load)) gt 100p)
    if differ gt 0
      let order_mismatch_count = order_mismatch_count + 1
    end
  end
  let starts_done = starts_done + 1
  destroy all
  let start = start + 1
end
rusage all

* RESULTS
* A figure is printed only when every measure behind it succeeded.
if measure_failures = 0
  let order_mismatches = order_mismatch_count
  let word_errors = word_error_count
  echo order_mismatches = $&order_mismatches
  echo word_errors = $&word_errors
  if pairs_timed gt 0
    let load_setup_slack_ps = setup_worst*1e12
    let load_hold_slack_ps = hold_worst*1e12
    echo load_setup_slack_ps = $&load_setup_slack_ps
    echo load_hold_slack_ps = $&load_hold_slack_ps
  end
else
  echo measure failures $&measure_failures
end
echo starts_run = $&starts_done
.endc

.end
