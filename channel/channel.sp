* Generated file, do not edit.
* Written by `python3 channel/make_channel.py` from the repository root.
*
* Differential flex-and-package channel, RLGC pi-section ladder per leg over vss.
* length 80 mm, eps_eff 3.2, phase delay 477.4 ps, 50 ohm per leg (100 ohm differential), legs uncoupled
* per metre: R_dc 30 ohm, L 298.35 nH and C 119.34 pF at 1 GHz, tan(delta) 0.015
* per metre: L_ext 241.822 nH, C_main 113.223 pF
* skin branches R_k = 8.222456e-03 ohm/m * sqrt(f_k / 1 Hz)
* dielectric branches G_k = 1.097954e-11 S/m * f_k / 1 Hz
* R(f) = R_dc + 377.47 ohm/m * sqrt(f / 1 GHz) from 50 MHz to 10 GHz within 1%
* R(1 GHz) 407.47 ohm/m, G(1 GHz) 11.2475 mS/m
* Foster corners 1e+07, 4.642e+07, 2.154e+08, 1e+09, 4.642e+09, 2.154e+10, 1e+11 Hz
* 32 sections of 2.5 mm (14.9 ps)
* |S21dd| at 1 GHz: 3.0000 dB (line), 3.0032 dB (ladder)

* SERIES ARM OF ONE SECTION
.subckt channel_series a b
rdc a m0 7.500000e-02
lext m0 m1 6.045544e-10
rs0 m1 m2 1.213125e-01
ls0 m1 m2 1.930748e-09
rs1 m2 m3 1.400473e-01
ls1 m2 m3 4.802069e-10
rs2 m3 m4 3.017229e-01
ls2 m3 m4 2.228923e-10
rs3 m4 m5 6.500422e-01
ls3 m4 m5 1.034574e-10
rs4 m5 m6 1.400473e+00
ls4 m5 m6 4.802069e-11
rs5 m6 m7 3.017229e+00
ls5 m6 m7 2.228923e-11
rs6 m7 b 6.500422e+00
ls6 m7 b 1.034574e-11
.ends channel_series

* FULL SHUNT ARM
.subckt channel_shunt a vss
cmain a vss 2.830586e-13
rd0 a d0 3.643141e+06
cd0 d0 vss 4.368619e-15
rd1 a d1 7.848909e+05
cd1 d1 vss 4.368619e-15
rd2 a d2 1.690996e+05
cd2 d2 vss 4.368619e-15
rd3 a d3 3.643141e+04
cd3 d3 vss 4.368619e-15
rd4 a d4 7.848909e+03
cd4 d4 vss 4.368619e-15
rd5 a d5 1.690996e+03
cd5 d5 vss 4.368619e-15
rd6 a d6 3.643141e+02
cd6 d6 vss 4.368619e-15
.ends channel_shunt

* HALF SHUNT ARM
.subckt channel_half_shunt a vss
cmain a vss 1.415293e-13
rd0 a d0 7.286282e+06
cd0 d0 vss 2.184309e-15
rd1 a d1 1.569782e+06
cd1 d1 vss 2.184309e-15
rd2 a d2 3.381992e+05
cd2 d2 vss 2.184309e-15
rd3 a d3 7.286282e+04
cd3 d3 vss 2.184309e-15
rd4 a d4 1.569782e+04
cd4 d4 vss 2.184309e-15
rd5 a d5 3.381992e+03
cd5 d5 vss 2.184309e-15
rd6 a d6 7.286282e+02
cd6 d6 vss 2.184309e-15
.ends channel_half_shunt

