.subckt la inp inn outp outn vcm_ref ibias
+ vdd vss
X0 o1n inp t1 vss sg13_lv_nmos w=10u l=0.13u
X1 t1 inp o1n vss sg13_lv_nmos w=10u
+ l=0.13u
X2 o1p inn t1 vss sg13_lv_nmos w=20u l=0.13u ng=8
X3 inp o1p cap_cmim w=2.71u l=2.71u ; top plate first
X4 o1n inn cap_cmim w = 2.71u l = 2.71u
X5 o2n o1p t2 vss sg13_lv_nmos w=26u l=0.13u ng=10
X6 o2p o1n t2 vss sg13_lv_nmos w=26u l=0.13u ng=10
X7 o1p o2p cap_cmim w=3.08u l=3.08u
X8 o1n o2n cap_cmim w=3.08u l=3.08u
X9 outn o2p t3 vss sg13_lv_nmos w=40u l=0.13u ng=16
X10 outp o2n t3 vss sg13_lv_nmos w=40u l=0.13u ng=16
X11 o2p outp cap_cmim w=3.81u l=3.81u
X12 o2n outn cap_cmim w=3.81u l=3.81u
X13 o1p fp ta vss sg13_lv_nmos w=8u l=0.2u ng=4
C0 inp o1n 0.52fF
C1 o1n inp 0.25f
C2 inp o1p 0.4f
C3 o1n vss 3.1f
.ends la
