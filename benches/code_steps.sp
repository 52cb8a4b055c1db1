code_steps: both interpolators, converters and the divider, code stepped through every code both ways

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
* Gray order up from code 0 through 63 and round to 0, then down through 63 to 0, one step a
* clk500 period. clk500 is the divider's fastest output, so each step comes 2 ns after the
* last where the slice waits 8 ns. A code reaches clk_d about 2.2 ns after its load edge, in
* the first clk_d edge after the next load, so steps still land two cycles apart.
* The deck leaves out the logic, the amplifier, mismatch and supply noise. The code pins are
* sources, each with a fixed skew for the logic's flops and routing (code5 0, code4 100,
* code3 40, code2 80, code1 20, code0 60 ps). A step's pins change 0.7 ns before 8.75 ns +
* 2 ns a step plus the clk_d drift of 15.6 ps a code. The first load after reset comes at
* 8.3, 8.6 and 9.0 ns at tt, slow and fast, and the registers clock 0.4 to 0.8 ns after it,
* so every corner keeps at least 0.5 ns of setup and hold.
vcode5 code5 0 pwl(0 0
+ 74.5344n 0 74.5844n {vdd} 139.0344n {vdd} 139.0844n 0
+ 141.0500n 0 141.1000n {vdd} 204.5500n {vdd} 204.6000n 0)
vcode4 code4 0 pwl(0 0
+ 42.3844n 0 42.4344n {vdd} 106.8844n {vdd} 106.9344n 0
+ 172.9000n 0 172.9500n {vdd} 236.4000n {vdd} 236.4500n 0)
vcode3 code3 0 pwl(0 0
+ 26.1994n 0 26.2494n {vdd} 58.4494n {vdd} 58.4994n 0
+ 90.6994n 0 90.7494n {vdd} 122.9494n {vdd} 122.9994n 0
+ 156.9650n 0 157.0150n {vdd} 188.7150n {vdd} 188.7650n 0
+ 220.4650n 0 220.5150n {vdd} 252.2150n {vdd} 252.2650n 0)
vcode2 code2 0 pwl(0 0
+ 18.1769n 0 18.2269n {vdd} 34.3019n {vdd} 34.3519n 0
+ 50.4269n 0 50.4769n {vdd} 66.5519n {vdd} 66.6019n 0
+ 82.6769n 0 82.7269n {vdd} 98.8019n {vdd} 98.8519n 0
+ 114.9269n 0 114.9769n {vdd} 131.0519n {vdd} 131.1019n 0
+ 149.0675n 0 149.1175n {vdd} 164.9425n {vdd} 164.9925n 0
+ 180.8175n 0 180.8675n {vdd} 196.6925n {vdd} 196.7425n 0
+ 212.5675n 0 212.6175n {vdd} 228.4425n {vdd} 228.4925n 0
+ 244.3175n 0 244.3675n {vdd} 260.1925n {vdd} 260.2425n 0)
vcode1 code1 0 pwl(0 0
+ 14.0856n 0 14.1356n {vdd} 22.1481n {vdd} 22.1981n 0
+ 30.2106n 0 30.2606n {vdd} 38.2731n {vdd} 38.3231n 0
+ 46.3356n 0 46.3856n {vdd} 54.3981n {vdd} 54.4481n 0
+ 62.4606n 0 62.5106n {vdd} 70.5231n {vdd} 70.5731n 0
+ 78.5856n 0 78.6356n {vdd} 86.6481n {vdd} 86.6981n 0
+ 94.7106n 0 94.7606n {vdd} 102.7731n {vdd} 102.8231n 0
+ 110.8356n 0 110.8856n {vdd} 118.8981n {vdd} 118.9481n 0
+ 126.9606n 0 127.0106n {vdd} 135.0231n {vdd} 135.0731n 0
+ 145.0388n 0 145.0888n {vdd} 152.9763n {vdd} 153.0263n 0
+ 160.9138n 0 160.9638n {vdd} 168.8513n {vdd} 168.9013n 0
+ 176.7888n 0 176.8388n {vdd} 184.7263n {vdd} 184.7763n 0
+ 192.6638n 0 192.7138n {vdd} 200.6013n {vdd} 200.6513n 0
+ 208.5388n 0 208.5888n {vdd} 216.4763n {vdd} 216.5263n 0
+ 224.4138n 0 224.4638n {vdd} 232.3513n {vdd} 232.4013n 0
+ 240.2888n 0 240.3388n {vdd} 248.2263n {vdd} 248.2763n 0
+ 256.1637n 0 256.2138n {vdd} 264.1012n {vdd} 264.1513n 0)
vcode0 code0 0 pwl(0 0
+ 12.1100n 0 12.1600n {vdd} 16.1412n {vdd} 16.1913n 0
+ 20.1725n 0 20.2225n {vdd} 24.2037n {vdd} 24.2538n 0
+ 28.2350n 0 28.2850n {vdd} 32.2662n {vdd} 32.3162n 0
+ 36.2975n 0 36.3475n {vdd} 40.3287n {vdd} 40.3787n 0
+ 44.3600n 0 44.4100n {vdd} 48.3912n {vdd} 48.4412n 0
+ 52.4225n 0 52.4725n {vdd} 56.4537n {vdd} 56.5037n 0
+ 60.4850n 0 60.5350n {vdd} 64.5162n {vdd} 64.5662n 0
+ 68.5475n 0 68.5975n {vdd} 72.5787n {vdd} 72.6287n 0
+ 76.6100n 0 76.6600n {vdd} 80.6412n {vdd} 80.6912n 0
+ 84.6725n 0 84.7225n {vdd} 88.7037n {vdd} 88.7537n 0
+ 92.7350n 0 92.7850n {vdd} 96.7662n {vdd} 96.8162n 0
+ 100.7975n 0 100.8475n {vdd} 104.8287n {vdd} 104.8787n 0
+ 108.8600n 0 108.9100n {vdd} 112.8912n {vdd} 112.9412n 0
+ 116.9225n 0 116.9725n {vdd} 120.9537n {vdd} 121.0037n 0
+ 124.9850n 0 125.0350n {vdd} 129.0163n {vdd} 129.0663n 0
+ 133.0475n 0 133.0975n {vdd} 137.0788n {vdd} 137.1288n 0
+ 143.0944n 0 143.1444n {vdd} 147.0631n {vdd} 147.1131n 0
+ 151.0319n 0 151.0819n {vdd} 155.0006n {vdd} 155.0506n 0
+ 158.9694n 0 159.0194n {vdd} 162.9381n {vdd} 162.9881n 0
+ 166.9069n 0 166.9569n {vdd} 170.8756n {vdd} 170.9256n 0
+ 174.8444n 0 174.8944n {vdd} 178.8131n {vdd} 178.8631n 0
+ 182.7819n 0 182.8319n {vdd} 186.7506n {vdd} 186.8006n 0
+ 190.7194n 0 190.7694n {vdd} 194.6881n {vdd} 194.7381n 0
+ 198.6569n 0 198.7069n {vdd} 202.6256n {vdd} 202.6756n 0
+ 206.5944n 0 206.6444n {vdd} 210.5631n {vdd} 210.6131n 0
+ 214.5319n 0 214.5819n {vdd} 218.5006n {vdd} 218.5506n 0
+ 222.4694n 0 222.5194n {vdd} 226.4381n {vdd} 226.4881n 0
+ 230.4069n 0 230.4569n {vdd} 234.3756n {vdd} 234.4256n 0
+ 238.3444n 0 238.3944n {vdd} 242.3131n {vdd} 242.3631n 0
+ 246.2819n 0 246.3319n {vdd} 250.2506n {vdd} 250.3006n 0
+ 254.2194n 0 254.2694n {vdd} 258.1881n {vdd} 258.2381n 0
+ 262.1569n 0 262.2069n {vdd} 266.1256n {vdd} 266.1756n 0)

* BIAS
xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd 0 bias

* CLOCK PATH AS IN THE SLICE
* The registers load on clk500 in place of clk125, so a word lasts two clk_d cycles.
xpid ip in qp qn code5 code4 code3 code2 code1 code0 clk500 rst_n pid_p pid_n ib_pi vdd_pi 0 pi
xpie qp qn in ip code5 code4 code3 code2 code1 code0 clk500 rst_n pie_p pie_n ib_pi vdd_pi 0 pi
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
tran 20p 272n 0 20p
rusage all

* EDGES FOR THE POST STEP
set wr_singlescale
set wr_vecnames
wrdata code_steps.txt v(clk_i) v(clk_d) v(clk_db) v(clk_e) v(clk_eb) v(clk500) v(clk125) v(rst_n) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
