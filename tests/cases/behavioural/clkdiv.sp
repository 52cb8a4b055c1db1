.subckt clkdiv ck rst_n clk500 clk250 clk125 vdd vss
aadc [ck rst_n] [dck drst_n] clkdiv_adc
.model clkdiv_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
ainvck dck dckb clkdiv_inv
ainvrst drst_n drst clkdiv_inv
ainv250 q250 q250b clkdiv_inv
.model clkdiv_inv d_inverter(rise_delay=1p fall_delay=1p)
axor [q250 q500] t250 clkdiv_xor
.model clkdiv_xor d_xor(rise_delay=1p fall_delay=1p)
a500 q500b dckb nul drst q500 q500b clkdiv_ff
a250 t250 dckb nul drst q250 q250n clkdiv_ff
a125 q125n q250b nul drst q125 q125n clkdiv_ff
.model clkdiv_ff d_dff(clk_delay=40p set_delay=10p reset_delay=10p rise_delay=20p fall_delay=20p)
adac [q500 q250 q125] [clk500 clk250 clk125] clkdiv_dac
.model clkdiv_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends clkdiv
