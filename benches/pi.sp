pi walk: data interpolator and converter with the slice's loads, code walked on clk250

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vpi vdd_pi 0 {vdd}
vc2c vdd_c2c 0 {vdd}
iiref vdd iref 50u

* QUADRATURE CLOCKS, 1 GHZ, 50 OHM
* Smooth edges with the 80 ps 10-90% time of a 100 ps ramp. A pulse source would put four
* breakpoints in every period, each restarting the time step from a few picoseconds.
bip clk_i 0 v = {vdd-0.2} + 0.2*tanh(4.42*sin(6.283185307e9*(time-50p)))
bin clk_ib 0 v = {vdd-0.2} - 0.2*tanh(4.42*sin(6.283185307e9*(time-50p)))
bqp clk_q 0 v = {vdd-0.2} + 0.2*tanh(4.42*sin(6.283185307e9*(time-300p)))
bqn clk_qb 0 v = {vdd-0.2} - 0.2*tanh(4.42*sin(6.283185307e9*(time-300p)))
rip clk_i ip 50
rin clk_ib in 50
rqp clk_q qp 50
rqn clk_qb qn 50

* RESET, RELEASED ONCE CLK_D RUNS
vrst rst_n 0 pwl(0 0 6n 0 6.1n {vdd})

* CODE WALK
* Gray order from code 0 to 63 and back to 0, one code each clk250 period. Each pin changes
* 1 ns before the edge that loads it, about 1 ns after the falling edge of clk250. The first
* edge comes at 9.3 to 9.6 ns, and the pin times follow the later ones as they drift by 1 ns
* while clk_d walks round the period.
vcode5 code5 0 pwl(0 0
+ 136.95n 0 137n {vdd}
+ 265.45n {vdd} 265.5n 0)
vcode4 code4 0 pwl(0 0
+ 72.7n 0 72.75n {vdd}
+ 201.2n {vdd} 201.25n 0)
vcode3 code3 0 pwl(0 0
+ 40.575n 0 40.625n {vdd}
+ 104.825n {vdd} 104.875n 0
+ 169.075n 0 169.125n {vdd}
+ 233.325n {vdd} 233.375n 0)
vcode2 code2 0 pwl(0 0
+ 24.5125n 0 24.5625n {vdd}
+ 56.6375n {vdd} 56.6875n 0
+ 88.7625n 0 88.8125n {vdd}
+ 120.888n {vdd} 120.938n 0
+ 153.012n 0 153.062n {vdd}
+ 185.137n {vdd} 185.188n 0
+ 217.262n 0 217.312n {vdd}
+ 249.387n {vdd} 249.438n 0)
vcode1 code1 0 pwl(0 0
+ 16.4812n 0 16.5312n {vdd}
+ 32.5438n {vdd} 32.5938n 0
+ 48.6063n 0 48.6562n {vdd}
+ 64.6688n {vdd} 64.7188n 0
+ 80.7313n 0 80.7812n {vdd}
+ 96.7938n {vdd} 96.8438n 0
+ 112.856n 0 112.906n {vdd}
+ 128.919n {vdd} 128.969n 0
+ 144.981n 0 145.031n {vdd}
+ 161.044n {vdd} 161.094n 0
+ 177.106n 0 177.156n {vdd}
+ 193.169n {vdd} 193.219n 0
+ 209.231n 0 209.281n {vdd}
+ 225.294n {vdd} 225.344n 0
+ 241.356n 0 241.406n {vdd}
+ 257.419n {vdd} 257.469n 0)
vcode0 code0 0 pwl(0 0
+ 12.4656n 0 12.5156n {vdd}
+ 20.4969n {vdd} 20.5469n 0
+ 28.5281n 0 28.5781n {vdd}
+ 36.5594n {vdd} 36.6094n 0
+ 44.5906n 0 44.6406n {vdd}
+ 52.6219n {vdd} 52.6719n 0
+ 60.6531n 0 60.7031n {vdd}
+ 68.6844n {vdd} 68.7344n 0
+ 76.7156n 0 76.7656n {vdd}
+ 84.7469n {vdd} 84.7969n 0
+ 92.7781n 0 92.8281n {vdd}
+ 100.809n {vdd} 100.859n 0
+ 108.841n 0 108.891n {vdd}
+ 116.872n {vdd} 116.922n 0
+ 124.903n 0 124.953n {vdd}
+ 132.934n {vdd} 132.984n 0
+ 140.966n 0 141.016n {vdd}
+ 148.997n {vdd} 149.047n 0
+ 157.028n 0 157.078n {vdd}
+ 165.059n {vdd} 165.109n 0
+ 173.091n 0 173.141n {vdd}
+ 181.122n {vdd} 181.172n 0
+ 189.153n 0 189.203n {vdd}
+ 197.184n {vdd} 197.234n 0
+ 205.216n 0 205.266n {vdd}
+ 213.247n {vdd} 213.297n 0
+ 221.278n 0 221.328n {vdd}
+ 229.309n {vdd} 229.359n 0
+ 237.341n 0 237.391n {vdd}
+ 245.372n {vdd} 245.422n 0
+ 253.403n 0 253.453n {vdd}
+ 261.434n {vdd} 261.484n 0)

