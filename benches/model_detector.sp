velring detector reset width with the reference and feedback edges aligned, loaded by the pump

vsupply vdd 0 {vdd}

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* static levels
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo

* reference at 1, 6 and 11 ns, feedback at 6 and 11 ns
* the lone first reference edge clears a detector that powers up with an output set.
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vfb fb_source 0 pulse(0 {vdd} 6n 50p 50p 2.45n 5n)
xref_buffer ref ref_source vdd 0 sg13g2_buf_2
xfb_buffer fb fb_source vdd 0 sg13g2_buf_2
cw_ref ref 0 10f
cw_fb fb 0 10f

xpfd ref fb up upb dn dnb vdd 0 pfd

* pump at m = 100 with pump_en high, into the filter
xpump up upb dn dnb high low low high low v_mid vbn_ref vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter
cw_vctrl vctrl 0 20f

* logic inputs on up and dn
xup_load up_load up vdd 0 sg13g2_buf_1
xdn_load dn_load dn vdd 0 sg13g2_buf_1
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

.ic v(vctrl)=0.65 v(xfilter.zero)=0.65

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10p 13n 0 10p
wrdata model_detector.txt v(up) v(dn)
.endc

.end
