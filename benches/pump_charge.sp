velring detector and pump, charge per locked cycle into a held control voltage

* filled in: .param offset (feedback edge after the reference edge, s) and points
* v1 to v3 of vctrl, one transient each
vsupply vdd 0 {vdd}
vbench vdd_bench_source 0 {vdd}
rbench vdd_bench_source vdd_bench 1
cbench vdd_bench 0 10p

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* reference and feedback every 20 ns from 1 ns through kit buffers
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vfb fb_source 0 pulse(0 {vdd} {1n + offset} 50p 50p 9.95n 20n)
xref_buffer ref ref_source vdd_bench 0 sg13g2_buf_2
xfb_buffer fb fb_source vdd_bench 0 sg13g2_buf_2

xpfd ref fb up upb dn dnb vdd 0 pfd
xload_up up_load up vdd_bench 0 sg13g2_buf_1
xload_dn dn_load dn vdd_bench 0 sg13g2_buf_1

* code 100, pump enabled, hold open
xtie_high high vdd_bench 0 sg13g2_tiehi
xtie_low low vdd_bench 0 sg13g2_tielo
xpump up upb dn dnb high low low high low v_mid vbn_ref vctrl vdd 0 charge_pump
vforce vctrl 0 {v1}
.csparam v2={v2}
.csparam v3={v3}

* wires
cw_ref ref 0 10f
cw_fb fb 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

* detector cleared and armed, as it is in lock between edges
.ic v(xpfd.up_state)=0 v(xpfd.up_stateb)={vdd} v(xpfd.dn_state)=0 v(xpfd.dn_stateb)={vdd}
.ic v(xpfd.ref_armed)={vdd} v(xpfd.ref_armedb)=0 v(xpfd.fb_armed)={vdd} v(xpfd.fb_armedb)=0
.ic v(xpfd.reset_ramp)=0 v(xpfd.resetb)={vdd} v(xpfd.reset)=0

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10p 62n 0 50p
wrdata pump_charge1.txt i(vforce) v(up) v(upb) v(dn) v(dnb)
alter vforce dc = v2
tran 10p 62n 0 50p
wrdata pump_charge2.txt i(vforce) v(up) v(upb) v(dn) v(dnb)
alter vforce dc = v3
tran 10p 62n 0 50p
wrdata pump_charge3.txt i(vforce) v(up) v(upb) v(dn) v(dnb)
.endc

.end
