.subckt pfd ref fb up upb dn dnb vdd vss
+ params: t_reset=300p t_clk_q=60p t_edge=40p r_drive=500 c_in=5f

* input sensing at half supply
rhalf_top vdd half_supply 1meg
rhalf_bottom half_supply vss 1meg
asense [%vd(ref half_supply) %vd(fb half_supply)] [ref_logic fb_logic] sense
cin_ref ref vss {c_in}
cin_fb fb vss {c_in}

* tri-state core
atie high tie
aup_flop high ref_logic NULL reset up_logic upb_logic flop
adn_flop high fb_logic NULL reset dn_logic dnb_logic flop
areset [up_logic dn_logic] reset reset_gate

* clk_delay takes nearly all of t_clk_q and the outputs switch in 1 ps, which makes the overlap of
* up and dn after the later edge equal to t_reset
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model tie d_pullup(load=1f)
.model flop d_dff(clk_delay={t_clk_q-t_edge/2-2p} set_delay=1p reset_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f rise_delay=1p fall_delay=1p)
.model reset_gate d_and(rise_delay={t_reset-2p} fall_delay=10p input_load=1f)

* output drivers
aout [up_logic upb_logic dn_logic dnb_logic] [up_level upb_level dn_level dnb_level] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise={t_edge} t_fall={t_edge})
bup up_source vss v=v(up_level)*v(vdd,vss)
bupb upb_source vss v=v(upb_level)*v(vdd,vss)
bdn dn_source vss v=v(dn_level)*v(vdd,vss)
bdnb dnb_source vss v=v(dnb_level)*v(vdd,vss)
rup up_source up {r_drive}
rupb upb_source upb {r_drive}
rdn dn_source dn {r_drive}
rdnb dnb_source dnb {r_drive}
cw_up up vss 5f $ wire
cw_upb upb vss 5f $ wire
cw_dn dn vss 5f $ wire
cw_dnb dnb vss 5f $ wire
.ends pfd
