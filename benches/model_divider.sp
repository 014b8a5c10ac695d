velring feedback divider strobe and early edges at N = 16 from 800 MHz

vsupply vdd 0 {vdd}

* static levels
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo

* output clock through a kit buffer, loaded as clk_out
vclock clock_source 0 pulse(0 {vdd} 0.2n 50p 50p 0.575n 1.25n)
xdrive clk clock_source vdd 0 sg13g2_buf_8
xclock_load clock_load clk vdd 0 sg13g2_buf_8
cclock clk 0 110f

* m[2:0] = 100
xdiv2 clk half halfb vdd 0 tspc_div2
xdivm half high low low fb strobe early vdd 0 prog_div
cw_half half 0 5f
cw_halfb halfb 0 5f

* detector and logic inputs on the feedback outputs
xpfd low fb up upb dn dnb vdd 0 pfd
xfb_load fb_load fb vdd 0 sg13g2_buf_1
xstrobe_load strobe_load strobe vdd 0 sg13g2_buf_1
xearly_load early_load early vdd 0 sg13g2_buf_1
cw_fb fb 0 10f
cw_strobe strobe 0 5f
cw_early early 0 5f

* the run ends after the first feedback edge, which the counter reaches within eight
* divide-by-2 cycles from any start state

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 25p 24n 0 25p
wrdata model_divider.txt v(fb) v(strobe) v(early)
.endc

.end
