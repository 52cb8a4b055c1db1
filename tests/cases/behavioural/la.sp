.subckt la inp inn outp outn vcm_ref ibias vdd vss
rtp inp vcm_ref 50
rtn inn vcm_ref 50
bgain x1 vss v = 0.3*tanh(12*(v(inp)-v(inn))/0.3)
r1 x1 x2 1k
c1 x2 vss 53f
r2 x2 x3 10k
c2 x3 vss 5.3f
bop outp vss v = v(vdd) - 0.15 + 0.5*v(x3)
bon outn vss v = v(vdd) - 0.15 - 0.5*v(x3)
.ends la
