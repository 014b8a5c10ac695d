vco core with vbn, vbp and vbf held and stepped up and down in turn, for the frequency sensitivity of each
* the command inserts the corner header, the cells, the kit standard cells and .param lines for
* band, control, step, slot, max_step and stop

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
xcore b5 b4 b3 b2 b1 b0 hold vctrl vbn_ref v_low nbias replica replica vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd 0 vco_core
xtie_hold hold vdd 0 sg13g2_tielo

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

* holding sources, open until the control block has read the operating point
* slots: free-running, then for each of vbn, vbp and vbf in turn level, stepped up, level, stepped
* down, with a last level after vbf
vlevel_vbn level_vbn 0 0
vstep_vbn held_vbn level_vbn pwl(0 0 {2*slot} 0 {2*slot+10p} {step} {3*slot} {step} {3*slot+10p} 0
+ {4*slot} 0 {4*slot+10p} {-step} {5*slot} {-step} {5*slot+10p} 0)
rhold_vbn vbn held_vbn 1e12 noisy=0
vlevel_vbp level_vbp 0 0
vstep_vbp held_vbp level_vbp pwl(0 0 {6*slot} 0 {6*slot+10p} {step} {7*slot} {step} {7*slot+10p} 0
+ {8*slot} 0 {8*slot+10p} {-step} {9*slot} {-step} {9*slot+10p} 0)
rhold_vbp vbp held_vbp 1e12 noisy=0
vlevel_vbf level_vbf 0 0
vstep_vbf held_vbf level_vbf pwl(0 0 {10*slot} 0 {10*slot+10p} {step} {11*slot} {step} {11*slot+10p} 0
+ {12*slot} 0 {12*slot+10p} {-step} {13*slot} {-step} {13*slot+10p} 0)
rhold_vbf vbf held_vbf 1e12 noisy=0

.ic v(o1p)={vdd} v(o1n)={vdd/2}

.csparam max_step = {max_step}
.csparam stop = {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let level_n = v(vbn)
let level_p = v(vbp)
let level_f = v(vbf)
alter vlevel_vbn dc = level_n
alter vlevel_vbp dc = level_p
alter vlevel_vbf dc = level_f
alter rhold_vbn = 1e-3
alter rhold_vbp = 1e-3
alter rhold_vbf = 1e-3
option method=trap
tran $&max_step $&stop 0 $&max_step
wrdata sense.txt v(clk_out) v(vbn) v(vbp) v(vbf)
.endc
.end
