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

* SUPPLY DECOUPLING
* The package inductance can't deliver each clock edge's charge, so it comes from here. With
* the lane bench's 1 nH package it resonates near 360 MHz, between the clk125 harmonics.
xcdec vdd vss cap_cmim w=30u l=30u m=148   ; 200 pF, about 0.13 mm2 of MIM

* PADS AND BIAS
xpadp padp corep vdd vss rx_pad
xpadn padn coren vdd vss rx_pad
xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd vss bias

* AMPLIFIER
xla corep coren sin_p sin_n vcm_ref ib_la vdd vss la

* ROUTE TO THE SAMPLERS
* No layout draws the top-level route from the amplifier to the samplers, so its estimate stays.
cw_sin_p sin_p vss 30f   ; route estimate
cw_sin_n sin_n vss 30f   ; route estimate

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
* pin inverters, each with a like inverter behind it, give the four sampler clocks the same load.
xdpdb1 dydb1 clk_db vdd vdd sg13_lv_pmos w=1u l=0.13u
xdndb1 dydb1 clk_db vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpdb1 dzdb1 dydb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlndb1 dzdb1 dydb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpdb2 dydb2 clk_db vdd vdd sg13_lv_pmos w=1u l=0.13u
xdndb2 dydb2 clk_db vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpdb2 dzdb2 dydb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlndb2 dzdb2 dydb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpdb3 dydb3 clk_db vdd vdd sg13_lv_pmos w=1u l=0.13u
xdndb3 dydb3 clk_db vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpdb3 dzdb3 dydb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlndb3 dzdb3 dydb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpdb4 dydb4 clk_db vdd vdd sg13_lv_pmos w=1u l=0.13u
xdndb4 dydb4 clk_db vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpdb4 dzdb4 dydb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlndb4 dzdb4 dydb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpe1 dye1 clk_e vdd vdd sg13_lv_pmos w=1u l=0.13u
xdne1 dye1 clk_e vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpe1 dze1 dye1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlne1 dze1 dye1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpe2 dye2 clk_e vdd vdd sg13_lv_pmos w=1u l=0.13u
xdne2 dye2 clk_e vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpe2 dze2 dye2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlne2 dze2 dye2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpe3 dye3 clk_e vdd vdd sg13_lv_pmos w=1u l=0.13u
xdne3 dye3 clk_e vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpe3 dze3 dye3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlne3 dze3 dye3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpeb1 dyeb1 clk_eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdneb1 dyeb1 clk_eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpeb1 dzeb1 dyeb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlneb1 dzeb1 dyeb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpeb2 dyeb2 clk_eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdneb2 dyeb2 clk_eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpeb2 dzeb2 dyeb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlneb2 dzeb2 dyeb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpeb3 dyeb3 clk_eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdneb3 dyeb3 clk_eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpeb3 dzeb3 dyeb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlneb3 dzeb3 dyeb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpeb4 dyeb4 clk_eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdneb4 dyeb4 clk_eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xdlpeb4 dzeb4 dyeb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdlneb4 dzeb4 dyeb4 vss vss sg13_lv_nmos w=0.5u l=0.13u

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
