* Divider models for the loop's settling run. Bench aids, never part of the IP.

.model div_edge adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model div_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model div_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30e-12 t_fall=30e-12)
.model div_by2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model div_by4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model div_by8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model div_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)

.subckt div2_model tp tn ib q qb vdd vss cin=20f
cinp tp vss {cin}
cinn tn vss {cin}
rib ib vss 25k
ediff diff vss tp tn 1
aedge [diff] [clock] div_edge
adivide clock half div_by2
ainvert half halfb div_not
aout [half halfb] [q qb] div_out
.ends div2_model

.subckt tspc_div8_model ck d16 vdd vss
cin ck vss 3f
aedge [ck] [clock] div_logic
adivide clock out div_by8
aout [out] [d16] div_out
.ends tspc_div8_model

.subckt tspc_div4_model ck d4 vdd vss
cin ck vss 3f
aedge [ck] [clock] div_logic
adivide clock out div_by4
aout [out] [d4] div_out
.ends tspc_div4_model
