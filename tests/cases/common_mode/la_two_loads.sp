.subckt la inp inn outp outn vcm_ref ibias vdd vss
X1 vdd o1n vss rsil l=23.4u w=0.5u
X2 vdd o1n vss rsil l=23.4u w=0.5u
.ends
