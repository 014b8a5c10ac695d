vco core, loop gain of the replica bias's swing loop opened at the amplifier input
* the command inserts here the corner header, the cells with their parent blocks, the kit standard
* cells and .param lines for band_a to band_d

.csparam band_a = {band_a}
.csparam band_b = {band_b}
.csparam band_c = {band_c}
.csparam band_d = {band_d}

vcode code 0 0
vcontrol vctrl 0 0.65

vsupply vdd 0 {vdd}

* band code, one kit buffer per bit
bbit5 b5_in 0 v = v(vdd)*(floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
bbit4 b4_in 0 v = v(vdd)*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
bbit3 b3_in 0 v = v(vdd)*(floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
bbit2 b2_in 0 v = v(vdd)*(floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
bbit1 b1_in 0 v = v(vdd)*(floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
bbit0 b0_in 0 v = v(vdd)*(floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
xbit5 b5 b5_in vdd 0 sg13g2_buf_1
xbit4 b4 b4_in vdd 0 sg13g2_buf_1
xbit3 b3 b3_in vdd 0 sg13g2_buf_1
xbit2 b2 b2_in vdd 0 sg13g2_buf_1
xbit1 b1 b1_in vdd 0 sg13g2_buf_1
xbit0 b0 b0_in vdd 0 sg13g2_buf_1

* core, the swing loop opened between replica and sense
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref
xcore b5 b4 b3 b2 b1 b0 hold vctrl vbn_ref v_low nbias sense replica vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd 0 vco_core
xtie_hold hold vdd 0 sg13g2_tielo

* loop break
* the inductor closes the loop for the operating point and opens it above a millihertz, and the
* capacitor carries the test signal to sense alone. The amplifier's input gate now loads sense in
* place of replica, a few percent of the replica node's capacitance.
lbreak replica sense 1meg
cinject inject sense 1
vinject inject 0 dc 0 ac 1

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

* the returned signal over the injected one, v(replica)/v(sense), for each band
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option itl1=400 itl2=200
alter vcode dc = $&band_a
ac dec 200 1k 10g
let returned_real = real(v(replica)/v(sense))
let returned_imag = imag(v(replica)/v(sense))
wrdata replica_a.txt returned_real returned_imag
alter vcode dc = $&band_b
ac dec 200 1k 10g
let returned_real = real(v(replica)/v(sense))
let returned_imag = imag(v(replica)/v(sense))
wrdata replica_b.txt returned_real returned_imag
alter vcode dc = $&band_c
ac dec 200 1k 10g
let returned_real = real(v(replica)/v(sense))
let returned_imag = imag(v(replica)/v(sense))
wrdata replica_c.txt returned_real returned_imag
alter vcode dc = $&band_d
ac dec 200 1k 10g
let returned_real = real(v(replica)/v(sense))
let returned_imag = imag(v(replica)/v(sense))
wrdata replica_d.txt returned_real returned_imag
.endc
.end
