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
xen_n vbn_ref pump_en vbn_on vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes about 0.5 v, no dc current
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

* pmos mirror, fed by two nmos units through copies of the switches
xfeed0 vbp vbn_on feed_s0 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as dn
xfeed0_sw feed_s0 vdd vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ copy of the dn switch drop
xdiode0 vbp vbp diode_s0 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same unit as up
xdiode0_sw diode_s0 vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the up switch drop
xfeed1 vbp vbn_on feed_s1 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as dn
xfeed1_sw feed_s1 vdd vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ copy of the dn switch drop
xdiode1 vbp vbp diode_s1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same unit as up
xdiode1_sw diode_s1 vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the up switch drop

* fixed units
xdn0 vctrl vbn_on dn_s0 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn0_sw dn_s0 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn0_clamp dn_s0 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup0 vctrl vbp up_s0 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup0_sw up_s0 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup0_clamp up_s0 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off
xdn1 vctrl vbn_on dn_s1 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn1_sw dn_s1 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn1_clamp dn_s1 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup1 vctrl vbp up_s1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup1_sw up_s1 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup1_clamp up_s1 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off
xdn2 vctrl vbn_on dn_s2 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn2_sw dn_s2 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn2_clamp dn_s2 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup2 vctrl vbp up_s2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup2_sw up_s2 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup2_clamp up_s2 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off
xdn3 vctrl vbn_on dn_s3 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn3_sw dn_s3 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn3_clamp dn_s3 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup3 vctrl vbp up_s3 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup3_sw up_s3 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup3_clamp up_s3 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off

* units of m0
xdn4 vctrl vbn_m0 dn_s4 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn4_sw dn_s4 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn4_clamp dn_s4 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup4 vctrl vbp_m0 up_s4 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup4_sw up_s4 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup4_clamp up_s4 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off

* units of m1
xdn5 vctrl vbn_m1 dn_s5 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn5_sw dn_s5 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn5_clamp dn_s5 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup5 vctrl vbp_m1 up_s5 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup5_sw up_s5 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup5_clamp up_s5 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off
xdn6 vctrl vbn_m1 dn_s6 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn6_sw dn_s6 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn6_clamp dn_s6 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup6 vctrl vbp_m1 up_s6 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup6_sw up_s6 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup6_clamp up_s6 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off

* units of m2
xdn7 vctrl vbn_m2 dn_s7 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn7_sw dn_s7 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn7_clamp dn_s7 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup7 vctrl vbp_m2 up_s7 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup7_sw up_s7 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup7_clamp up_s7 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off
xdn8 vctrl vbn_m2 dn_s8 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn8_sw dn_s8 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn8_clamp dn_s8 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup8 vctrl vbp_m2 up_s8 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup8_sw up_s8 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup8_clamp up_s8 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off
xdn9 vctrl vbn_m2 dn_s9 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn9_sw dn_s9 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn9_clamp dn_s9 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup9 vctrl vbp_m2 up_s9 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup9_sw up_s9 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup9_clamp up_s9 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off
xdn10 vctrl vbn_m2 dn_s10 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the swing reference
xdn10_sw dn_s10 dn vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ narrow, sets dn turn-on against up
xdn10_clamp dn_s10 dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vdd while off
xup10 vctrl vbp_m2 up_s10 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l 4, saturated at 0.85 v
xup10_sw up_s10 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ widest the upb load allows
xup10_clamp up_s10 upb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ source to vss while off

* hold to v_mid
xhold_n vctrl vctrl_hold v_mid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
xhold_p vctrl holdb v_mid vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage

* dummy gates give up and dnb the load of upb and dn, which keeps the detector's complementary
* edges aligned.
xdummy_up_p vdd up vdd vdd sg13_lv_pmos w=16.5u l=0.13u ng=11 as=3.32p ad=3.32p ps=37.4u pd=37.4u $ 1.5x the up switches, for their miller load
xdummy_up_n vss up vss vss sg13_lv_nmos w=3.3u l=0.13u ng=11 as=0.663p ad=0.663p ps=11u pd=11u $ 1.5x the up clamps
xdummy_dnb_n vss dnb vss vss sg13_lv_nmos w=3.63u l=0.13u ng=11 as=0.729p ad=0.729p ps=11.7u pd=11.7u $ 1.5x the dn switches, for their miller load
xdummy_dnb_p vdd dnb vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=11 as=0.663p ad=0.663p ps=11u pd=11u $ 1.5x the dn clamps

* decoupling
xc_vbn vbn_on vss cap_cmim w=40u l=40u $ 2.4 pf against the source kick of the units
xc_vbp vbp vdd cap_cmim w=20u l=20u $ 0.6 pf, referred to vdd like the pmos gates

cw_pump_enb pump_enb vss 5f $ wire
cw_m0b m0b vss 5f $ wire
cw_m1b m1b vss 5f $ wire
cw_m2b m2b vss 5f $ wire
cw_holdb holdb vss 5f $ wire
cw_vbn_on vbn_on vss 5f $ wire
cw_vbp vbp vss 5f $ wire
cw_vbn_m0 vbn_m0 vss 5f $ wire
cw_vbn_m1 vbn_m1 vss 5f $ wire
cw_vbn_m2 vbn_m2 vss 5f $ wire
cw_vbp_m0 vbp_m0 vss 5f $ wire
cw_vbp_m1 vbp_m1 vss 5f $ wire
cw_vbp_m2 vbp_m2 vss 5f $ wire
cw_feed_s0 feed_s0 vss 5f $ wire
cw_feed_s1 feed_s1 vss 5f $ wire
cw_diode_s0 diode_s0 vss 5f $ wire
cw_diode_s1 diode_s1 vss 5f $ wire
cw_dn_s0 dn_s0 vss 5f $ wire
cw_dn_s1 dn_s1 vss 5f $ wire
cw_dn_s2 dn_s2 vss 5f $ wire
cw_dn_s3 dn_s3 vss 5f $ wire
cw_dn_s4 dn_s4 vss 5f $ wire
cw_dn_s5 dn_s5 vss 5f $ wire
cw_dn_s6 dn_s6 vss 5f $ wire
cw_dn_s7 dn_s7 vss 5f $ wire
cw_dn_s8 dn_s8 vss 5f $ wire
cw_dn_s9 dn_s9 vss 5f $ wire
cw_dn_s10 dn_s10 vss 5f $ wire
cw_up_s0 up_s0 vss 5f $ wire
cw_up_s1 up_s1 vss 5f $ wire
cw_up_s2 up_s2 vss 5f $ wire
cw_up_s3 up_s3 vss 5f $ wire
cw_up_s4 up_s4 vss 5f $ wire
cw_up_s5 up_s5 vss 5f $ wire
cw_up_s6 up_s6 vss 5f $ wire
cw_up_s7 up_s7 vss 5f $ wire
cw_up_s8 up_s8 vss 5f $ wire
cw_up_s9 up_s9 vss 5f $ wire
cw_up_s10 up_s10 vss 5f $ wire
cw_vctrl vctrl vss 10f $ wire
.ends charge_pump
