.subckt la inp inn outp outn vcm_ref ibias vdd vss
* TERMINATION
xrt1 inp tap vss rsil w=2u l=13.07u   ; 50 ohm
xrt2 inn tap vss rsil w=2u l=13.07u
xrtap tap vcm_ref vss rsil w=0.5u l=71.55u   ; 1 kohm, keeps the bias line off the input
xctap tap vss cap_cmim w=25.8u l=25.8u   ; 1 pF

* STAGE 1
xm1a o1n inp t1 vss sg13_lv_nmos w=20u l=0.13u ng=8   ; its input sits on the 25 ohm termination
xm1b o1p inn t1 vss sg13_lv_nmos w=20u l=0.13u ng=8
xr1a vdd o1n vss rsil w=0.5u l=46.8u   ; 660 ohm
xr1b vdd o1p vss rsil w=0.5u l=46.8u
xm1t t1 ibias vss vss sg13_lv_nmos w=260u l=0.5u ng=10   ; 0.72 mA, wide for a low Vdsat
xc1a inp o1p cap_cmim w=2.71u l=6.04u   ; 25 fF, 2.9 x Cgd, more overcancels at the raised gain
xc1b inn o1n cap_cmim w=2.71u l=6.04u

* STAGE 2
xm2a o2n o1p t2 vss sg13_lv_nmos w=26u l=0.13u ng=10   ; sized against the stage 1 pole
xm2b o2p o1n t2 vss sg13_lv_nmos w=26u l=0.13u ng=10
xr2a vdd o2n vss rsil w=0.75u l=43u   ; 406 ohm, keeps stage 3's tail in saturation
xr2b vdd o2p vss rsil w=0.75u l=43u
xm2t t2 ibias vss vss sg13_lv_nmos w=432u l=0.5u ng=12   ; 1.14 mA
xc2a o1p o2p cap_cmim w=3.08u l=6.85u   ; 32 fF, 2.9 x Cgd
xc2b o1n o2n cap_cmim w=3.08u l=6.85u

* STAGE 3
xm3a outn o2p t3 vss sg13_lv_nmos w=40u l=0.13u ng=16   ; drives four samplers and 30 fF of top-level route
xm3b outp o2n t3 vss sg13_lv_nmos w=40u l=0.13u ng=16
xr3a vdd outn vss rsil w=1.1u l=45.02u   ; 292 ohm
xr3b vdd outp vss rsil w=1.1u l=45.02u
xm3t t3 ibias vss vss sg13_lv_nmos w=630u l=0.5u ng=18   ; 1.7 mA
xc3a o2p outp cap_cmim w=3.81u l=8.45u   ; 49 fF, 2.9 x Cgd
xc3b o2n outn cap_cmim w=3.81u l=8.45u

* OFFSET LOOP
* Each PMOS resistor chain is about 5 Mohm, so with the 1 pF across fp and fn the filter
* sits near 16 kHz. The preamplifier's gain of about 4 raises the loop gain as many times, and
* the high-pass corner stays below 1 MHz at every corner. The short device at the output
* keeps the long channels' gate capacitance off the output nodes.
xmfa1 outp vss fpa vdd sg13_lv_pmos w=0.15u l=2u
xmfa2 fpa vss fp vdd sg13_lv_pmos w=0.15u l=58u
xmfb1 outn vss fna vdd sg13_lv_pmos w=0.15u l=2u
xmfb2 fna vss fn vdd sg13_lv_pmos w=0.15u l=58u
xcf fp fn cap_cmim w=25.8u l=25.8u
xmpa pan fp tp vss sg13_lv_nmos w=16u l=1u ng=4   ; weak inversion and large area, its offset reaches the output whole
xmpb pap fn tp vss sg13_lv_nmos w=16u l=1u ng=4
xrpa vdd pan vss rppd w=0.5u l=37u   ; 20 kohm, output common mode near the amplifier's
xrpb vdd pap vss rppd w=0.5u l=37u
xmpt tp ibias vss vss sg13_lv_nmos w=12u l=0.5u ng=2   ; 32 uA
xcp pap pan cap_cmim w=10u l=10u   ; holds the injection gates still against stage 1 swing through Cgd
xmoa o1p pap ta vss sg13_lv_nmos w=8u l=0.2u ng=4   ; pulls the high side of stage 1 down
xmob o1n pan ta vss sg13_lv_nmos w=8u l=0.2u ng=4
xmot ta ibias vss vss sg13_lv_nmos w=30u l=0.5u ng=4   ; 0.09 mA, its drop on the stage 1 loads costs stage 2's tail

* DECOUPLING
xcb ibias vss cap_cmim w=10u l=10u
.ends la
