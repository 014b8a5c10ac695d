velring pump, pump_en and m[2:0] steps against vbn_ref and the running oscillator

* filled in: .param band (the band used for 800 mhz) and v800 (its control voltage)
.param b5={floor(band/32)-2*floor(band/64)}
.param b4={floor(band/16)-2*floor(band/32)}
.param b3={floor(band/8)-2*floor(band/16)}
.param b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)}
.param b0={floor(band)-2*floor(band/2)}

vsupply vdd 0 {vdd}
vbench vdd_bench_source 0 {vdd}
rbench vdd_bench_source vdd_bench 1
cbench vdd_bench 0 10p

* references
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* band from tie cells
.if (b5 == 1)
xtie_b5 band5 vdd_bench 0 sg13g2_tiehi
.else
xtie_b5 band5 vdd_bench 0 sg13g2_tielo
.endif
.if (b4 == 1)
xtie_b4 band4 vdd_bench 0 sg13g2_tiehi
.else
xtie_b4 band4 vdd_bench 0 sg13g2_tielo
.endif
.if (b3 == 1)
xtie_b3 band3 vdd_bench 0 sg13g2_tiehi
.else
xtie_b3 band3 vdd_bench 0 sg13g2_tielo
.endif
.if (b2 == 1)
xtie_b2 band2 vdd_bench 0 sg13g2_tiehi
.else
xtie_b2 band2 vdd_bench 0 sg13g2_tielo
.endif
.if (b1 == 1)
xtie_b1 band1 vdd_bench 0 sg13g2_tiehi
.else
xtie_b1 band1 vdd_bench 0 sg13g2_tielo
.endif
.if (b0 == 1)
xtie_b0 band0 vdd_bench 0 sg13g2_tiehi
.else
xtie_b0 band0 vdd_bench 0 sg13g2_tielo
.endif

* core and output buffer, loaded as in the analog top
xcore band5 band4 band3 band2 band1 band0 hold vctrl vbn_ref v_low nbias replica replica vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd 0 vco_core
xtie_hold hold vdd_bench 0 sg13g2_tielo
xbuffer o1p o1n clk_out vdd 0 out_buffer
xdummy2 o2p o2n vdd 0 out_buffer_dummy
xdummy3 o3p o3n vdd 0 out_buffer_dummy
xdiv2 clk_out div2 div2b vdd 0 tspc_div2
xload_clk clk_load clk_out vdd_bench 0 sg13g2_buf_8
cload_clk clk_out 0 100f

* pump idle into the filter, hold open
xtie_low low vdd_bench 0 sg13g2_tielo
xtie_high high vdd_bench 0 sg13g2_tiehi
xpump low high low high m2 low low pump_en low v_mid vbn_ref vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter

* pump_en 0 -> 1 at 16 ns and back at 37 ns, m 100 -> 000 at 23 ns and back at 30 ns. the ring's
* frequency settles within about 16 ns of the start.
vstep_en step_en 0 pwl(0 0 16n 0 16.05n {vdd} 37n {vdd} 37.05n 0)
vstep_m2 step_m2 0 pwl(0 {vdd} 23n {vdd} 23.05n 0 30n 0 30.05n {vdd})
xbuf_en pump_en step_en vdd_bench 0 sg13g2_buf_1
xbuf_m2 m2 step_m2 vdd_bench 0 sg13g2_buf_1

* wires, as in the analog top
cw_nbias nbias 0 10f
cw_v_low v_low 0 10f
cw_v_mid v_mid 0 20f
cw_vbn_ref vbn_ref 0 20f
cw_o1p o1p 0 5f
cw_o1n o1n 0 5f
cw_o2p o2p 0 5f
cw_o2n o2n 0 5f
cw_o3p o3p 0 5f
cw_o3n o3n 0 5f
cw_clk_out clk_out 0 10f
cw_div2 div2 0 5f
cw_div2b div2b 0 5f
cw_vctrl vctrl 0 20f
cw_pump_en pump_en 0 5f
cw_m2 m2 0 5f

.ic v(o1p)={vdd} v(o1n)={vdd/2} v(vctrl)={v800} v(xfilter.zero)={v800}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 30p 44n 0 30p
wrdata pump_enable.txt v(clk_out) v(vbn_ref) v(vctrl) v(pump_en) v(m2)
.endc

.end
