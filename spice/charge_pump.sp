.subckt charge_pump up upb dn dnb m2 m1 m0 pump_en vctrl_hold v_mid vbn_ref vctrl vdd vss

* control inverters
xinvn_pump_en pump_enb pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static control, minimum size
xinvp_pump_en pump_enb pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xinvn_m0 m0b m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static control, minimum size
xinvp_m0 m0b m0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xinvn_m1 m1b m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static control, minimum size
xinvp_m1 m1b m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xinvn_m2 m2b m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static control, minimum size
xinvp_m2 m2b m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xinvn_vctrl_hold holdb vctrl_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static control, minimum size
xinvp_vctrl_hold holdb vctrl_hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos

* enable, nmos gates from vbn_ref or to vss
xen_n vbn_ref pump_en vbn_on vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes vbn_ref, no dc current
xen_p vbn_ref pump_enb vbn_on vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pair of xen_n
xen_pull vbn_on pump_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the units hard off
xen_top vbp pump_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the pmos mirror at vdd

* switched groups
xgn0_n vbn_on m0 vbn_m0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low r against the unit kick
xgn0_p vbn_on m0b vbn_m0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pair of the nmos pass
xgn0_pull vbn_m0 m0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static pull, small
xgp0_n vbp m0 vbp_m0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low r against the unit kick
xgp0_p vbp m0b vbp_m0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pair of the nmos pass
xgp0_pull vbp_m0 m0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static pull, small
xgn1_n vbn_on m1 vbn_m1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low r against the unit kick
xgn1_p vbn_on m1b vbn_m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pair of the nmos pass
xgn1_pull vbn_m1 m1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static pull, small
xgp1_n vbp m1 vbp_m1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low r against the unit kick
xgp1_p vbp m1b vbp_m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pair of the nmos pass
xgp1_pull vbp_m1 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static pull, small
xgn2_n vbn_on m2 vbn_m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low r against the unit kick
xgn2_p vbn_on m2b vbn_m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pair of the nmos pass
xgn2_pull vbn_m2 m2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static pull, small
xgp2_n vbp m2 vbp_m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low r against the unit kick
xgp2_p vbp m2b vbp_m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pair of the nmos pass
xgp2_pull vbp_m2 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static pull, small

* cascode gates
xbias_n_feed vcp vbn_on vss vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ unit current into the pmos diode
xbias_p_diode vcp vcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ puts the up cascode sources near 1 v
xbias_p_feed vcn vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit current into the nmos diode
xbias_n_diode vcn vcn vss vss sg13_lv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ puts the dn cascode sources near 0.2 v

* pmos mirror, fed by two nmos units through copies of the output stacks
xfeed_sw feed_s vdd vss vss sg13_lv_nmos w=1.375u l=0.13u ng=1 as=0.4675p ad=0.4675p ps=3.43u pd=3.43u $ two eighths of the dn switch
xfeed0 feed_c vbn_on feed_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ same unit as dn
xfeed0_cas vbp vcn feed_c vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same cascode as dn
xfeed1 feed_c vbn_on feed_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ same unit as dn
xfeed1_cas vbp vcn feed_c vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same cascode as dn
xdiode_sw diode_s vss vdd vdd sg13_lv_pmos w=3.85u l=0.13u ng=1 as=1.309p ad=1.309p ps=8.38u pd=8.38u $ two eighths of the up switch
xdiode0 diode_c vbp diode_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same unit as up
xdiode0_cas vbp vcp diode_c vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same cascode as up, diode taken at its drain
xdiode1 diode_c vbp diode_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same unit as up
xdiode1_cas vbp vcp diode_c vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same cascode as up, diode taken at its drain

* source switches and rail clamps
xdn_sw dn_s dn vss vss sg13_lv_nmos w=5.5u l=0.13u ng=11 as=1.105p ad=1.105p ps=15.42u pd=15.42u $ 0.5u a unit, about 10 mv drop
xdn_clamp dn_s dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, ends the dn pulse with the up pulse
xup_sw up_s upb vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=11 as=3.094p ad=3.094p ps=35.22u pd=35.22u $ 1.4u a unit, sets up turn-on against dn
xup_clamp up_s upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ source to vss while off

* fixed units
* the cascode sources are left to the cascodes while a unit is off. a clamp there would take its
* charge from the bias and shorten every pulse, while the cascode returns it to vctrl.
xdn0 dn_cf vbn_on dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn0_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup0 up_cf vbp up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup0_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v
xdn1 dn_cf vbn_on dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn1_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup1 up_cf vbp up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup1_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v
xdn2 dn_cf vbn_on dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn2_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup2 up_cf vbp up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup2_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v
xdn3 dn_cf vbn_on dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn3_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup3 up_cf vbp up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup3_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v

