.subckt c2c inp inn ck ckb ibias vdd vss
bck ckr vss v = v(vdd)*0.5*(1 + tanh(60*(v(inp)-v(inn))))
bckb ckbr vss v = v(vdd)*0.5*(1 - tanh(60*(v(inp)-v(inn))))
r1 ckr ck 100
c1 ck vss 150f
r2 ckbr ckb 100
c2 ckb vss 150f
.ends c2c
