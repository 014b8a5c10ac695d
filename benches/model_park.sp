velring filter parked on v_mid through the pump's vctrl_hold switch, from 0.45 V

vsupply vdd 0 {vdd}

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* static levels
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo

* vctrl_hold rises at 20 ns through a kit buffer
vhold hold_source 0 pulse(0 {vdd} 20n 50p 50p 1 2)
xhold_buffer hold hold_source vdd 0 sg13g2_buf_1
cw_hold hold 0 5f

* pump off with up and dn low, m = 100
xpump low high low high high low low low hold v_mid vbn_ref vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter
cw_vctrl vctrl 0 20f
cw_v_mid v_mid 0 20f

.ic v(vctrl)=0.45 v(xfilter.zero)=0.45

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1n 16u 0 20n
wrdata model_park.txt v(vctrl) v(v_mid)
.endc

.end
