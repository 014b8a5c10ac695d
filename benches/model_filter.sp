velring admittance of vctrl in the analog top and of the loop filter alone

vsupply vdd 0 {vdd}

* static codes, band 32, m = 100, pump and hold off, reference low
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo

xtop low high low low low low low high low low low low
+ clk_out fb_clk fb_strobe fb_early up dn vctrl vdd 0 clockgen_analog

* loads
xload_clk clk_load clk_out vdd 0 sg13g2_buf_8
cload_clk clk_out 0 100f
xload_up up_load up vdd 0 sg13g2_buf_1
xload_dn dn_load dn vdd 0 sg13g2_buf_1
xload_strobe strobe_load fb_strobe vdd 0 sg13g2_buf_1
xload_early early_load fb_early vdd 0 sg13g2_buf_1

vforce vctrl 0 dc 0.65 ac 1

* the filter alone, for its parts apart from the loads on vctrl
xalone alone 0 loop_filter
valone alone 0 dc 0.65 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vforce 0.65 0.65 0.1
wrdata model_filter_op.txt v(xtop.v_mid)
ac dec 10 10k 100meg
let conductance = -real(i(vforce))
let susceptance = -imag(i(vforce))
let alone_conductance = -real(i(valone))
let alone_susceptance = -imag(i(valone))
wrdata model_filter_ac.txt conductance susceptance alone_conductance alone_susceptance
.endc

.end
