.subckt sampler inp inn clk cal trim5 trim4 trim3 trim2 trim1 trim0 q qb ibias vcm_ref vdd vss

* CAL CONTROL
xcal1 calb cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcal2 calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u

* INPUT SWITCHES
* The tail's turn-on kicks both gates, and each path recharges them through its own pair of
* switches, so the mismatch of either pair is an offset that the other path does not see. The
* data pair stays small for the amplifier's load. The cal pair has the same resistance at three
* times the length and width, a third of the mismatch.
xsw1 inp cal gatep vdd sg13_lv_pmos w=1u l=0.13u       ; PMOS passes the 1.0 V common mode
xsw2 inn cal gaten vdd sg13_lv_pmos w=1u l=0.13u
xsw3 vcm_ref calb gatep vdd sg13_lv_pmos w=3u l=0.39u   ; calibration input at the amplifier's common mode
xsw4 vcm_ref calb gaten vdd sg13_lv_pmos w=3u l=0.39u

* GATE CAPACITORS
* The kick is about 250 mV, and the capacitors shrink it. With the off cal switch beside them
* they load each gate as 4.6 fF did beside a 1 um switch, so the amplifier sees the same input
* admittance. 10 fF would cut its bandwidth at slow below 1.5 GHz.
xcg1 gatep vss cap_cmim w=1.38u l=1.38u   ; about 3.1 fF
xcg2 gaten vss cap_cmim w=1.38u l=1.38u

* STRONGARM
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xin1 drainp gatep tail vss sg13_lv_nmos w=4u l=0.13u ng=2   ; wider buys little speed, adds input load
xin2 drainn gaten tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xn1 setb resetb drainp vss sg13_lv_nmos w=2u l=0.13u
xn2 resetb setb drainn vss sg13_lv_nmos w=2u l=0.13u
xp1 setb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 resetb setb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpre1 setb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre2 resetb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xeq setb clk resetb vdd sg13_lv_pmos w=0.5u l=0.13u   ; equalizer, clears the last vote before the next edge at slow
xpre3 drainp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre4 drainn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT LATCH
* Each output is pulled up by its own StrongARM node and pulled down through an inverter from the
* other, so q rises and falls with the same delay. A NAND latch lags by a gate on the falling edge.
xi1 set setb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; high threshold, set rises early
xi2 set setb vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3 reset resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
xi4 reset resetb vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1 q setb vdd vdd sg13_lv_pmos w=1.5u l=0.13u      ; drives 5 fF wire and the demux input
xd2 q reset vss vss sg13_lv_nmos w=1u l=0.13u
xd3 qb resetb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd4 qb set vss vss sg13_lv_nmos w=1u l=0.13u
* The gate load of xd1 depends on the level of q, which made the votes alternate over about 2 mV.
* Each dummy loads the same node from the opposite output. A dummy as wide as xd1 over-compensates.
xdum1 qb setb qb vdd sg13_lv_pmos w=0.5u l=0.13u
xdum2 q resetb q vdd sg13_lv_pmos w=0.5u l=0.13u
* A decision still unresolved when clk falls leaves q and qb between the rails, and only this
* latch regenerates them while the StrongARM precharges, so it has the strength of a normal
* inverter. The drivers still overcome it about two to one.
xk1 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; cross-coupled latch
xk2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xk3 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xk4 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
cwq q vss 5f    ; wire estimate
cwqb qb vss 5f  ; wire estimate

* TRIM DAC
* The code steers cells between two PMOS diodes, and one fixed mirror on each drain injects the copy,
* so the drains see the same load at every code (1 fF of imbalance there is some 40 mV of offset).
* The injectors carry no current while the drains are precharged at vdd.
xdiop sourcep sourcep vdd vdd sg13_lv_pmos w=0.755u l=0.5u m=3
xdion sourcen sourcen vdd vdd sg13_lv_pmos w=0.755u l=0.5u m=3
xinjp drainp sourcep vdd vdd sg13_lv_pmos w=1u l=0.5u m=4    ; gain of 1.77 sets the range
xinjn drainn sourcen vdd vdd sg13_lv_pmos w=1u l=0.5u m=4

xtp5 trimb5 trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtn5 trimb5 trim5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtp4 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtn4 trimb4 trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u

xu5 cell5 ibias vss vss sg13_lv_nmos w=0.15u l=5.5u m=32   ; long L for a 0.6 uA cell, sets the step
xu4 cell4 ibias vss vss sg13_lv_nmos w=0.15u l=5.5u m=16
xu3 cell3 ibias vss vss sg13_lv_nmos w=0.15u l=5.5u m=8
xu2 cell2 ibias vss vss sg13_lv_nmos w=0.15u l=5.5u m=4
xu1 cell1 ibias vss vss sg13_lv_nmos w=0.15u l=5.5u m=2
xu0 cell0 ibias vss vss sg13_lv_nmos w=0.15u l=5.5u m=1

xsp5 sourcep trim5 cell5 vss sg13_lv_nmos w=0.3u l=0.13u m=32   ; bit high feeds the inp side, raising the threshold
xsn5 sourcen trimb5 cell5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xsp4 sourcep trim4 cell4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xsn4 sourcen trimb4 cell4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xsp3 sourcep trim3 cell3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xsn3 sourcen trimb3 cell3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xsp2 sourcep trim2 cell2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xsn2 sourcen trimb2 cell2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xsp1 sourcep trim1 cell1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xsn1 sourcen trimb1 cell1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xsp0 sourcep trim0 cell0 vss sg13_lv_nmos w=0.3u l=0.13u
xsn0 sourcen trimb0 cell0 vss sg13_lv_nmos w=0.3u l=0.13u

* KEEP-ALIVE CELLS
* At codes 0 and 63 one diode would carry no cell current, and the first unit into it
* moved the threshold by 1.6 times the mean step at slow. Two units on each side keep
* both diodes conducting at every code.
xkp sourcep ibias vss vss sg13_lv_nmos w=0.15u l=5.5u m=2
xkn sourcen ibias vss vss sg13_lv_nmos w=0.15u l=5.5u m=2

.ends sampler
