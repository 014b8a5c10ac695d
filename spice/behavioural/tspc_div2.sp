.subckt tspc_div2 clk q qb vdd vss
+ params: t_clk_q=60p t_edge=30p r_drive=500 c_in=5f

* clock sensing at half supply
rhalf_top vdd half_supply 1meg
rhalf_bottom half_supply vss 1meg
asense [%vd(clk half_supply)] [clk_logic] sense
cin_clk clk vss {c_in}

* toggle on every rising edge
atoggle qb_logic clk_logic NULL NULL q_logic qb_logic flop
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay={t_clk_q-t_edge/2-2p} set_delay=1p reset_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f rise_delay=1p fall_delay=1p)

* output drivers
aout [q_logic qb_logic] [q_level qb_level] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise={t_edge} t_fall={t_edge})
bq q_source vss v=v(q_level)*v(vdd,vss)
bqb qb_source vss v=v(qb_level)*v(vdd,vss)
rq q_source q {r_drive}
rqb qb_source qb {r_drive}
cw_q q vss 5f $ wire
cw_qb qb vss 5f $ wire
.ends tspc_div2