* CHANNEL
.subckt channel inp inn outp outn vss
xhp0 inp vss channel_half_shunt
xsp0 inp p1 channel_series
xyp1 p1 vss channel_shunt
xsp1 p1 p2 channel_series
xyp2 p2 vss channel_shunt
xsp2 p2 p3 channel_series
xyp3 p3 vss channel_shunt
xsp3 p3 p4 channel_series
xyp4 p4 vss channel_shunt
xsp4 p4 p5 channel_series
xyp5 p5 vss channel_shunt
xsp5 p5 p6 channel_series
xyp6 p6 vss channel_shunt
xsp6 p6 p7 channel_series
xyp7 p7 vss channel_shunt
xsp7 p7 p8 channel_series
xyp8 p8 vss channel_shunt
xsp8 p8 p9 channel_series
xyp9 p9 vss channel_shunt
xsp9 p9 p10 channel_series
xyp10 p10 vss channel_shunt
xsp10 p10 p11 channel_series
xyp11 p11 vss channel_shunt
xsp11 p11 p12 channel_series
xyp12 p12 vss channel_shunt
xsp12 p12 p13 channel_series
xyp13 p13 vss channel_shunt
xsp13 p13 p14 channel_series
xyp14 p14 vss channel_shunt
xsp14 p14 p15 channel_series
xyp15 p15 vss channel_shunt
xsp15 p15 p16 channel_series
xyp16 p16 vss channel_shunt
xsp16 p16 p17 channel_series
xyp17 p17 vss channel_shunt
xsp17 p17 p18 channel_series
xyp18 p18 vss channel_shunt
xsp18 p18 p19 channel_series
xyp19 p19 vss channel_shunt
xsp19 p19 p20 channel_series
xyp20 p20 vss channel_shunt
xsp20 p20 p21 channel_series
xyp21 p21 vss channel_shunt
xsp21 p21 p22 channel_series
xyp22 p22 vss channel_shunt
xsp22 p22 p23 channel_series
xyp23 p23 vss channel_shunt
xsp23 p23 p24 channel_series
xyp24 p24 vss channel_shunt
xsp24 p24 p25 channel_series
xyp25 p25 vss channel_shunt
xsp25 p25 p26 channel_series
xyp26 p26 vss channel_shunt
xsp26 p26 p27 channel_series
xyp27 p27 vss channel_shunt
xsp27 p27 p28 channel_series
xyp28 p28 vss channel_shunt
xsp28 p28 p29 channel_series
xyp29 p29 vss channel_shunt
xsp29 p29 p30 channel_series
xyp30 p30 vss channel_shunt
xsp30 p30 p31 channel_series
xyp31 p31 vss channel_shunt
xsp31 p31 outp channel_series
xhp32 outp vss channel_half_shunt
xhn0 inn vss channel_half_shunt
xsn0 inn n1 channel_series
xyn1 n1 vss channel_shunt
xsn1 n1 n2 channel_series
xyn2 n2 vss channel_shunt
xsn2 n2 n3 channel_series
xyn3 n3 vss channel_shunt
xsn3 n3 n4 channel_series
xyn4 n4 vss channel_shunt
xsn4 n4 n5 channel_series
xyn5 n5 vss channel_shunt
xsn5 n5 n6 channel_series
xyn6 n6 vss channel_shunt
xsn6 n6 n7 channel_series
xyn7 n7 vss channel_shunt
xsn7 n7 n8 channel_series
xyn8 n8 vss channel_shunt
xsn8 n8 n9 channel_series
xyn9 n9 vss channel_shunt
xsn9 n9 n10 channel_series
xyn10 n10 vss channel_shunt
xsn10 n10 n11 channel_series
xyn11 n11 vss channel_shunt
xsn11 n11 n12 channel_series
xyn12 n12 vss channel_shunt
xsn12 n12 n13 channel_series
xyn13 n13 vss channel_shunt
xsn13 n13 n14 channel_series
xyn14 n14 vss channel_shunt
xsn14 n14 n15 channel_series
xyn15 n15 vss channel_shunt
xsn15 n15 n16 channel_series
xyn16 n16 vss channel_shunt
xsn16 n16 n17 channel_series
xyn17 n17 vss channel_shunt
xsn17 n17 n18 channel_series
xyn18 n18 vss channel_shunt
xsn18 n18 n19 channel_series
xyn19 n19 vss channel_shunt
xsn19 n19 n20 channel_series
xyn20 n20 vss channel_shunt
xsn20 n20 n21 channel_series
xyn21 n21 vss channel_shunt
xsn21 n21 n22 channel_series
xyn22 n22 vss channel_shunt
xsn22 n22 n23 channel_series
xyn23 n23 vss channel_shunt
xsn23 n23 n24 channel_series
xyn24 n24 vss channel_shunt
xsn24 n24 n25 channel_series
xyn25 n25 vss channel_shunt
xsn25 n25 n26 channel_series
xyn26 n26 vss channel_shunt
xsn26 n26 n27 channel_series
xyn27 n27 vss channel_shunt
xsn27 n27 n28 channel_series
xyn28 n28 vss channel_shunt
xsn28 n28 n29 channel_series
xyn29 n29 vss channel_shunt
xsn29 n29 n30 channel_series
xyn30 n30 vss channel_shunt
xsn30 n30 n31 channel_series
xyn31 n31 vss channel_shunt
xsn31 n31 outn channel_series
xhn32 outn vss channel_half_shunt
.ends channel
