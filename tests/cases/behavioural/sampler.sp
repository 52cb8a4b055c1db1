.subckt sampler inp inn clk cal trim5 trim4 trim3 trim2 trim1 trim0 q qb ibias vcm_ref vdd vss
bdiff dif vss v = 0.6 + (1-u(v(cal)-0.6))*(v(inp)-v(inn))
aadc [dif clk] [ddig dclk] sampler_adc
.model sampler_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
aff ddig dclk nul nul qd qbd sampler_ff
.model sampler_ff d_dff(clk_delay=80p set_delay=10p reset_delay=10p rise_delay=20p fall_delay=20p)
adac [qd qbd] [q qb] sampler_dac
.model sampler_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends sampler