* BIAS
xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd 0 bias

* DATA CLOCK PATH AS IN THE SLICE
* Only the data interpolator runs here, its registers clocked by clk250 so that a code lasts
* four clk_d cycles. pi_step runs both paths on clk125.
xpid ip in qp qn code5 code4 code3 code2 code1 code0 clk250 rst_n pid_p pid_n ib_pi vdd_pi 0 pi
xc2cd pid_p pid_n clk_d clk_db ib_c2c vdd_c2c 0 c2c
xdiv clk_d rst_n clk500 clk250 clk125 vdd 0 clkdiv

* CLOCK LOADS AS IN THE SLICE
* The samplers see a steady 50 mV input near the amplifier's output level, so their outputs hold.
* The three demultiplexer clock pins on clk_d are each a pin inverter with a like inverter
* behind it, as the slice's dummies on clk_db are.
vsin_n sin_n 0 {vdd-0.3}
vsin_p sin_p 0 {vdd-0.25}
xsd0 sin_p sin_n clk_d 0 vdd 0 0 0 0 0 sd0 sd0b ib_dac vcm_ref vdd 0 sampler
xsd1 sin_p sin_n clk_db 0 vdd 0 0 0 0 0 sd1 sd1b ib_dac vcm_ref vdd 0 sampler
xdpd1 dyd1 clk_d vdd vdd sg13_lv_pmos w=1u l=0.13u
xdnd1 dyd1 clk_d 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpd1 dzd1 dyd1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlnd1 dzd1 dyd1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpd2 dyd2 clk_d vdd vdd sg13_lv_pmos w=1u l=0.13u
xdnd2 dyd2 clk_d 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpd2 dzd2 dyd2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlnd2 dzd2 dyd2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpd3 dyd3 clk_d vdd vdd sg13_lv_pmos w=1u l=0.13u
xdnd3 dyd3 clk_d 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpd3 dzd3 dyd3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlnd3 dzd3 dyd3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpdb1 dydb1 clk_db vdd vdd sg13_lv_pmos w=1u l=0.13u
xdndb1 dydb1 clk_db 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpdb1 dzdb1 dydb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlndb1 dzdb1 dydb1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpdb2 dydb2 clk_db vdd vdd sg13_lv_pmos w=1u l=0.13u
xdndb2 dydb2 clk_db 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpdb2 dzdb2 dydb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlndb2 dzdb2 dydb2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpdb3 dydb3 clk_db vdd vdd sg13_lv_pmos w=1u l=0.13u
xdndb3 dydb3 clk_db 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpdb3 dzdb3 dydb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlndb3 dzdb3 dydb3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpdb4 dydb4 clk_db vdd vdd sg13_lv_pmos w=1u l=0.13u
xdndb4 dydb4 clk_db 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpdb4 dzdb4 dydb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlndb4 dzdb4 dydb4 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
set num_threads=1
tran 20p 271.65n 0 20p
rusage all

* SUPPLY CURRENT
meas tran i_pi avg i(vpi) from=20n to=271.65n
meas tran i_c2c avg i(vc2c) from=20n to=271.65n
let i_pi_ma = -1000 * i_pi
let i_c2c_ma = -1000 * i_c2c
print i_pi_ma i_c2c_ma

* EDGES FOR THE POST STEP
set wr_singlescale
set wr_vecnames
wrdata pi_edges.txt v(clk_i) v(clk_d) v(clk_db) v(clk250) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
