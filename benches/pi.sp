* pi bench: quadrature clocks, code walk, interpolator and converter loaded as in the lane

* SUPPLIES
vdd vdd 0 {vdd}
vpi vdd_pi 0 {vdd}
vc2c vdd_c2c 0 {vdd}

* QUADRATURE CLOCKS, 1 GHZ, 100 PS EDGES, 50 OHM
vip clk_i 0 pulse({vdd-0.4} {vdd} 0 100p 100p 400p 1n)
vin clk_ib 0 pulse({vdd} {vdd-0.4} 0 100p 100p 400p 1n)
vqp clk_q 0 pulse({vdd-0.4} {vdd} 250p 100p 100p 400p 1n)
vqn clk_qb 0 pulse({vdd} {vdd-0.4} 250p 100p 100p 400p 1n)
rip clk_i ip 50
rin clk_ib in 50
rqp clk_q qp 50
rqn clk_qb qn 50

* BIAS STAND-INS, 50 UA INTO THE REFERENCE DIODE
ibpi vdd ibias_pi 50u
xdpi ibias_pi ibias_pi 0 0 sg13_lv_nmos w=2u l=0.5u
ibc2c vdd ibias_c2c 50u
xdc2c ibias_c2c ibias_c2c 0 0 sg13_lv_nmos w=2u l=0.5u
ibdac vdd ibias_dac 50u
xddac ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=0.5u

* CODE CLOCK, 125 MHZ, RISING AT 4 NS
vckc ck_code 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)

* CODE WALK, 4 PERIODS AT CODE 0, THEN 0 TO 63 IN GRAY ORDER AND BACK TO 0
vcode5 code5 0 pwl(0 0
+ 288n 0 288.05n {vdd}
+ 544n {vdd} 544.05n 0
+ )
vcode4 code4 0 pwl(0 0
+ 160n 0 160.05n {vdd}
+ 416n {vdd} 416.05n 0
+ )
vcode3 code3 0 pwl(0 0
+ 96n 0 96.05n {vdd}
+ 224n {vdd} 224.05n 0
+ 352n 0 352.05n {vdd}
+ 480n {vdd} 480.05n 0
+ )
vcode2 code2 0 pwl(0 0
+ 64n 0 64.05n {vdd}
+ 128n {vdd} 128.05n 0
+ 192n 0 192.05n {vdd}
+ 256n {vdd} 256.05n 0
+ 320n 0 320.05n {vdd}
+ 384n {vdd} 384.05n 0
+ 448n 0 448.05n {vdd}
+ 512n {vdd} 512.05n 0
+ )
vcode1 code1 0 pwl(0 0
+ 48n 0 48.05n {vdd}
+ 80n {vdd} 80.05n 0
+ 112n 0 112.05n {vdd}
+ 144n {vdd} 144.05n 0
+ 176n 0 176.05n {vdd}
+ 208n {vdd} 208.05n 0
+ 240n 0 240.05n {vdd}
+ 272n {vdd} 272.05n 0
+ 304n 0 304.05n {vdd}
+ 336n {vdd} 336.05n 0
+ 368n 0 368.05n {vdd}
+ 400n {vdd} 400.05n 0
+ 432n 0 432.05n {vdd}
+ 464n {vdd} 464.05n 0
+ 496n 0 496.05n {vdd}
+ 528n {vdd} 528.05n 0
+ )
vcode0 code0 0 pwl(0 0
+ 40n 0 40.05n {vdd}
+ 56n {vdd} 56.05n 0
+ 72n 0 72.05n {vdd}
+ 88n {vdd} 88.05n 0
+ 104n 0 104.05n {vdd}
+ 120n {vdd} 120.05n 0
+ 136n 0 136.05n {vdd}
+ 152n {vdd} 152.05n 0
+ 168n 0 168.05n {vdd}
+ 184n {vdd} 184.05n 0
+ 200n 0 200.05n {vdd}
+ 216n {vdd} 216.05n 0
+ 232n 0 232.05n {vdd}
+ 248n {vdd} 248.05n 0
+ 264n 0 264.05n {vdd}
+ 280n {vdd} 280.05n 0
+ 296n 0 296.05n {vdd}
+ 312n {vdd} 312.05n 0
+ 328n 0 328.05n {vdd}
+ 344n {vdd} 344.05n 0
+ 360n 0 360.05n {vdd}
+ 376n {vdd} 376.05n 0
+ 392n 0 392.05n {vdd}
+ 408n {vdd} 408.05n 0
+ 424n 0 424.05n {vdd}
+ 440n {vdd} 440.05n 0
+ 456n 0 456.05n {vdd}
+ 472n {vdd} 472.05n 0
+ 488n 0 488.05n {vdd}
+ 504n {vdd} 504.05n 0
+ 520n 0 520.05n {vdd}
+ 536n {vdd} 536.05n 0
+ )

* DEVICES UNDER TEST
xpi ip in qp qn code5 code4 code3 code2 code1 code0 ck_code pi_p pi_n ibias_pi vdd_pi 0 pi
xc2c pi_p pi_n ck ckb ibias_c2c vdd_c2c 0 c2c

* LOADS: SAMPLER CLOCK PINS, FOUR BUFFER INVERTERS ON CK
vdin din 0 {vdd-0.2}
vdip dip 0 {vdd-0.1}
xsd0 dip din ck 0 vdd 0 0 0 0 0 qd0 qbd0 ibias_dac din vdd 0 sampler
xsd180 dip din ckb 0 vdd 0 0 0 0 0 qd180 qbd180 ibias_dac din vdd 0 sampler
xlp0 lo0 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xln0 lo0 ck 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlp1 lo1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xln1 lo1 ck 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlp2 lo2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xln2 lo2 ck 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlp3 lo3 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xln3 lo3 ck 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
tran 20p 556n

* SUPPLY CURRENT
meas tran i_pi avg i(vpi) from=36n to=556n
meas tran i_c2c avg i(vc2c) from=36n to=556n
let i_pi_ma = -1000 * i_pi
let i_c2c_ma = -1000 * i_c2c
print i_pi_ma i_c2c_ma

* EDGES FOR THE POST STEP
set wr_singlescale
set wr_vecnames
wrdata pi_edges.txt v(clk_i) v(ck) v(ckb)
.endc

.end
