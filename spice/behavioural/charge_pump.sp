.subckt charge_pump up upb dn dnb m2 m1 m0 pump_en vctrl_hold v_mid vbn_ref vctrl vdd vss
+ params: i_unit=7.5u mismatch=0 t_switch=50p r_hold=5k r_out=50meg v_sat=0.1 c_in=5f

* unit count M = code + 4, codes above 100 read as 100
bunits units 0 v=4+min(4*u(v(m2,vss)-0.5*v(vdd,vss))+2*u(v(m1,vss)-0.5*v(vdd,vss))
+ +u(v(m0,vss)-0.5*v(vdd,vss)),4)

* switch states, ramping from 0 to 1 in t_switch
rhalf_top vdd half_supply 1meg
rhalf_bottom half_supply vss 1meg
asense [%vd(up half_supply) %vd(dn half_supply) %vd(pump_en half_supply) %vd(vctrl_hold half_supply)]
+ [up_logic dn_logic enable_logic hold_logic] sense
aup_gate [up_logic enable_logic] up_on gate
adn_gate [dn_logic enable_logic] dn_on gate
aswitch [up_on dn_on hold_logic] [up_state dn_state hold_state] switch
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model gate d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model switch dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise={t_switch} t_fall={t_switch})

* pump currents, collapsing within v_sat of either rail
bsource vdd vctrl i=v(units)*i_unit*(1+mismatch/2)*v(up_state)*min(max(v(vdd,vctrl),0)/v_sat,1)
bsink vctrl vss i=v(units)*i_unit*(1-mismatch/2)*v(dn_state)*min(max(v(vctrl,vss),0)/v_sat,1)

* hold switch and output resistance
bhold vctrl v_mid i=v(hold_state)*v(vctrl,v_mid)/r_hold
rout vctrl v_mid {r_out}
cw_vctrl vctrl vss 10f $ wire

* input loads
cin_up up vss {c_in}
cin_upb upb vss {c_in}
cin_dn dn vss {c_in}
cin_dnb dnb vss {c_in}
cin_m2 m2 vss {c_in}
cin_m1 m1 vss {c_in}
cin_m0 m0 vss {c_in}
cin_pump_en pump_en vss {c_in}
cin_vctrl_hold vctrl_hold vss {c_in}
cin_vbn_ref vbn_ref vss {c_in}
.ends charge_pump
