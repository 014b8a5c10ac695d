vco core with the ring frozen at one point of its cycle, noise into o1p and of the bias lines
* the command inserts the corner header, the cells, the kit standard cells and .param lines for
* band, control, the six ring voltages v1p to v3n, the frequency sensitivities to vbn, vbp and vbf,
* and bias_lines, 1 where the noise of the bias lines is wanted too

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
* ring held at the sampled voltages, o1p through the ammeter
vhold1p o1p 0 dc {v1p} ac 1
vhold1n o1n 0 {v1n}
vhold2p o2p 0 {v2p}
vhold2n o2n 0 {v2n}
vhold3p o3p 0 {v3p}
vhold3n o3n 0 {v3n}
hsense sense 0 vhold1p 1

cw_o1p o1p 0 5f
cw_o1n o1n 0 5f
cw_o2p o2p 0 5f
cw_o2n o2n 0 5f
cw_o3p o3p 0 5f
cw_o3n o3n 0 5f
cw_clk_out clk_out 0 10f
cw_vctrl vctrl 0 20f

* frequency noise of the bias lines, hz at clk_out
bfrequency fnoise 0 v = {sense_vbn}*v(vbn) + {sense_vbp}*v(vbp) + {sense_vbf}*v(vbf)

.csparam bias_lines = {bias_lines}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(sense) vhold1p dec 4 1e4 1e9 1
setplot noise1
wrdata noise_node.txt all
if bias_lines > 0
  noise v(fnoise) vhold1p dec 4 1e4 1e9 1
  setplot noise3
  wrdata noise_bias.txt all
end
ac lin 3 0.9e9 1.1e9
let capacitance = -imag(i(vhold1p))/(2*pi*frequency)
wrdata node_capacitance.txt capacitance
.endc
.end
