.subckt bias iref ibias_la ibias_pi ibias_c2c ibias_dac vcm_ref vdd vss
* CONSTANT-GM CORE
* The core pair is short-channel like the amplifier's input devices, so that gm*R of the
* CML stages follows the rsil resistor over corners. gm of xmn1 is set by xrs.
* Neither PMOS is a diode. The amplifier below drives their gates so that the drain of xmn2
* sits at vn, so both PMOS see the same Vsd and both NMOS drains stay put as the supply moves.
xmp1 vn vp vdd vdd sg13_lv_pmos w=10u l=1u
xmp2 vd2 vp vdd vdd sg13_lv_pmos w=10u l=1u
xmn1 vn vn vss vss sg13_lv_nmos w=1u l=0.13u
xmn2 vd2 vn vs vss sg13_lv_nmos w=1u l=0.13u m=2
xrs vs vss vss rsil w=0.5u l=105.5u   ; 1.48 kohm, refitted for the core current at tt with xmn2 at Vds = vn
xcvp vdd vp cap_cmim w=14u l=14u   ; dominant pole of the drain loop, phase margin 43 deg at fast

* DRAIN AMPLIFIER
* The output sits at vp, only 0.39 V at the low supply, while the inputs sit at vn. Thick-oxide
* inputs have the Vgs that puts the tail near ground and keeps xma2 saturated. A thin-oxide
* pair left xma2 in triode at slow_lowres and the loop lost its gain.
xma1 da vd2 at vss sg13_hv_nmos w=8u l=1u m=2   ; large for offset, 1 mV moves the core about 0.15%
xma2 vp vn at vss sg13_hv_nmos w=8u l=1u m=2
xma3 da da vdd vdd sg13_lv_pmos w=2u l=1u   ; small, its gate pole stays above the loop's unity gain
xma4 vp da vdd vdd sg13_lv_pmos w=2u l=1u
xmat at vn vss vss sg13_lv_nmos w=0.5u l=4u   ; about 2 uA, in triode, low current keeps the loop's unity gain below the vd2 pole

* START-UP FROM IREF
* While the core is off, st is high and a mirror of the 50 uA reference pulls vp down.
* Once vd2 rises, xms3 pulls st low and the start-up path carries no current.
* xms3 watches vd2 and not vn, because the core can rest with vn at about 0.45 V and the
* thick-oxide amplifier still off, which would release a start-up that watched vn.
xmr iref iref vss vss sg13_lv_nmos w=2u l=0.5u
xms1 vp st sx vss sg13_lv_nmos w=1u l=0.13u
xms2 sx iref vss vss sg13_lv_nmos w=0.5u l=0.5u
xms3 st vd2 vss vss sg13_lv_nmos w=1u l=0.5u
xms4 st vss vdd vdd sg13_lv_pmos w=0.15u l=10u   ; weak pull-up, about 2 uA

* OUTPUT REFERENCES
* xmo_la carries 1.4 times the core current into a wide diode, and the amplifier's tails copy
* it in the ratio of their widths to xmd_la, so they run at a low Vdsat.
xmo_la ibias_la vp vdd vdd sg13_lv_pmos w=14u l=1u   ; 1.4 x the core
xmd_la ibias_la ibias_la vss vss sg13_lv_nmos w=27.5u l=0.5u   ; wide like the amplifier's tails
xmo_pi ibias_pi vp vdd vdd sg13_lv_pmos w=10u l=1u
xmd_pi ibias_pi ibias_pi vss vss sg13_lv_nmos w=2u l=0.5u
xmo_c2c ibias_c2c vp vdd vdd sg13_lv_pmos w=10u l=1u
xmd_c2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=2u l=0.5u

* TRIM DAC REFERENCE
* The StrongARM's threshold per microampere of cell current grows with heat, and the cells take
* more of the xmd_dac current at ff than at ss, so the reference must rise at cold and fall at ff.
* The long xmr_dac copies iref with a ratio that rises at cold. xmk_dac, at the sampler's input
* common mode, takes out a current that grows at ff, and the narrow xmn_dac one that grows at ff
* and with heat. A constant-gm copy in their place rose at cold and with low rsil.
xmd_dac ibias_dac ibias_dac vss vss sg13_lv_nmos w=2u l=0.5u
xmr_dac pdac iref vss vss sg13_lv_nmos w=2u l=4u m=2   ; 21 uA, long L against the 0.5u iref diode
xmp_dac pdac pdac vdd vdd sg13_lv_pmos w=2u l=1u m=4
xmo_dac ibias_dac pdac vdd vdd sg13_lv_pmos w=2u l=1u m=16   ; 84 uA
xmk_dac ibias_dac vcm_ref vss vss sg13_lv_nmos w=0.15u l=0.8u   ; 14 uA
xmn_dac ibias_dac iref vss vss sg13_lv_nmos w=0.15u l=0.5u m=3   ; 13 uA

* COMMON-MODE REPLICA
* Half of the third stage, scaled down in current and up in resistance.
xrrep vdd vcm_ref vss rsil w=0.5u l=142.8u   ; 1.98 kohm
xmrep vcm_ref ibias_la vss vss sg13_lv_nmos w=34u l=0.5u   ; 0.11 mA, its drain sits high, so it is narrower than the stage-3 ratio

* WIRE
cw_la ibias_la vss 50f    ; wire estimate
cw_pi ibias_pi vss 50f    ; wire estimate
cw_c2c ibias_c2c vss 50f  ; wire estimate
cw_dac ibias_dac vss 50f  ; wire estimate
cw_vcm vcm_ref vss 50f    ; wire estimate
.ends bias
