* test input for converter_stages: a converter of two paths of four inverters, one
* cross-coupled aligner pair on the third node, written for the test and not from a deck
.subckt conv_path in vm x c out vdd vss
xcc in a cap_cmim w=8u l=8u
xrb vm a vss rsil w=0.5u l=110u
xa1n b a vss vss sg13_lv_nmos w=3u l=0.13u ng=3
xa1p b a vdd vdd sg13_lv_pmos w=6u l=0.13u
+ ng=3
xa2n x b vss vss sg13_lv_nmos w=1u l=0.13u
xa2p x b vdd vdd sg13_lv_pmos w=2u l=0.13u   ; a comment
xcm x vss cap_cmim w=3u l=3u
xa3n c x vss vss sg13_lv_nmos w=2u l=0.13u
xa3p c x vdd vdd sg13_lv_pmos w=4u l=0.13u
xa4n out c vss vss sg13_lv_nmos w=4.5u l=0.13u
xa4p out c vdd vdd sg13_lv_pmos w=6u l=0.13u
.ends conv_path

.subckt c2c inp inn ck ckb ibias vdd vss
xvn vm vm vss vss sg13_lv_nmos w=1u l=0.13u
xvp vm vm vdd vdd sg13_lv_pmos w=2u l=0.13u
xq pp vm xp cp ckb vdd vss conv_path
xr pn vm xn cn ck vdd vss conv_path
xk1n cn cp vss vss sg13_lv_nmos w=1u l=0.13u
xk1p cn cp vdd vdd sg13_lv_pmos w=2u l=0.13u
xk2n cp cn vss vss sg13_lv_nmos w=1u l=0.13u
xk2p cp cn vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends c2c
