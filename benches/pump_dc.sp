velring pump, held currents at M = 8 and M = 4 and leakage with pump_en low

vsupply vdd 0 {vdd}

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* static levels
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo

* up held on, dn held on, at m = 100 and m = 000
xup8 high low low high high low low high low v_mid vbn_ref vctrl_up8 vdd 0 charge_pump
xdn8 low high high low high low low high low v_mid vbn_ref vctrl_dn8 vdd 0 charge_pump
xup4 high low low high low low low high low v_mid vbn_ref vctrl_up4 vdd 0 charge_pump
xdn4 low high high low low low low high low v_mid vbn_ref vctrl_dn4 vdd 0 charge_pump

* pump_en high with both switches off, as between the pulses in lock
xoff low high low high high low low high low v_mid vbn_ref vctrl_off vdd 0 charge_pump

* pump_en low, once idle and once with dn held as after a lost reference
xidle low high low high high low low low low v_mid vbn_ref vctrl_idle vdd 0 charge_pump
xheld low high high low high low low low low v_mid vbn_ref vctrl_held vdd 0 charge_pump

* every vctrl pin forced to one swept level through its own ammeter
vforce vctrl 0 0.65
vm_up8 vctrl vctrl_up8 0
vm_dn8 vctrl vctrl_dn8 0
vm_up4 vctrl vctrl_up4 0
vm_dn4 vctrl vctrl_dn4 0
vm_off vctrl vctrl_off 0
vm_idle vctrl vctrl_idle 0
vm_held vctrl vctrl_held 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vforce 0.45 0.851 0.1
wrdata pump_dc.txt i(vm_up8) i(vm_dn8) i(vm_up4) i(vm_dn4) i(vm_off) i(vm_idle) i(vm_held)
.endc

.end
