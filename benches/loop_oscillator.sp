velring oscillator core, band DAC and output buffer at forced control voltages

* the loop bench puts the corner header, the leaf cells, the parents above them and the kit's
* standard cells here as .include lines, then these parameters as .param lines:
*   band       band code, 0 to 63
*   v_first    first control voltage
*   v_step     control voltage step between runs
*   points     number of runs, each written to osc_<k>.txt
*   t_stop     length of each run

vdd vdd 0 {vdd}
vcontrol vctrl 0 {v_first}

* band code through kit buffers
.param bit5={floor(band/32)-2*floor(band/64)} bit4={floor(band/16)-2*floor(band/32)}
.param bit3={floor(band/8)-2*floor(band/16)} bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}
vband5 band5_set 0 {bit5*vdd}
vband4 band4_set 0 {bit4*vdd}
vband3 band3_set 0 {bit3*vdd}
vband2 band2_set 0 {bit2*vdd}
vband1 band1_set 0 {bit1*vdd}
vband0 band0_set 0 {bit0*vdd}
xband5 band5 band5_set vdd 0 sg13g2_buf_1
xband4 band4 band4_set vdd 0 sg13g2_buf_1
xband3 band3 band3_set vdd 0 sg13g2_buf_1
xband2 band2 band2_set vdd 0 sg13g2_buf_1
xband1 band1 band1_set vdd 0 sg13g2_buf_1
xband0 band0 band0_set vdd 0 sg13g2_buf_1

* references and core, as in the analog top
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref
xcore band5 band4 band3 band2 band1 band0 hold vctrl vbn_ref v_low nbias replica replica vbp vbn vbf o1p o1n o2p o2n o3p o3n vdd 0 vco_core
xtie_hold hold vdd 0 sg13g2_tielo
xbuffer o1p o1n clk_out vdd 0 out_buffer
xdummy2 o2p o2n vdd 0 out_buffer_dummy
xdummy3 o3p o3n vdd 0 out_buffer_dummy

* next stages: the ÷2, and clk_out's buf_8 and 100 fF
xdiv2 clk_out div2 div2b vdd 0 tspc_div2
xclk_load clk_load clk_out vdd 0 sg13g2_buf_8
cclk_load clk_out 0 100f

* wires as in the analog top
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

* ring kicked off balance
.ic v(o1p)={vdd} v(o1n)={0.5*vdd}

.csparam v_first={v_first} v_step={v_step} points={points} t_stop={t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk_out)
let k = 0
while k < points
  let v = v_first + k*v_step
  alter vcontrol dc = $&v
  tran 15p $&t_stop 0 15p
  wrdata osc_{$&k}.txt v(clk_out)
  destroy all
  let k = k + 1
end
.endc

.end
