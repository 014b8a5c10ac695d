vco core with small charge kicks into o1p, for the impulse sensitivity of the ring
.include /work/dev/base_tt/header.spice
.include /work/wt/core/runs/v5a/cells.spice
.include /work/wt/core/spice/vco_ring.sp
.include /work/wt/core/spice/replica_bias.sp
.include /work/wt/core/spice/swing_ref.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ikick 0 o1p pwl(0 0 3.57111371066e-08 0 3.57131371066e-08 5.55555555556e-05 3.57291371066e-08 5.55555555556e-05 3.57311371066e-08 0 4.09161546535e-08 0 4.09181546535e-08 5.55555555556e-05 4.09341546535e-08 5.55555555556e-05 4.09361546535e-08 0 4.61211722004e-08 0 4.61231722004e-08 5.55555555556e-05 4.61391722004e-08 5.55555555556e-05 4.61411722004e-08 0 5.13261897473e-08 0 5.13281897473e-08 5.55555555556e-05 5.13441897473e-08 5.55555555556e-05 5.13461897473e-08 0 5.65312072943e-08 0 5.65332072943e-08 5.55555555556e-05 5.65492072943e-08 5.55555555556e-05 5.65512072943e-08 0 6.17362248412e-08 0 6.17382248412e-08 5.55555555556e-05 6.17542248412e-08 5.55555555556e-05 6.17562248412e-08 0 6.69412423881e-08 0 6.69432423881e-08 5.55555555556e-05 6.69592423881e-08 5.55555555556e-05 6.69612423881e-08 0 7.2146259935e-08 0 7.2148259935e-08 5.55555555556e-05 7.2164259935e-08 5.55555555556e-05 7.2166259935e-08 0 7.7351277482e-08 0 7.7353277482e-08 5.55555555556e-05 7.7369277482e-08 5.55555555556e-05 7.7371277482e-08 0 8.25562950289e-08 0 8.25582950289e-08 5.55555555556e-05 8.25742950289e-08 5.55555555556e-05 8.25762950289e-08 0 8.77613125758e-08 0 8.77633125758e-08 5.55555555556e-05 8.77793125758e-08 5.55555555556e-05 8.77813125758e-08 0 9.29663301227e-08 0 9.29683301227e-08 5.55555555556e-05 9.29843301227e-08 5.55555555556e-05 9.29863301227e-08 0 9.81713476697e-08 0 9.81733476697e-08 5.55555555556e-05 9.81893476697e-08 5.55555555556e-05 9.81913476697e-08 0 1.03376365217e-07 0 1.03378365217e-07 5.55555555556e-05 1.03394365217e-07 5.55555555556e-05 1.03396365217e-07 0 1.08581382764e-07 0 1.08583382764e-07 5.55555555556e-05 1.08599382764e-07 5.55555555556e-05 1.08601382764e-07 0 1.1378640031e-07 0 1.1378840031e-07 5.55555555556e-05 1.1380440031e-07 5.55555555556e-05 1.1380640031e-07 0 1.18991417857e-07 0 1.18993417857e-07 5.55555555556e-05 1.19009417857e-07 5.55555555556e-05 1.19011417857e-07 0 1.24196435404e-07 0 1.24198435404e-07 5.55555555556e-05 1.24214435404e-07 5.55555555556e-05 1.24216435404e-07 0 1.29401452951e-07 0 1.29403452951e-07 5.55555555556e-05 1.29419452951e-07 5.55555555556e-05 1.29421452951e-07 0 1.34606470498e-07 0 1.34608470498e-07 5.55555555556e-05 1.34624470498e-07 5.55555555556e-05 1.34626470498e-07 0)
.param band=30 control=0.603770128867 max_step=6.4259475888e-12 stop=1.42327607605e-07
* the command inserts the corner header, the cells, the kit standard cells, the kick source
* ikick and .param lines for band, control, max_step and stop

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
xreplica vbn vbf v_low vbp replica replica nbias vdd 0 replica_bias
xring b5 b4 b3 b2 b1 b0 hold vctrl vbn_ref vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd 0 vco_ring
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
cw_vbn vbn 0 10f
cw_vbf vbf 0 10f
cw_vbp vbp 0 10f
cw_o1p o1p 0 5f
cw_o1n o1n 0 5f
cw_o2p o2p 0 5f
cw_o2n o2n 0 5f
cw_o3p o3p 0 5f
cw_o3n o3n 0 5f
cw_clk_out clk_out 0 10f
cw_vctrl vctrl 0 20f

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
wrdata isf.txt v(clk_out) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n)
.endc
.end
