.subckt charge_pump up upb dn dnb m2 m1 m0 pump_en vctrl_hold v_mid vbn_ref vctrl vdd vss

* control inverters
xinvn_pump_en pump_enb pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static control, minimum size
xinvp_pump_en pump_enb pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xinvn_vctrl_hold holdb vctrl_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static control, minimum size
xinvp_vctrl_hold holdb vctrl_hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos

* group enables, m_k and pump_en
xnand0_na en0b pump_en nand0_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, stacked pair at twice minimum
xnand0_nb nand0_mid m0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand0_pa en0b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum pull-up
xnand0_pb en0b m0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_en0 en0 en0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xinvp_en0 en0 en0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xnand1_na en1b pump_en nand1_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, stacked pair at twice minimum
xnand1_nb nand1_mid m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand1_pa en1b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum pull-up
xnand1_pb en1b m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_en1 en1 en1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xinvp_en1 en1 en1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xnand2_na en2b pump_en nand2_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, stacked pair at twice minimum
xnand2_nb nand2_mid m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand2_pa en2b pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum pull-up
xnand2_pb en2b m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_en2 en2 en2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xinvp_en2 en2 en2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos

* unit gate bias
* the unit gates stay on vbn_ref through a fixed rc at all times. pump_en and m[2:0] switch only the
* sources, because a gate node switched to ground shares its charge with vbn_ref when it is released.
xr_vbn vbn_ref vbn_unit vss rppd w=0.5u l=38u $ about 20k, keeps the unit source kicks off vbn_ref
xc_vbn vbn_unit vss cap_cmim w=40u l=40u $ 6.6 pf in all against the source kick of the units, 130 ns
xc_vbn_b vbn_unit vss cap_cmim w=40u l=40u
xc_vbn_c vbn_unit vss cap_cmim w=28.3u l=28.3u
xc_vbn_d vbn_unit vss cap_cmim w=20u l=20u

* cascode gates
xbias_n_feed vcp vbn_unit vss vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ unit current into the pmos diode
xbias_p_diode vcp vcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ puts the up cascode sources near 1 v
xbias_p_feed vcn vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit current into the nmos diode
xbias_n_diode vcn vcn vss vss sg13_lv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ puts the dn cascode sources near 0.2 v

* pmos mirror, fed by two nmos units through copies of the output stacks
xfeed_sw feed_s vdd vss vss sg13_lv_nmos w=1.375u l=0.13u ng=1 as=0.4675p ad=0.4675p ps=3.43u pd=3.43u $ two eighths of the dn switch
xfeed_en feed_e vdd feed_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units of the dn group enables
xfeed0 feed_c vbn_unit feed_e vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ same unit as dn
xfeed0_cas vbp vcn feed_c vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same cascode as dn
xfeed1 feed_c vbn_unit feed_e vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ same unit as dn
xfeed1_cas vbp vcn feed_c vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same cascode as dn
xdiode_sw diode_s vss vdd vdd sg13_lv_pmos w=3.85u l=0.13u ng=1 as=1.309p ad=1.309p ps=8.38u pd=8.38u $ two eighths of the up switch
xdiode_en diode_e vss diode_s vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ two units of the up group enables
xdiode0 diode_c vbp diode_e vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same unit as up
xdiode0_cas vbp vcp diode_c vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same cascode as up, diode taken at its drain
xdiode1 diode_c vbp diode_e vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same unit as up
xdiode1_cas vbp vcp diode_c vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same cascode as up, diode taken at its drain

* source switches and clamps
xdn_sw dn_s dn vss vss sg13_lv_nmos w=5.5u l=0.13u ng=11 as=1.105p ad=1.105p ps=15.42u pd=15.42u $ 0.5u a unit, about 10 mv drop
xdn_clamp dn_s dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ ends the dn pulse with the up pulse, narrower for the park clamp
xup_sw up_s upb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=11 as=4.018p ad=4.018p ps=45.74u pd=45.74u $ sets up turn-on against dn, widened with the park clamp
xup_clamp up_s upb park vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ narrow, weak near the park level
xup_clamp_p up_s up park vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ ends the up pulse with dn, down to park

* up source parking
* the off up units park their sources at max(vctrl, v_mid) instead of ground. with the sources at
* ground they conducted in reverse from vctrl above about 0.75 v at 125 c (133 na at 0.85 v).
xpark_tail park_common vbn_unit vss vss sg13_lv_nmos w=2.7u l=1u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ two units, 15 ua
xpark_in park_mirror vctrl park_common vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ weak inversion, low offset
xpark_mid park_mirror v_mid park_common vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ floor at v_mid, limits the swing dependence below it
xpark_fb park park park_common vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ matches xpark_in
xpark_load park_mirror park_mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ wide, keeps park within 12 mv of vctrl at 0.85 v
xpark_out park park_mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ matches xpark_load
xc_park park vss cap_cmim w=36u l=36u $ 2 pf takes the up source charge each cycle

* group enables
* a disabled group's sources float. its units pinch off by themselves, and they leak less into vctrl
* at 125 c than with the sources held at a rail or at the gate bias.
xdn_enf dn_gf pump_en dn_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5u a unit, static, as the dn switch
xup_enf up_gf pump_enb up_s vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u $ 1.4u a unit, static
xdn_en0 dn_g0 en0 dn_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup_en0 up_g0 en0b up_s vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xdn_en1 dn_g1 en1 dn_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_en1 up_g1 en1b up_s vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xdn_en2 dn_g2 en2 dn_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xup_en2 up_g2 en2b up_s vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u

