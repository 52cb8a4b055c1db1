* ONE OUTPUT PATH
* The AC-coupled input is biased from a shorted replica of the first inverter, not from its own
* output. A feedback gate would rectify the rail-to-rail output and move the bias off the trip
* point, which costs several percent of duty cycle. The bias resistor keeps the input time
* constant well under 1 ns at the slow corner, so the bias settles within a few clock cycles.
* At ss, 1.14 V and -20 C the supply is barely the two thresholds together, so the first
* inverter sits near threshold at its trip point, with a few uA, and swings only about 0.4 V
* at 1 GHz. The aligners hold a node whose driver sees less than about 0.8 V of gate drive,
* so a second inverter restores the swing before the first aligned node. The input steps by
* several tens of mV when the clocks start, and the first inverter's output then took some
* 3 ns to recentre at sscold. xrd ties that output to the replica, so it recentres within about
* a cycle. Its swing at sscold falls from 0.64 to about 0.4 V, still enough after the second
* inverter. 10 kohm settled little faster at slow and stopped the converter at 1.10 V, -40 C.
* The interpolator loads a new code at a time fixed against clk_d, so the converter's delay
* decides which interpolator crossing a code step reaches first. The wider first inverter took
* about 75 ps out of that delay at slow and the step then reached clk_db within the cycle. xcm
* puts the delay back. A half-size output stage would have paid for its current, but it
* stretched the clock edges at slow from 58 to 95 ps.
.subckt c2c_path in vm mid c out vdd vss
xcc in a cap_cmim w=8u l=8u                               ; 96 fF coupling
xrb vm a vss rsil w=0.5u l=110u                           ; 1.6 kohm
xa1n b a vss vss sg13_lv_nmos w=3u l=0.13u ng=3           ; three replica fingers for gain at sscold
xa1p b a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xrd vm b vss rppd w=0.5u l=28u                            ; 15 kohm, recentres b after start
xa2n d b vss vss sg13_lv_nmos w=1u l=0.13u                ; gain stage, no aligner on d
xa2p d b vdd vdd sg13_lv_pmos w=2u l=0.13u
xa3n mid d vss vss sg13_lv_nmos w=1u l=0.13u
xa3p mid d vdd vdd sg13_lv_pmos w=2.5u l=0.13u            ; trips 6 to 13 mV above xa2
xcm mid vss cap_cmim w=3u l=3u                            ; 13 fF, delay for the code-step landing
xa4n c mid vss vss sg13_lv_nmos w=2u l=0.13u
xa4p c mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xa5n out c vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
xa5p out c vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends c2c_path

.subckt c2c inp inn ck ckb ibias vdd vss

* BIAS
xcb ibias vss cap_cmim w=10u l=10u

* PREAMPLIFIER
* Twice the current into half the load of the first cut, for the same swing. With 2 kohm the
* output pole fell near 0.6 GHz at the slow corner, the first inverter saw 80 mV and the
* chain stretched the high phase to 51.4%.
xm1 pn inp tail vss sg13_lv_nmos w=8u l=0.13u
xm2 pp inn tail vss sg13_lv_nmos w=8u l=0.13u
xt tail ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4      ; 500 uA
xr1 vdd pp vss rsil w=0.5u l=70u                          ; 1 kohm
xr2 vdd pn vss rsil w=0.5u l=70u

* TRIP POINT REPLICA
* One finger of the first inverter. A 0.5 um replica tripped 4 mV above the 1 um fingers,
* which the first inverter's gain of about 20 turned into 80 mV of offset at its output.
* With the replica matched, every stage up to d rests at the same trip point. The
* operating point then put both outputs at mid-rail, and the op of the pi_step deck, with the
* divider and demultiplexers on clk_d, did not converge at sscold. The wider PMOS of xa3
* moves its trip point above d at rest, so both outputs rest high. It also lifts the duty
* cycle by about 0.3%.
xvn vm vm vss vss sg13_lv_nmos w=1u l=0.13u
xvp vm vm vdd vdd sg13_lv_pmos w=2u l=0.13u

* CONVERSION
* Each path inverts five times, so the path from pp drives ckb.
xp pp vm midp cp ckb vdd vss c2c_path
xn pn vm midn cn ck vdd vss c2c_path

* PATH ALIGNMENT
* Each cross-coupled pair is half as strong as the stage that drives its nodes, so it pulls the
* two paths' edges together but cannot hold a path against its own driver.
xk1n midn midp vss vss sg13_lv_nmos w=0.5u l=0.13u
xk1p midn midp vdd vdd sg13_lv_pmos w=1u l=0.13u
xk2n midp midn vss vss sg13_lv_nmos w=0.5u l=0.13u
xk2p midp midn vdd vdd sg13_lv_pmos w=1u l=0.13u
xk3n cn cp vss vss sg13_lv_nmos w=1u l=0.13u
xk3p cn cp vdd vdd sg13_lv_pmos w=2u l=0.13u
xk4n cp cn vss vss sg13_lv_nmos w=1u l=0.13u
xk4p cp cn vdd vdd sg13_lv_pmos w=2u l=0.13u

* OUTPUT LOAD
cwck ck vss 20f                                           ; wire estimate
cwckb ckb vss 20f                                         ; wire estimate
.ends c2c
