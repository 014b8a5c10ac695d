.subckt prog_div clk m2 m1 m0 fb_clk fb_strobe fb_early vdd vss
+ params: t_clk_q=150p t_gate=10p t_edge=40p r_drive=500 c_in=5f

* input sensing at half supply
rhalf_top vdd half_supply 1meg
rhalf_bottom half_supply vss 1meg
asense [%vd(clk half_supply) %vd(m2 half_supply) %vd(m1 half_supply) %vd(m0 half_supply)]
+ [clk_logic m2_logic m1_logic m0_logic] sense
cin_clk clk vss {c_in}
cin_m2 m2 vss {c_in}
cin_m1 m1 vss {c_in}
cin_m0 m0 vss {c_in}

* terminal count M - 1 = code + 3, codes above 100 read as 100
alast_count2 [m2_logic m1_logic m0_logic] last_count2 or_gate
am1_m0_equal [m1_logic m0_logic] m1_m0_equal xnor_gate
alast_count1 [m2_logic m1_m0_equal] last_count1 or_gate
am0_bar m0_logic m0_bar inverter
alast_count0 [m2_logic m0_bar] last_count0 or_gate

* count 0 .. M - 1
aequal2 [count2 last_count2] equal2 xnor_gate
aequal1 [count1 last_count1] equal1 xnor_gate
aequal0 [count0 last_count0] equal0 xnor_gate
aterminal [equal2 equal1 equal0] terminal and_gate
acarry [count1 count0] carry and_gate
anext1_low [count1 count0] next1_low xnor_gate
anext2_low [count2 carry] next2_low xnor_gate
anext0 [terminal count0] next0 nor_gate
anext1 [terminal next1_low] next1 nor_gate
anext2 [terminal next2_low] next2 nor_gate
acount0 next0 clk_logic NULL NULL count0 NULL count_flop
acount1 next1 clk_logic NULL NULL count1 NULL count_flop
acount2 next2 clk_logic NULL NULL count2 NULL count_flop

* fb_clk for one clk period after the terminal count, fb_strobe half a period later,
* fb_early half a period earlier
aretime terminal clk_logic NULL NULL fb_logic NULL out_flop
aclk_bar clk_logic clk_bar_logic inverter
astrobe fb_logic clk_bar_logic NULL NULL strobe_logic NULL strobe_flop
aearly terminal clk_bar_logic NULL NULL early_logic NULL strobe_flop

.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model or_gate d_or(rise_delay={t_gate} fall_delay={t_gate} input_load=1f)
.model nor_gate d_nor(rise_delay={t_gate} fall_delay={t_gate} input_load=1f)
.model and_gate d_and(rise_delay={t_gate} fall_delay={t_gate} input_load=1f)
.model xnor_gate d_xnor(rise_delay={t_gate} fall_delay={t_gate} input_load=1f)
.model inverter d_inverter(rise_delay={t_gate} fall_delay={t_gate} input_load=1f)
.model count_flop d_dff(clk_delay={t_gate} set_delay=1p reset_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f rise_delay=1p fall_delay=1p)
.model out_flop d_dff(clk_delay={t_clk_q-t_edge/2-2p} set_delay=1p reset_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f rise_delay=1p fall_delay=1p)

* the inverter on the strobe clock already adds t_gate
.model strobe_flop d_dff(clk_delay={t_clk_q-t_edge/2-t_gate-2p} set_delay=1p reset_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f rise_delay=1p fall_delay=1p)

* output drivers
aout [fb_logic strobe_logic early_logic] [fb_level strobe_level early_level] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise={t_edge} t_fall={t_edge})
bfb fb_source vss v=v(fb_level)*v(vdd,vss)
bstrobe strobe_source vss v=v(strobe_level)*v(vdd,vss)
rfb fb_source fb_clk {r_drive}
bearly early_source vss v=v(early_level)*v(vdd,vss)
rstrobe strobe_source fb_strobe {r_drive}
rearly early_source fb_early {r_drive}
cw_fb_clk fb_clk vss 5f $ wire
cw_fb_strobe fb_strobe vss 5f $ wire
cw_fb_early fb_early vss 5f $ wire
.ends prog_div
