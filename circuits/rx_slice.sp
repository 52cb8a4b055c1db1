* Top of the receive slice. Not listed to signoff: benches include this file and the
* leaf cells come from the configuration.

.subckt rx_slice padp padn ip in qp qn iref rst_n cal
+ code5 code4 code3 code2 code1 code0
+ trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ data0_3 data0_2 data0_1 data0_0 data1_3 data1_2 data1_1 data1_0
+ edge0_3 edge0_2 edge0_1 edge0_0 edge1_3 edge1_2 edge1_1 edge1_0
+ clk250 clk125 vdd vss

* PADS AND BIAS
xpadp padp corep vdd vss rx_pad
xpadn padn coren vdd vss rx_pad
xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd vss bias

* AMPLIFIER
xla corep coren sin_p sin_n vcm_ref ib_la vdd vss la

* CLOCK PATH
* The edge interpolator takes (Q, -I) in place of (I, Q), so it sits 90 deg after the
* data interpolator at every code.
xpid ip in qp qn code5 code4 code3 code2 code1 code0 clk125 rst_n pid_p pid_n ib_pi vdd vss pi
xpie qp qn in ip code5 code4 code3 code2 code1 code0 clk125 rst_n pie_p pie_n ib_pi vdd vss pi
xc2cd pid_p pid_n clk_d clk_db ib_c2c vdd vss c2c
xc2ce pie_p pie_n clk_e clk_eb ib_c2c vdd vss c2c
xdiv clk_d rst_n clk500 clk250 clk125 vdd vss clkdiv

* CLOCK LOADS
* clk_d drives four pin inverters (clkdiv and three demultiplexers) and clk_e one, so dummy
* pin inverters give each of the four sampler clocks the same load.
xdumdb1 clk_db vdd vss c2c_dummy
xdumdb2 clk_db vdd vss c2c_dummy
xdumdb3 clk_db vdd vss c2c_dummy
xdumdb4 clk_db vdd vss c2c_dummy
xdume1 clk_e vdd vss c2c_dummy
xdume2 clk_e vdd vss c2c_dummy
xdume3 clk_e vdd vss c2c_dummy
xdumeb1 clk_eb vdd vss c2c_dummy
xdumeb2 clk_eb vdd vss c2c_dummy
xdumeb3 clk_eb vdd vss c2c_dummy
xdumeb4 clk_eb vdd vss c2c_dummy

* SAMPLERS
xsd0 sin_p sin_n clk_d cal trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ sd0 sd0b ib_dac vcm_ref vdd vss sampler
xse0 sin_p sin_n clk_e cal trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ se0 se0b ib_dac vcm_ref vdd vss sampler
xsd1 sin_p sin_n clk_db cal trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ sd1 sd1b ib_dac vcm_ref vdd vss sampler
xse1 sin_p sin_n clk_eb cal trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ se1 se1b ib_dac vcm_ref vdd vss sampler

* DEMULTIPLEXERS
* The 270 deg edge bit is retimed on clk_e, half a period after it is taken, because
* clk_d would leave it only a quarter period at the slow corner.
xdmd0 sd0 clk_d clk500 clk250 data0_3 data0_2 data0_1 data0_0 vdd vss demux14
xdmd1 sd1 clk_d clk500 clk250 data1_3 data1_2 data1_1 data1_0 vdd vss demux14
xdme0 se0 clk_d clk500 clk250 edge0_3 edge0_2 edge0_1 edge0_0 vdd vss demux14
xdme1 se1 clk_e clk500 clk250 edge1_3 edge1_2 edge1_1 edge1_0 vdd vss demux14
.ends rx_slice