* fixed units
xdn0 dn_cf vbn_unit dn_gf vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ 1.35u gives 7.5 ua behind the source switch and group enable
xdn0_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, flat current over vctrl
xup0 up_cf vbp up_gf vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ w/l 12, low vsg keeps the reversed unit off
xup0_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ w/l 8 for headroom at 0.85 v
xdn1 dn_cf vbn_unit dn_gf vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn1_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup1 up_cf vbp up_gf vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup1_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn2 dn_cf vbn_unit dn_gf vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn2_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup2 up_cf vbp up_gf vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup2_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn3 dn_cf vbn_unit dn_gf vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn3_cas vctrl vcn dn_cf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup3 up_cf vbp up_gf vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup3_cas vctrl vcp up_cf vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* units of m0
xdn4 dn_c0 vbn_unit dn_g0 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn4_cas vctrl vcn dn_c0 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup4 up_c0 vbp up_g0 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup4_cas vctrl vcp up_c0 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* units of m1
xdn5 dn_c1 vbn_unit dn_g1 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn5_cas vctrl vcn dn_c1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup5 up_c1 vbp up_g1 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup5_cas vctrl vcp up_c1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn6 dn_c1 vbn_unit dn_g1 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn6_cas vctrl vcn dn_c1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup6 up_c1 vbp up_g1 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup6_cas vctrl vcp up_c1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* units of m2
xdn7 dn_c2 vbn_unit dn_g2 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn7_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup7 up_c2 vbp up_g2 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup7_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn8 dn_c2 vbn_unit dn_g2 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn8_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup8 up_c2 vbp up_g2 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup8_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn9 dn_c2 vbn_unit dn_g2 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn9_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup9 up_c2 vbp up_g2 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup9_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn10 dn_c2 vbn_unit dn_g2 vss sg13_lv_nmos w=1.35u l=1u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdn10_cas vctrl vcn dn_c2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup10 up_c2 vbp up_g2 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xup10_cas vctrl vcp up_c2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold to v_mid
xhold_n vctrl vctrl_hold v_mid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
xhold_p vctrl holdb v_mid vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage

* dummy gates give up and dnb the load of upb and dn. the park clamp's gate on up has no dummy on
* upb, because one moved the charge at ff_cold by -0.75 fc.
xdummy_up_p vdd up vdd vdd sg13_lv_pmos w=20u l=0.13u ng=11 as=4.018p ad=4.018p ps=45.74u pd=45.74u $ same gate as the up switch
xdummy_up_n vss up vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same gate as the up clamp
xdummy_dnb_n vss dnb vss vss sg13_lv_nmos w=5.5u l=0.13u ng=11 as=1.105p ad=1.105p ps=15.42u pd=15.42u $ same gate as the dn switch
xdummy_dnb_p vdd dnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ same gate as the dn clamp

* decoupling
xc_vbp vbp vdd cap_cmim w=30u l=30u $ 3.4 pf in all, referred to vdd like the pmos gates
xc_vbp_b vbp vdd cap_cmim w=30u l=30u
xc_vbp_c vbp vdd cap_cmim w=21.2u l=21.2u
xc_vbp_d vbp vdd cap_cmim w=15u l=15u
xc_vcn vcn vss cap_cmim w=16u l=16u $ 0.4 pf holds the cascode gate through the edges
xc_vcp vcp vdd cap_cmim w=16u l=16u $ 0.4 pf holds the cascode gate through the edges

cw_pump_enb pump_enb vss 5f $ wire
cw_holdb holdb vss 5f $ wire
cw_en0b en0b vss 5f $ wire
cw_en1b en1b vss 5f $ wire
cw_en2b en2b vss 5f $ wire
cw_en0 en0 vss 5f $ wire
cw_en1 en1 vss 5f $ wire
cw_en2 en2 vss 5f $ wire
cw_nand0_mid nand0_mid vss 5f $ wire
cw_nand1_mid nand1_mid vss 5f $ wire
cw_nand2_mid nand2_mid vss 5f $ wire
cw_vbn_unit vbn_unit vss 5f $ wire
cw_vbp vbp vss 5f $ wire
cw_vcn vcn vss 5f $ wire
cw_vcp vcp vss 5f $ wire
cw_feed_s feed_s vss 5f $ wire
cw_feed_e feed_e vss 5f $ wire
cw_feed_c feed_c vss 5f $ wire
cw_diode_s diode_s vss 5f $ wire
cw_diode_e diode_e vss 5f $ wire
cw_diode_c diode_c vss 5f $ wire
cw_dn_s dn_s vss 5f $ wire
cw_up_s up_s vss 5f $ wire
cw_dn_gf dn_gf vss 5f $ wire
cw_up_gf up_gf vss 5f $ wire
cw_dn_cf dn_cf vss 5f $ wire
cw_up_cf up_cf vss 5f $ wire
cw_dn_g0 dn_g0 vss 5f $ wire
cw_up_g0 up_g0 vss 5f $ wire
cw_dn_c0 dn_c0 vss 5f $ wire
cw_up_c0 up_c0 vss 5f $ wire
cw_dn_g1 dn_g1 vss 5f $ wire
cw_up_g1 up_g1 vss 5f $ wire
cw_dn_c1 dn_c1 vss 5f $ wire
cw_up_c1 up_c1 vss 5f $ wire
cw_dn_g2 dn_g2 vss 5f $ wire
cw_up_g2 up_g2 vss 5f $ wire
cw_dn_c2 dn_c2 vss 5f $ wire
cw_up_c2 up_c2 vss 5f $ wire
cw_park park vss 5f $ wire
cw_park_common park_common vss 5f $ wire
cw_park_mirror park_mirror vss 5f $ wire
cw_vctrl vctrl vss 10f $ wire
.ends charge_pump
