.subckt bias iref ibias_la ibias_pi ibias_c2c ibias_dac vcm_ref vdd vss
riref iref vss 10k
bla ibias_la vss v = 0.55
bpi ibias_pi vss v = 0.55
bc2c ibias_c2c vss v = 0.55
bdac ibias_dac vss v = 0.55
bcm vcm_ref vss v = v(vdd) - 0.15
.ends bias
