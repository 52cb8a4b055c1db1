.subckt pi ip in qp qn code5 code4 code3 code2 code1 code0 ck_code rst_n outp outn ibias vdd vss
bb5 b5 vss v = u(v(code5)-0.6)
bb4 b4 vss v = abs(v(b5) - u(v(code4)-0.6))
bb3 b3 vss v = abs(v(b4) - u(v(code3)-0.6))
bb2 b2 vss v = abs(v(b3) - u(v(code2)-0.6))
bb1 b1 vss v = abs(v(b2) - u(v(code1)-0.6))
bb0 b0 vss v = abs(v(b1) - u(v(code0)-0.6))
bk k vss v = 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)
bquad quad vss v = 2*v(b5) + v(b4)
bvi vi vss v = v(ip) - v(in)
bvq vq vss v = v(qp) - v(qn)
bp0 p0 vss v = (v(quad) < 0.5)*v(vi) + (v(quad) > 0.5)*(v(quad) < 1.5)*v(vq) - (v(quad) > 1.5)*(v(quad) < 2.5)*v(vi) - (v(quad) > 2.5)*v(vq)
bp1 p1 vss v = (v(quad) < 0.5)*v(vq) - (v(quad) > 0.5)*(v(quad) < 1.5)*v(vi) - (v(quad) > 1.5)*(v(quad) < 2.5)*v(vq) + (v(quad) > 2.5)*v(vi)
bmix mix vss v = ((16 - v(k))*v(p0) + v(k)*v(p1))/16
r1 mix mixf 1k
c1 mixf vss 60f
bop outp vss v = v(vdd) - 0.2 + 0.1*tanh(8*v(mixf))
bon outn vss v = v(vdd) - 0.2 - 0.1*tanh(8*v(mixf))
.ends pi
