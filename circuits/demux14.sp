.subckt demux14_inv a y vdd vss wp=0.6u wn=0.3u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* Master-slave flip-flop, captures d on the rising edge of c (cb is its complement).
.subckt demux14_dff d c cb q vdd vss
* MASTER
xm1 d cb m vss sg13_lv_nmos w=0.3u l=0.13u     ; input pass gate
xm2 d c m vdd sg13_lv_pmos w=0.3u l=0.13u
xm3 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm4 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
xm5 mf1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; clocked keeper, off while the pass gate drives
xm6 m cb mf1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm7 m c mf2 vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum keeper
xm8 mf2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u

* SLAVE
xm9 mb c s vss sg13_lv_nmos w=0.3u l=0.13u
xm10 mb cb s vdd sg13_lv_pmos w=0.3u l=0.13u
xm11 q s vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; drives one or two flip-flop inputs
xm12 q s vss vss sg13_lv_nmos w=0.3u l=0.13u
xm13 sf1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; clocked keeper
xm14 s c sf1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm15 s cb sf2 vss sg13_lv_nmos w=0.15u l=0.13u
xm16 sf2 q vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt demux14 d ck clk500 clk250 q3 q2 q1 q0 vdd vss

* CLOCK BUFFERS
xmpck ck_n ck vdd vdd sg13_lv_pmos w=1u l=0.13u   ; clock-buffer inverter, the only load on ck
xmnck ck_n ck vss vss sg13_lv_nmos w=0.5u l=0.13u
xckp ck_n ck_p vdd vss demux14_inv wp=1.6u wn=0.8u   ; two flip-flops
xmp500 half_n clk500 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn500 half_n clk500 vss vss sg13_lv_nmos w=0.5u l=0.13u
xhalfp half_n half_p vdd vss demux14_inv wp=1.6u wn=0.8u   ; five flip-flops
xmp250 quarter_n clk250 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn250 quarter_n clk250 vss vss sg13_lv_nmos w=0.5u l=0.13u
xquarterp quarter_n quarter_p vdd vss demux14_inv wp=1.6u wn=0.8u   ; four flip-flops

* RETIMING
* The stream runs inverted from here to the output inverters. A late sampler decision can leave
* the first flip-flop metastable, so a second one on the same clock gives it a whole period to
* resolve. Every demultiplexer has both, so the four streams stay aligned.
xdin d d_n vdd vss demux14_inv   ; minimum load on the sampler output
xretime d_n ck_p ck_n stream_early vdd vss demux14_dff
xresolve stream_early ck_p ck_n stream vdd vss demux14_dff

* STREAM DELAY
* The clk500 edges reach the 1:2 stage about 360 ps after the falling edge of clk_d at tt. The
* stream is delayed by about 160 ps (240 ps slow, 120 ps fast) so that these edges sit near the
* middle of the bit both for a demultiplexer on clk_d and for one on clk_e, 250 ps later.
xmpdel1 stream_mid stream vdd vdd sg13_lv_pmos w=0.3u l=0.4u   ; long gate for delay
xmndel1 stream_mid stream vss vss sg13_lv_nmos w=0.15u l=0.4u
xmpdel2 stream_late stream_mid vdd vdd sg13_lv_pmos w=0.3u l=0.4u
xmndel2 stream_late stream_mid vss vss sg13_lv_nmos w=0.15u l=0.4u

* 1:2 ON CLK500
* The odd bit, taken on the falling edge, is moved onto the rising edge so that all four word
* bits change together, a whole clk_d period away from the load edge on either side.
xeven stream_late half_p half_n word3 vdd vss demux14_dff
xodd stream_late half_n half_p odd vdd vss demux14_dff
xoddlate odd half_p half_n word2 vdd vss demux14_dff
xshift1 word3 half_p half_n word1 vdd vss demux14_dff
xshift0 word2 half_p half_n word0 vdd vss demux14_dff

* LOAD ON CLK250
xload3 word3 quarter_p quarter_n load3 vdd vss demux14_dff
xload2 word2 quarter_p quarter_n load2 vdd vss demux14_dff
xload1 word1 quarter_p quarter_n load1 vdd vss demux14_dff
xload0 word0 quarter_p quarter_n load0 vdd vss demux14_dff

* OUTPUTS
xout3 load3 q3 vdd vss demux14_inv wp=1u wn=0.5u   ; 10 fF wire and a logic input
xout2 load2 q2 vdd vss demux14_inv wp=1u wn=0.5u
xout1 load1 q1 vdd vss demux14_inv wp=1u wn=0.5u
xout0 load0 q0 vdd vss demux14_inv wp=1u wn=0.5u
cwq3 q3 vss 10f   ; wire estimate
cwq2 q2 vss 10f   ; wire estimate
cwq1 q1 vss 10f   ; wire estimate
cwq0 q0 vss 10f   ; wire estimate
.ends
