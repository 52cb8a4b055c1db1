.subckt rx_pad pad core vdd vss
cpad pad vss 200f
rseries pad core 1
.ends rx_pad
