* ONE OUTPUT PATH
* The AC-coupled input is biased from a shorted replica of the first inverter, not from its own
* output. A feedback gate would rectify the rail-to-rail output and move the bias off the trip
* point, which costs several percent of duty cycle. The bias resistor keeps the input time
* constant well under 1 ns at the slow corner, so the bias settles within a few clock cycles.
.subckt c2c_path in vm mid c out vdd vss
xcc in a cap_cmim w=8u l=8u                               ; 96 fF coupling
xrb vm a vss rsil w=0.5u l=110u                           ; 1.6 kohm
xa1n b a vss vss sg13_lv_nmos w=1u l=0.13u
xa1p b a vdd vdd sg13_lv_pmos w=2u l=0.13u
xa2n mid b vss vss sg13_lv_nmos w=1u l=0.13u
xa2p mid b vdd vdd sg13_lv_pmos w=2u l=0.13u
xa3n c mid vss vss sg13_lv_nmos w=2u l=0.13u
xa3p c mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xa4n out c vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
xa4p out c vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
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
xvn vm vm vss vss sg13_lv_nmos w=0.5u l=0.13u
xvp vm vm vdd vdd sg13_lv_pmos w=1u l=0.13u

* CONVERSION
xp pp vm midp cp ck vdd vss c2c_path
xn pn vm midn cn ckb vdd vss c2c_path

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
