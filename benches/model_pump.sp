velring pump currents from 0.15 to 1.05 V at m = 100 and m = 000, and leakage with pump_en low

vsupply vdd 0 {vdd}

* shared bias
xbias nbias vdd 0 bias
xswing v_low v_mid vbn_ref nbias vdd 0 swing_ref

* static levels
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo

* up alone and dn alone, at m = 100 and m = 000
xup4 high low low high high low low high low v_mid vbn_ref pin_up4 vdd 0 charge_pump
xdn4 low high high low high low low high low v_mid vbn_ref pin_dn4 vdd 0 charge_pump
xup0 high low low high low low low high low v_mid vbn_ref pin_up0 vdd 0 charge_pump
xdn0 low high high low low low low high low v_mid vbn_ref pin_dn0 vdd 0 charge_pump

* pump_en low, idle and with dn held as after a lost reference
xidle low high low high high low low low low v_mid vbn_ref pin_idle vdd 0 charge_pump
xheld low high high low high low low low low v_mid vbn_ref pin_held vdd 0 charge_pump

* every pin held at the swept vctrl through its own ammeter
vforce vctrl 0 0.65
vm_up4 vctrl pin_up4 0
vm_dn4 vctrl pin_dn4 0
vm_up0 vctrl pin_up0 0
vm_dn0 vctrl pin_dn0 0
vm_idle vctrl pin_idle 0
vm_held vctrl pin_held 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vforce 0.15 1.051 0.1
wrdata model_pump.txt i(vm_up4) i(vm_dn4) i(vm_up0) i(vm_dn0) i(vm_idle) i(vm_held)
.endc

.end
