* pi bench: both interpolators and converters of the slice, code stepped every word clock

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vpi vdd_pi 0 {vdd}
vc2c vdd_c2c 0 {vdd}
iiref vdd iref 50u

* QUADRATURE CLOCKS, 1 GHZ, 100 PS EDGES, 50 OHM
vip clk_i 0 pulse({vdd-0.4} {vdd} 0 100p 100p 400p 1n)
vin clk_ib 0 pulse({vdd} {vdd-0.4} 0 100p 100p 400p 1n)
vqp clk_q 0 pulse({vdd-0.4} {vdd} 250p 100p 100p 400p 1n)
vqn clk_qb 0 pulse({vdd} {vdd-0.4} 250p 100p 100p 400p 1n)
rip clk_i ip 50
rin clk_ib in 50
rqp clk_q qp 50
rqn clk_qb qn 50

* RESET, RELEASED ONCE CLK_D RUNS
vrst rst_n 0 pwl(0 0 6n 0 6.1n {vdd})

* CODE WALK
* Gray order from code 0 to 63 and back to 0, one code a word clock, loaded on clk125 as in the
* slice. Each pin changes 4 ns before the clk125 edge that loads it. The first edge comes at
* about 11.65 ns and the later ones drift by up to 1 ns as clk_d walks round the period.
vcode5 code5 0 pwl(0 0
+ 263.65n 0 263.7n {vdd}
+ 519.65n {vdd} 519.7n 0)
vcode4 code4 0 pwl(0 0
+ 135.65n 0 135.7n {vdd}
+ 391.65n {vdd} 391.7n 0)
vcode3 code3 0 pwl(0 0
+ 71.65n 0 71.7n {vdd}
+ 199.65n {vdd} 199.7n 0
+ 327.65n 0 327.7n {vdd}
+ 455.65n {vdd} 455.7n 0)
vcode2 code2 0 pwl(0 0
+ 39.65n 0 39.7n {vdd}
+ 103.65n {vdd} 103.7n 0
+ 167.65n 0 167.7n {vdd}
+ 231.65n {vdd} 231.7n 0
+ 295.65n 0 295.7n {vdd}
+ 359.65n {vdd} 359.7n 0
+ 423.65n 0 423.7n {vdd}
+ 487.65n {vdd} 487.7n 0)
vcode1 code1 0 pwl(0 0
+ 23.65n 0 23.7n {vdd}
+ 55.65n {vdd} 55.7n 0
+ 87.65n 0 87.7n {vdd}
+ 119.65n {vdd} 119.7n 0
+ 151.65n 0 151.7n {vdd}
+ 183.65n {vdd} 183.7n 0
+ 215.65n 0 215.7n {vdd}
+ 247.65n {vdd} 247.7n 0
+ 279.65n 0 279.7n {vdd}
+ 311.65n {vdd} 311.7n 0
+ 343.65n 0 343.7n {vdd}
+ 375.65n {vdd} 375.7n 0
+ 407.65n 0 407.7n {vdd}
+ 439.65n {vdd} 439.7n 0
+ 471.65n 0 471.7n {vdd}
+ 503.65n {vdd} 503.7n 0)
vcode0 code0 0 pwl(0 0
+ 15.65n 0 15.7n {vdd}
+ 31.65n {vdd} 31.7n 0
+ 47.65n 0 47.7n {vdd}
+ 63.65n {vdd} 63.7n 0
+ 79.65n 0 79.7n {vdd}
+ 95.65n {vdd} 95.7n 0
+ 111.65n 0 111.7n {vdd}
+ 127.65n {vdd} 127.7n 0
+ 143.65n 0 143.7n {vdd}
+ 159.65n {vdd} 159.7n 0
+ 175.65n 0 175.7n {vdd}
+ 191.65n {vdd} 191.7n 0
+ 207.65n 0 207.7n {vdd}
+ 223.65n {vdd} 223.7n 0
+ 239.65n 0 239.7n {vdd}
+ 255.65n {vdd} 255.7n 0
+ 271.65n 0 271.7n {vdd}
+ 287.65n {vdd} 287.7n 0
+ 303.65n 0 303.7n {vdd}
+ 319.65n {vdd} 319.7n 0
+ 335.65n 0 335.7n {vdd}
+ 351.65n {vdd} 351.7n 0
+ 367.65n 0 367.7n {vdd}
+ 383.65n {vdd} 383.7n 0
+ 399.65n 0 399.7n {vdd}
+ 415.65n {vdd} 415.7n 0
+ 431.65n 0 431.7n {vdd}
+ 447.65n {vdd} 447.7n 0
+ 463.65n 0 463.7n {vdd}
+ 479.65n {vdd} 479.7n 0
+ 495.65n 0 495.7n {vdd}
+ 511.65n {vdd} 511.7n 0)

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
tran 20p 533.15n 0 20p

* SUPPLY CURRENT
meas tran i_pi avg i(vpi) from=20n to=533.15n
meas tran i_c2c avg i(vc2c) from=20n to=533.15n
let i_pi_ma = -1000 * i_pi
let i_c2c_ma = -1000 * i_c2c
print i_pi_ma i_c2c_ma

* EDGES FOR THE POST STEP
set wr_singlescale
set wr_vecnames
wrdata pi_edges.txt v(clk_i) v(clk_d) v(clk_db) v(clk_e) v(clk_eb) v(clk125) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end

