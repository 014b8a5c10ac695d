.subckt clockgen_analog ref_clk band5 band4 band3 band2 band1 band0 m2 m1 m0 pump_en vctrl_hold
+ clk_out fb_clk fb_strobe fb_early up dn vctrl vdd vss

* bias and references
xbias nbias vdd vss bias
xswing v_low v_mid vbn_ref nbias vdd vss swing_ref

* oscillator core, ring and replica bias, the amplifier's sense input joined to the replica
xcore band5 band4 band3 band2 band1 band0 vctrl_hold vctrl vbn_ref v_low nbias replica replica vbp vbn vbf
+ o1p o1n o2p o2n o3p o3n vdd vss vco_core

* output buffer, with dummies so every stage sees the same load
xbuffer o1p o1n clk_out vdd vss out_buffer
xdummy2 o2p o2n vdd vss out_buffer_dummy
xdummy3 o3p o3n vdd vss out_buffer_dummy

* feedback divider
xdiv2 clk_out div2 div2b vdd vss tspc_div2
xdivm div2 m2 m1 m0 fb_clk fb_strobe fb_early vdd vss prog_div

* detector, pump and filter
xpfd ref_clk fb_clk up upb dn dnb vdd vss pfd
xpump up upb dn dnb m2 m1 m0 pump_en vctrl_hold v_mid vbn_ref vctrl vdd vss charge_pump
xfilter vctrl vss loop_filter

* wires between blocks, 0.1 ff/um of planned route
cw_nbias nbias vss 10f
cw_v_low v_low vss 10f
cw_v_mid v_mid vss 20f
cw_vbn_ref vbn_ref vss 20f
cw_o1p o1p vss 5f
cw_o1n o1n vss 5f
cw_o2p o2p vss 5f
cw_o2n o2n vss 5f
cw_o3p o3p vss 5f
cw_o3n o3n vss 5f
cw_clk_out clk_out vss 10f
cw_div2 div2 vss 5f
cw_div2b div2b vss 5f
cw_fb_clk fb_clk vss 10f
cw_fb_strobe fb_strobe vss 5f
cw_fb_early fb_early vss 5f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_vctrl vctrl vss 20f
cw_ref_clk ref_clk vss 10f
.ends clockgen_analog
