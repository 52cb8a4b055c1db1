* la, extracted by Magic
.subckt la inp inn outp outn vcm_ref ibias vdd vss
X0 o1n inp t1 vss sg13_lv_nmos w=2.5u l=0.13u
X1 vdd o1p vss rsil l=46.8u w=0.5u
X2 o1n vdd vss rsil w=0.5u l=46.8u
X3 vdd o2n vss rsil l=43u w=0.75u
X4 vdd pan vss rppd l=37u w=0.5u
C0 o1n vss 1.2f
.ends
.subckt other a vdd vss
X2 vdd o1n vss rsil l=10u w=0.5u
.ends