* units of m0
xdn4 dn_c0 vbn_m0 dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn4_cas vctrl vcn dn_c0 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup4 up_c0 vbp_m0 up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup4_cas vctrl vcp up_c0 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v

* units of m1
xdn5 dn_c1 vbn_m1 dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn5_cas vctrl vcn dn_c1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup5 up_c1 vbp_m1 up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup5_cas vctrl vcp up_c1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v
xdn6 dn_c1 vbn_m1 dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn6_cas vctrl vcn dn_c1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup6 up_c1 vbp_m1 up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup6_cas vctrl vcp up_c1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v

* units of m2
xdn7 dn_c2 vbn_m2 dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn7_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup7 up_c2 vbp_m2 up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup7_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v
xdn8 dn_c2 vbn_m2 dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn8_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup8 up_c2 vbp_m2 up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup8_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v
xdn9 dn_c2 vbn_m2 dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn9_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup9 up_c2 vbp_m2 up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup9_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v
xdn10 dn_c2 vbn_m2 dn_s vss sg13_lv_nmos w=1.24u l=1u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u $ 1.24u gives 7.5 ua at a 0.2 v drain
xdn10_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup10 up_c2 vbp_m2 up_s vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup10_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v

* hold to v_mid
xhold_n vctrl vctrl_hold v_mid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
xhold_p vctrl holdb v_mid vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage

* dummy gates give up and dnb the load of upb and dn
xdummy_up_p vdd up vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=11 as=3.094p ad=3.094p ps=35.22u pd=35.22u $ same gate as the up switch
xdummy_up_n vss up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same gate as the up clamp
xdummy_dnb_n vss dnb vss vss sg13_lv_nmos w=5.5u l=0.13u ng=11 as=1.105p ad=1.105p ps=15.42u pd=15.42u $ same gate as the dn switch
xdummy_dnb_p vdd dnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same gate as the dn clamp

* decoupling
xc_vbn vbn_on vss cap_cmim w=40u l=40u $ 2.4 pf against the source kick of the units
xc_vbp vbp vdd cap_cmim w=30u l=30u $ 1.35 pf, referred to vdd like the pmos gates
xc_vbn_m0 vbn_m0 vss cap_cmim w=20u l=20u $ scaled with the group
xc_vbp_m0 vbp_m0 vdd cap_cmim w=15u l=15u $ scaled with the group
xc_vbn_m1 vbn_m1 vss cap_cmim w=28.3u l=28.3u $ scaled with the group
xc_vbp_m1 vbp_m1 vdd cap_cmim w=21.2u l=21.2u $ scaled with the group
xc_vbn_m2 vbn_m2 vss cap_cmim w=40u l=40u $ scaled with the group
xc_vbp_m2 vbp_m2 vdd cap_cmim w=30u l=30u $ scaled with the group
xc_vcn vcn vss cap_cmim w=16u l=16u $ 0.4 pf holds the cascode gate through the edges
xc_vcp vcp vdd cap_cmim w=16u l=16u $ 0.4 pf holds the cascode gate through the edges

cw_pump_enb pump_enb vss 5f $ wire
cw_m0b m0b vss 5f $ wire
cw_m1b m1b vss 5f $ wire
cw_m2b m2b vss 5f $ wire
cw_holdb holdb vss 5f $ wire
cw_vbn_on vbn_on vss 5f $ wire
cw_vbp vbp vss 5f $ wire
cw_vcn vcn vss 5f $ wire
cw_vcp vcp vss 5f $ wire
cw_vbn_m0 vbn_m0 vss 5f $ wire
cw_vbn_m1 vbn_m1 vss 5f $ wire
cw_vbn_m2 vbn_m2 vss 5f $ wire
cw_vbp_m0 vbp_m0 vss 5f $ wire
cw_vbp_m1 vbp_m1 vss 5f $ wire
cw_vbp_m2 vbp_m2 vss 5f $ wire
cw_feed_s feed_s vss 5f $ wire
cw_feed_c feed_c vss 5f $ wire
cw_diode_s diode_s vss 5f $ wire
cw_diode_c diode_c vss 5f $ wire
cw_dn_s dn_s vss 5f $ wire
cw_up_s up_s vss 5f $ wire
cw_dn_cf dn_cf vss 5f $ wire
cw_up_cf up_cf vss 5f $ wire
cw_dn_c0 dn_c0 vss 5f $ wire
cw_up_c0 up_c0 vss 5f $ wire
cw_dn_c1 dn_c1 vss 5f $ wire
cw_up_c1 up_c1 vss 5f $ wire
cw_dn_c2 dn_c2 vss 5f $ wire
cw_up_c2 up_c2 vss 5f $ wire
cw_vctrl vctrl vss 10f $ wire
.ends charge_pump
