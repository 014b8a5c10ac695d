.subckt out_buffer inp inn out vdd vss
+ params: t_delay=80p t_edge=40p r_drive=100 c_in=3f

* differential slicer
aslice [%vd(inp inn)] [out_logic] slice
.model slice adc_bridge(in_low=0 in_high=0 rise_delay={t_delay-t_edge/2} fall_delay={t_delay-t_edge/2})
cin_inp inp vss {c_in}
cin_inn inn vss {c_in}

* output driver
aout [out_logic] [out_level] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise={t_edge} t_fall={t_edge})
bout out_source vss v=v(out_level)*v(vdd,vss)
rout out_source out {r_drive}
cw_out out vss 10f $ wire
.ends out_buffer
