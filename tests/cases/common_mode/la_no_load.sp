.subckt la inp inn outp outn vcm_ref ibias vdd vss
X1 vdd o1p vss rsil l=46.8u w=0.5u
X2 vdd o1n vss rppd l=46.8u w=0.5u
.ends
