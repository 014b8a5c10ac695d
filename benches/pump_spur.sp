velring detector, pump and filter in lock, control ripple and a lost reference

* filled in: .param offset (feedback edge after the reference edge, s) and v800 (vctrl in lock)
* the reference gives four edges, 5 to 65 ns, and stops. dn then rises at the feedback edge near
* 85 ns and holds until pump_en falls, lor_delay after the feedback source edge.
.param lor_delay=1.5n

vsupply vdd 0 {vdd}
vbench vdd_bench_source 0 {vdd}
rbench vdd_bench_source vdd_bench 1
cbench vdd_bench 0 10p

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* reference and feedback through kit buffers
vref ref_source 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n 4)
vfb fb_source 0 pulse(0 {vdd} {5n + offset} 50p 50p 9.95n 20n)
xref_buffer ref ref_source vdd_bench 0 sg13g2_buf_2
xfb_buffer fb fb_source vdd_bench 0 sg13g2_buf_2

xpfd ref fb up upb dn dnb vdd 0 pfd
xload_up up_load up vdd_bench 0 sg13g2_buf_1
xload_dn dn_load dn vdd_bench 0 sg13g2_buf_1

* code 100, hold open, pump_en from the logic through a kit buffer
xtie_high high vdd_bench 0 sg13g2_tiehi
xtie_low low vdd_bench 0 sg13g2_tielo
vstep_en step_en 0 pwl(0 {vdd} {85n + offset + lor_delay} {vdd} {85.05n + offset + lor_delay} 0)
xbuf_en pump_en step_en vdd_bench 0 sg13g2_buf_1
xpump up upb dn dnb high low low pump_en low v_mid vbn_ref vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter

* wires
cw_ref ref 0 10f
cw_fb fb 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vctrl vctrl 0 20f
cw_pump_en pump_en 0 5f

* detector cleared and armed, filter at the lock voltage
.ic v(xpfd.up_state)=0 v(xpfd.up_stateb)={vdd} v(xpfd.dn_state)=0 v(xpfd.dn_stateb)={vdd}
.ic v(xpfd.ref_armed)={vdd} v(xpfd.ref_armedb)=0 v(xpfd.fb_armed)={vdd} v(xpfd.fb_armedb)=0
.ic v(xpfd.reset_ramp)=0 v(xpfd.resetb)={vdd} v(xpfd.reset)=0
.ic v(vctrl)={v800} v(xfilter.zero)={v800}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10p 110n 0 100p
wrdata pump_spur.txt v(vctrl) v(xfilter.zero) v(up) v(dn) v(pump_en) v(ref) v(fb)
.endc

.end
