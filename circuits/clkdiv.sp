.subckt clkdiv_inv a y vdd vss wp=0.6u wn=0.3u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt clkdiv_nor2 a b y vdd vss
xmpa x a vdd vdd sg13_lv_pmos w=1.2u l=0.13u   ; series pair at twice the inverter width
xmpb y b x vdd sg13_lv_pmos w=1.2u l=0.13u
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt clkdiv_nand2 a b y vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmna y a x vss sg13_lv_nmos w=0.6u l=0.13u
xmnb x b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

* y = not (a1 and a2 or b1 and b2)
.subckt clkdiv_aoi22 a1 a2 b1 b2 y vdd vss
xmpa1 x a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u   ; two in series, as the NOR
xmpa2 x a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpb1 y b1 x vdd sg13_lv_pmos w=1.2u l=0.13u
xmpb2 y b2 x vdd sg13_lv_pmos w=1.2u l=0.13u
xmna1 y a1 na vss sg13_lv_nmos w=0.6u l=0.13u   ; two in series, as the NAND
xmna2 na a2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnb1 y b1 nb vss sg13_lv_nmos w=0.6u l=0.13u
xmnb2 nb b2 vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

* Master-slave flip-flop, captures d on the rising edge of c (cb is its complement).
* qb is the slave storage node, so it takes only light gate loads.
.subckt clkdiv_dff d c cb q qb vdd vss ws=0.3u wp=0.6u wn=0.3u
* MASTER
xm1 d cb m vss sg13_lv_nmos w=0.3u l=0.13u     ; input pass gate
xm2 d c m vdd sg13_lv_pmos w=0.3u l=0.13u
xm3 mb m vdd vdd sg13_lv_pmos w={2*ws} l=0.13u
xm4 mb m vss vss sg13_lv_nmos w={ws} l=0.13u
xm5 mf1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; clocked keeper, off while the pass gate drives
xm6 m cb mf1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm7 m c mf2 vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum keeper
xm8 mf2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u

* SLAVE
xm9 mb c qb vss sg13_lv_nmos w={ws} l=0.13u     ; slave pass gate, wider in the counter for clock-to-output
xm10 mb cb qb vdd sg13_lv_pmos w={ws} l=0.13u
xm11 q qb vdd vdd sg13_lv_pmos w={wp} l=0.13u   ; output inverter sized by its load
xm12 q qb vss vss sg13_lv_nmos w={wn} l=0.13u
xm13 sf1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; clocked keeper
xm14 qb c sf1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm15 qb cb sf2 vss sg13_lv_nmos w=0.15u l=0.13u
xm16 sf2 q vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt clkdiv ck rst_n clk500 clk250 clk125 vdd vss

* CLOCK BUFFER
* The pin inverter clocks the counter directly, to keep the outputs within about 250 ps of the
* falling edge of ck. The synchroniser takes a later copy of the same edge.
xmpck ck_bar ck vdd vdd sg13_lv_pmos w=1u l=0.13u   ; clock-buffer inverter, the only load on ck
xmnck ck_bar ck vss vss sg13_lv_nmos w=0.5u l=0.13u
xckt ck_bar ck_true vdd vss clkdiv_inv wp=1.6u wn=0.8u   ; drives the counter's complementary clock
xsyncb ck_true sync_bar vdd vss clkdiv_inv   ; minimum, two flip-flops
xsynct sync_bar sync_true vdd vss clkdiv_inv

* RESET SYNCHRONISER
* rst_n is taken on the falling edge of ck like the counter, so the first count after release
* comes a whole clock period after the count enable rises and no output pulse is cut short.
xsync1 rst_n sync_bar sync_true sync1 sync1_n vdd vss clkdiv_dff
xsync2 sync1 sync_bar sync_true run run_n vdd vss clkdiv_dff

* COUNTER
xbit0 next0 ck_bar ck_true q0 q0_s vdd vss clkdiv_dff ws=0.6u wp=1.6u wn=0.8u   ; drives the logic and the output driver
xbit1 next1 ck_bar ck_true q1 q1_s vdd vss clkdiv_dff ws=0.6u wp=1.6u wn=0.8u
xbit2 next2 ck_bar ck_true q2 q2_s vdd vss clkdiv_dff ws=0.6u wp=1.6u wn=0.8u

* OUTPUT DRIVERS
xdrv0a q0 q0_n vdd vss clkdiv_inv wp=1.6u wn=0.8u   ; fan-out about 3 into the last stage
xdrv0b q0_n clk500 vdd vss clkdiv_inv wp=4u wn=2u   ; 30 fF wire and four clock pins, about 40 ps edges
xdrv1a q1 q1_n vdd vss clkdiv_inv wp=1.6u wn=0.8u
xdrv1b q1_n clk250 vdd vss clkdiv_inv wp=4u wn=2u
xdrv2a q2 q2_n vdd vss clkdiv_inv wp=1.6u wn=0.8u
xdrv2b q2_n clk125 vdd vss clkdiv_inv wp=4u wn=2u   ; same as clk500, so the three outputs stay aligned

* NEXT STATE, CLEARED WHILE RUN IS LOW
xnext0 run_n q0 next0 vdd vss clkdiv_nor2
xsame1 q1 q0_n q1_n q0 same1 vdd vss clkdiv_aoi22
xnext1 run_n same1 next1 vdd vss clkdiv_nor2
xcarry q1 q0 carry_n vdd vss clkdiv_nand2
xcarryi carry_n carry vdd vss clkdiv_inv
xsame2 q2 carry_n q2_n carry same2 vdd vss clkdiv_aoi22
xnext2 run_n same2 next2 vdd vss clkdiv_nor2

cw500 clk500 vss 30f   ; wire estimate
cw250 clk250 vss 30f   ; wire estimate
cw125 clk125 vss 20f   ; wire estimate
.ends
