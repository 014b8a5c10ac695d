vco core with small charge kicks into o1p, for the impulse sensitivity of the ring
.include /work/dev/base_tt/header.spice
.include /work/wt/core/runs/v6a/cells.spice
.include /work/wt/core/spice/vco_ring.sp
.include /work/wt/core/spice/replica_bias.sp
.include /work/wt/core/spice/swing_ref.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ikick 0 o1p pwl(0 0 3.56596566369e-08 0 3.56616566369e-08 5.55555555556e-05 3.56776566369e-08 5.55555555556e-05 3.56796566369e-08 0 4.08299248667e-08 0 4.08319248667e-08 5.55555555556e-05 4.08479248667e-08 5.55555555556e-05 4.08499248667e-08 0 4.60001930966e-08 0 4.60021930966e-08 5.55555555556e-05 4.60181930966e-08 5.55555555556e-05 4.60201930966e-08 0 5.11704613265e-08 0 5.11724613265e-08 5.55555555556e-05 5.11884613265e-08 5.55555555556e-05 5.11904613265e-08 0 5.63407295564e-08 0 5.63427295564e-08 5.55555555556e-05 5.63587295564e-08 5.55555555556e-05 5.63607295564e-08 0 6.15109977863e-08 0 6.15129977863e-08 5.55555555556e-05 6.15289977863e-08 5.55555555556e-05 6.15309977863e-08 0 6.66812660162e-08 0 6.66832660162e-08 5.55555555556e-05 6.66992660162e-08 5.55555555556e-05 6.67012660162e-08 0 7.1851534246e-08 0 7.1853534246e-08 5.55555555556e-05 7.1869534246e-08 5.55555555556e-05 7.1871534246e-08 0 7.70218024759e-08 0 7.70238024759e-08 5.55555555556e-05 7.70398024759e-08 5.55555555556e-05 7.70418024759e-08 0 8.21920707058e-08 0 8.21940707058e-08 5.55555555556e-05 8.22100707058e-08 5.55555555556e-05 8.22120707058e-08 0 8.73623389357e-08 0 8.73643389357e-08 5.55555555556e-05 8.73803389357e-08 5.55555555556e-05 8.73823389357e-08 0 9.25326071656e-08 0 9.25346071656e-08 5.55555555556e-05 9.25506071656e-08 5.55555555556e-05 9.25526071656e-08 0 9.77028753954e-08 0 9.77048753954e-08 5.55555555556e-05 9.77208753954e-08 5.55555555556e-05 9.77228753954e-08 0 1.02873143625e-07 0 1.02875143625e-07 5.55555555556e-05 1.02891143625e-07 5.55555555556e-05 1.02893143625e-07 0 1.08043411855e-07 0 1.08045411855e-07 5.55555555556e-05 1.08061411855e-07 5.55555555556e-05 1.08063411855e-07 0 1.13213680085e-07 0 1.13215680085e-07 5.55555555556e-05 1.13231680085e-07 5.55555555556e-05 1.13233680085e-07 0 1.18383948315e-07 0 1.18385948315e-07 5.55555555556e-05 1.18401948315e-07 5.55555555556e-05 1.18403948315e-07 0 1.23554216545e-07 0 1.23556216545e-07 5.55555555556e-05 1.23572216545e-07 5.55555555556e-05 1.23574216545e-07 0 1.28724484775e-07 0 1.28726484775e-07 5.55555555556e-05 1.28742484775e-07 5.55555555556e-05 1.28744484775e-07 0 1.33894753005e-07 0 1.33896753005e-07 5.55555555556e-05 1.33912753005e-07 5.55555555556e-05 1.33914753005e-07 0)
.param band=30 control=0.603770128867 max_step=6.38304719738e-12 stop=1.41564409641e-07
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
