vco core with a white noise current into each ring node, for the ring's thermal phase noise in transient
* the command inserts the seed, the corner header, the cells, the kit standard cells and .param
* lines for band, control, sigma, hold, max_step and stop

vsupply vdd 0 {vdd}
vcontrol vctrl 0 {control}

* band code, one kit buffer per bit
bbit5 b5_in 0 v = v(vdd)*(floor({band}/32 + 1e-6) - 2*floor({band}/64 + 1e-6))
bbit4 b4_in 0 v = v(vdd)*(floor({band}/16 + 1e-6) - 2*floor({band}/32 + 1e-6))
bbit3 b3_in 0 v = v(vdd)*(floor({band}/8 + 1e-6) - 2*floor({band}/16 + 1e-6))
bbit2 b2_in 0 v = v(vdd)*(floor({band}/4 + 1e-6) - 2*floor({band}/8 + 1e-6))
bbit1 b1_in 0 v = v(vdd)*(floor({band}/2 + 1e-6) - 2*floor({band}/4 + 1e-6))
bbit0 b0_in 0 v = v(vdd)*(floor({band} + 1e-6) - 2*floor({band}/2 + 1e-6))
xbit5 b5 b5_in vdd 0 sg13g2_buf_1
xbit4 b4 b4_in vdd 0 sg13g2_buf_1
xbit3 b3 b3_in vdd 0 sg13g2_buf_1
xbit2 b2 b2_in vdd 0 sg13g2_buf_1
xbit1 b1 b1_in vdd 0 sg13g2_buf_1
xbit0 b0 b0_in vdd 0 sg13g2_buf_1

* core
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref
xcore b5 b4 b3 b2 b1 b0 band_hold vctrl vbn_ref v_low nbias replica replica vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd 0 vco_core
xtie_hold band_hold vdd 0 sg13g2_tielo

* output buffer, dummies on the other stages, clk_out into one buf_8 and 100 ff
xbuffer o1p o1n clk_out vdd 0 out_buffer
xdummy2 o2p o2n vdd 0 out_buffer_dummy
xdummy3 o3p o3n vdd 0 out_buffer_dummy
xload clk_load clk_out vdd 0 sg13g2_buf_8
cload clk_out 0 100f

* wires between blocks, as in the analog top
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
cw_vctrl vctrl 0 20f

* bench stimulus and not part of the design, a held gaussian current into each ring node
* a draw of sigma held for hold seconds is white well below 1 / hold, one-sided 2 hold sigma^2 a^2/hz
inoise1p 0 o1p dc 0 trrandom(2 {hold} 0 {sigma} 0) $ sigma from the white current of a ring node
inoise1n 0 o1n dc 0 trrandom(2 {hold} 0 {sigma} 0) $ sigma from the white current of a ring node
inoise2p 0 o2p dc 0 trrandom(2 {hold} 0 {sigma} 0) $ sigma from the white current of a ring node
inoise2n 0 o2n dc 0 trrandom(2 {hold} 0 {sigma} 0) $ sigma from the white current of a ring node
inoise3p 0 o3p dc 0 trrandom(2 {hold} 0 {sigma} 0) $ sigma from the white current of a ring node
inoise3n 0 o3n dc 0 trrandom(2 {hold} 0 {sigma} 0) $ sigma from the white current of a ring node

.ic v(o1p)={vdd} v(o1n)={vdd/2}

.csparam max_step = {max_step}
.csparam stop = {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
option method=trap
tran $&max_step $&stop 0 $&max_step
wrdata ring.txt v(clk_out)
.endc
.end
