.subckt la inp inn outp outn vcm_ref ibias vdd vss
X1 vdd o1n vss rsil w=0.5u
+ l=46.8u
.ends
