vco core, tail current of every band code over the control window
* the command inserts here the corner header, the cells with their parent blocks, the kit standard
* cells and .param full_sweep, which adds 0.55, 0.65 and 0.75 V to the window ends

.csparam full_sweep = {full_sweep}

vcode code 0 0
vcontrol vctrl 0 0.45

vsupply vdd 0 {vdd}

* band code, one kit buffer per bit, vcode swept by the dc analysis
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

* core
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref
xcore b5 b4 b3 b2 b1 b0 hold vctrl vbn_ref v_low nbias replica replica vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd 0 vco_core
* band changes within a run, so the band line filter is bypassed as in the band search
xtie_hold hold vdd 0 sg13g2_tiehi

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

* the tail current is that of the first stage's band and fine tails, which every stage copies
* the command fills the marks with the probes of every finger of both tails
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* more iterations a point let the first point of a sweep converge directly, where the default
* limits fall back to gmin and source stepping and a transient operating point
option itl1=400 itl2=200
{{tail_save}}
save v(vdd) v(v_low) v(vbp) v(replica) v(vbn) v(vbf) v(nbias) v(vbn_ref)
if full_sweep > 0
  dc vcode 0 63 1 vcontrol 0.45 0.85 0.1
else
  dc vcode 0 63 1 vcontrol 0.45 0.85 0.4
end
{{tail_current}}
wrdata tail.txt tail v(vdd) v(v_low) v(vbp) v(replica) v(vbn) v(vbf) v(nbias) v(vbn_ref)
.endc
.end
