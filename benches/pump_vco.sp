velring pump, oscillator frequency of one band at one forced control voltage

* filled in: .param band, stop (the run's length), count (1 to 3) and the control voltages
* vpoint1 to vpoint3, one transient each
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

* forced control voltage
vcontrol vctrl 0 {vpoint1}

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

.ic v(o1p)={vdd} v(o1n)={vdd/2}
.csparam stop={stop}
.csparam count={count}
.csparam vpoint2={vpoint2}
.csparam vpoint3={vpoint3}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 25p $&stop 0 25p
wrdata pump_vco1.txt v(clk_out)
if count > 1
  alter vcontrol dc = vpoint2
  tran 25p $&stop 0 25p
  wrdata pump_vco2.txt v(clk_out)
end
if count > 2
  alter vcontrol dc = vpoint3
  tran 25p $&stop 0 25p
  wrdata pump_vco3.txt v(clk_out)
end
.endc

.end
