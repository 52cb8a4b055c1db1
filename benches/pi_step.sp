pi_step: both interpolators and converters of the slice, code stepped every word clock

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

* CODE STEPS
* Down from code 0, one Gray step each word clock, loaded on clk125 as in the slice. Each pin
* changes 3 ns before the clk125 edge that loads it, about 1 ns after the falling edge, and
* the first edge comes at 11.6 to 11.9 ns.
vcode5 code5 0 pwl(0 0
+ 8.8n 0 8.85n {vdd})
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 pwl(0 0
+ 24.8n 0 24.85n {vdd})
vcode0 code0 0 pwl(0 0
+ 16.8n 0 16.85n {vdd})

* BIAS
xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd 0 bias

* CLOCK PATH AS IN THE SLICE
xpid ip in qp qn code5 code4 code3 code2 code1 code0 clk125 rst_n pid_p pid_n ib_pi vdd_pi 0 pi
xpie qp qn in ip code5 code4 code3 code2 code1 code0 clk125 rst_n pie_p pie_n ib_pi vdd_pi 0 pi
xc2cd pid_p pid_n clk_d clk_db ib_c2c vdd_c2c 0 c2c
xc2ce pie_p pie_n clk_e clk_eb ib_c2c vdd_c2c 0 c2c
xdiv clk_d rst_n clk500 clk250 clk125 vdd 0 clkdiv

* SAMPLERS AND DEMULTIPLEXERS AS IN THE SLICE
* The samplers see a steady 50 mV input near the amplifier's output level, so their outputs hold.
vsin_n sin_n 0 {vdd-0.3}
vsin_p sin_p 0 {vdd-0.25}
xsd0 sin_p sin_n clk_d 0 vdd 0 0 0 0 0 sd0 sd0b ib_dac vcm_ref vdd 0 sampler
xse0 sin_p sin_n clk_e 0 vdd 0 0 0 0 0 se0 se0b ib_dac vcm_ref vdd 0 sampler
xsd1 sin_p sin_n clk_db 0 vdd 0 0 0 0 0 sd1 sd1b ib_dac vcm_ref vdd 0 sampler
xse1 sin_p sin_n clk_eb 0 vdd 0 0 0 0 0 se1 se1b ib_dac vcm_ref vdd 0 sampler
xdmd0 sd0 clk_d clk500 clk250 data0_3 data0_2 data0_1 data0_0 vdd 0 demux14
xdmd1 sd1 clk_d clk500 clk250 data1_3 data1_2 data1_1 data1_0 vdd 0 demux14
xdme0 se0 clk_d clk500 clk250 edge0_3 edge0_2 edge0_1 edge0_0 vdd 0 demux14
xdme1 se1 clk_e clk500 clk250 edge1_3 edge1_2 edge1_1 edge1_0 vdd 0 demux14

* DUMMY CLOCK LOADS AS IN THE SLICE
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
xdpe1 dye1 clk_e vdd vdd sg13_lv_pmos w=1u l=0.13u
xdne1 dye1 clk_e 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpe1 dze1 dye1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlne1 dze1 dye1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpe2 dye2 clk_e vdd vdd sg13_lv_pmos w=1u l=0.13u
xdne2 dye2 clk_e 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpe2 dze2 dye2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlne2 dze2 dye2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpe3 dye3 clk_e vdd vdd sg13_lv_pmos w=1u l=0.13u
xdne3 dye3 clk_e 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpe3 dze3 dye3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlne3 dze3 dye3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpeb1 dyeb1 clk_eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdneb1 dyeb1 clk_eb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpeb1 dzeb1 dyeb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlneb1 dzeb1 dyeb1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpeb2 dyeb2 clk_eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdneb2 dyeb2 clk_eb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpeb2 dzeb2 dyeb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlneb2 dzeb2 dyeb2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpeb3 dyeb3 clk_eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdneb3 dyeb3 clk_eb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpeb3 dzeb3 dyeb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlneb3 dzeb3 dyeb3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpeb4 dyeb4 clk_eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdneb4 dyeb4 clk_eb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdlpeb4 dzeb4 dyeb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlneb4 dzeb4 dyeb4 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
set num_threads=1
tran 20p 32.8n 0 20p
rusage all

* SUPPLY CURRENT
meas tran i_pi avg i(vpi) from=20n to=32.8n
meas tran i_c2c avg i(vc2c) from=20n to=32.8n
let i_pi_ma = -1000 * i_pi
let i_c2c_ma = -1000 * i_c2c
print i_pi_ma i_c2c_ma

* EDGES FOR THE POST STEP
set wr_singlescale
set wr_vecnames
wrdata pi_edges.txt v(clk_i) v(clk_d) v(clk_db) v(clk_e) v(clk_eb) v(clk125) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
