.subckt demux14 d ck clk500 clk250 q3 q2 q1 q0 vdd vss
aadc [d ck clk250] [dd dck d250] demux14_adc
.model demux14_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
as0 dd dck nul nul s0 s0b demux14_ff
as1 s0 dck nul nul s1 s1b demux14_ff
as2 s1 dck nul nul s2 s2b demux14_ff
as3 s2 dck nul nul s3 s3b demux14_ff
al3 s0 d250 nul nul l3 l3b demux14_ff
al2 s1 d250 nul nul l2 l2b demux14_ff
al1 s2 d250 nul nul l1 l1b demux14_ff
al0 s3 d250 nul nul l0 l0b demux14_ff
.model demux14_ff d_dff(clk_delay=40p set_delay=10p reset_delay=10p rise_delay=20p fall_delay=20p)
adac [l3 l2 l1 l0] [q3 q2 q1 q0] demux14_dac
.model demux14_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends demux14
