.subckt pfd ref fb up upb dn dnb vdd vss

* ref arming latch
xp1 ref_arm_high reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rearms in the low half of ref, not timed
xp2 ref_armed ref ref_arm_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to keep the ref load low
xp3 ref_armed ref_armedb ref_arm_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the armed state while ref is high
xn1 ref_armed reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the arm well inside the reset pulse
xn2 ref_armed ref ref_arm_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the arm cleared while ref stays high, minimum
xn3 ref_arm_low ref_armedb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the arm cleared while ref stays high, minimum
xp4 ref_armedb ref_armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback inverter, minimum
xn4 ref_armedb ref_armed vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback inverter, minimum

* up state
xn5 up_stateb resetb up_set_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the ref to up delay
xn6 up_set_low ref up_set_mid vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the ref to up delay
xn7 up_set_mid ref_armed vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the ref to up delay
xn8 up_set_low up_state vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the state between edges, minimum
xp5 up_stateb resetb vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ clears up, part of the reset width
xp6 up_hold_high up_state vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp7 up_stateb ref up_hold_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp8 up_stateb ref_armed up_hold_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp9 up_state up_stateb vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives both output branches, off the reset loop
xn9 up_state up_stateb vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both output branches, off the reset loop

* fb arming latch
xp11 fb_arm_high reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rearms in the low half of fb, not timed
xp12 fb_armed fb fb_arm_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to keep the fb load low
xp13 fb_armed fb_armedb fb_arm_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the armed state while fb is high
xn11 fb_armed reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the arm well inside the reset pulse
xn12 fb_armed fb fb_arm_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the arm cleared while fb stays high, minimum
xn13 fb_arm_low fb_armedb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps the arm cleared while fb stays high, minimum
xp14 fb_armedb fb_armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback inverter, minimum
xn14 fb_armedb fb_armed vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback inverter, minimum

* dn state
xn15 dn_stateb resetb dn_set_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the fb to dn delay
xn16 dn_set_low fb dn_set_mid vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the fb to dn delay
xn17 dn_set_mid fb_armed vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high set stack, sets the fb to dn delay
xn18 dn_set_low dn_state vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the state between edges, minimum
xp15 dn_stateb resetb vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ clears dn, part of the reset width
xp16 dn_hold_high dn_state vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp17 dn_stateb fb dn_hold_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp18 dn_stateb fb_armed dn_hold_high vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the state between edges, minimum
xp19 dn_state dn_stateb vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives both output branches, off the reset loop
xn19 dn_state dn_stateb vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both output branches, off the reset loop

* reset gate and delay
* the nor reads the active-low states directly, which keeps one inverter per side out of the
* reset loop. rhigh is used for the delay because its negative tempco offsets part of the slow
* corner, so the width moves less from ff_cold to ss_hot than with rppd.
xp21 reset_nor up_stateb vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ nor stack kept well below the delay resistor
xp22 reset_start dn_stateb reset_nor vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ nor stack kept well below the delay resistor
xn21 reset_start up_stateb vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ releases the reset, not timed
xn22 reset_start dn_stateb vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ releases the reset, not timed
xr1 reset_start reset_ramp vss rhigh w=0.5u l=3.35u $ about 10 kohm, several times the nor on-resistance
xc1 reset_ramp vss cap_cmim w=2.1u l=2.1u $ trimmed for 370 ps of overlap at tt
xp23 resetb reset_ramp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak side, trips the ramp below half supply
xn23 resetb reset_ramp vss vss sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sharp fall on resetb, part of the reset width
xp24 reset resetb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ clears both arming latches, not timed
xn24 reset resetb vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ clears both arming latches, not timed

* up and upb
xp31 up_drive up_state vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sized with the cross pair for equal up and upb crossings
xn31 up_drive up_state vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sized with the cross pair for equal up and upb crossings
xn32 upb_drive vdd up_state vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ pass gate stands in for an inverter delay
xp32 upb_drive vss up_state vdd sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ pass gate stands in for an inverter delay
xp33 up up_drive vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u $ 30 ff pump gate load in under 100 ps at ss_hot
xn33 up up_drive vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ 30 ff pump gate load in under 100 ps at ss_hot
xp34 upb upb_drive vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u $ same as xp33
xn34 upb upb_drive vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ same as xn33
xp35 upb_drive up_drive vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak cross pair pulls the two drive nodes together
xn35 upb_drive up_drive vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ weak cross pair pulls the two drive nodes together
xp36 up_drive upb_drive vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak cross pair pulls the two drive nodes together
xn36 up_drive upb_drive vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ weak cross pair pulls the two drive nodes together

* dn and dnb
xp41 dn_drive dn_state vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sized with the cross pair for equal dn and dnb crossings
xn41 dn_drive dn_state vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sized with the cross pair for equal dn and dnb crossings
xn42 dnb_drive vdd dn_state vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ pass gate stands in for an inverter delay
xp42 dnb_drive vss dn_state vdd sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ pass gate stands in for an inverter delay
xp43 dn dn_drive vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u $ 30 ff pump gate load in under 100 ps at ss_hot
xn43 dn dn_drive vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ 30 ff pump gate load in under 100 ps at ss_hot
xp44 dnb dnb_drive vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u $ same as xp43
xn44 dnb dnb_drive vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ same as xn43
xp45 dnb_drive dn_drive vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak cross pair pulls the two drive nodes together
xn45 dnb_drive dn_drive vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ weak cross pair pulls the two drive nodes together
xp46 dn_drive dnb_drive vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak cross pair pulls the two drive nodes together
xn46 dn_drive dnb_drive vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ weak cross pair pulls the two drive nodes together

cw_ref_arm_high ref_arm_high vss 5f $ wire
cw_ref_armed ref_armed vss 5f $ wire
cw_ref_arm_low ref_arm_low vss 5f $ wire
cw_ref_armedb ref_armedb vss 5f $ wire
cw_up_set_low up_set_low vss 5f $ wire
cw_up_set_mid up_set_mid vss 5f $ wire
cw_up_hold_high up_hold_high vss 5f $ wire
cw_up_stateb up_stateb vss 5f $ wire
cw_up_state up_state vss 5f $ wire
cw_fb_arm_high fb_arm_high vss 5f $ wire
cw_fb_armed fb_armed vss 5f $ wire
cw_fb_arm_low fb_arm_low vss 5f $ wire
cw_fb_armedb fb_armedb vss 5f $ wire
cw_dn_set_low dn_set_low vss 5f $ wire
cw_dn_set_mid dn_set_mid vss 5f $ wire
cw_dn_hold_high dn_hold_high vss 5f $ wire
cw_dn_stateb dn_stateb vss 5f $ wire
cw_dn_state dn_state vss 5f $ wire
cw_reset_nor reset_nor vss 5f $ wire
cw_reset_start reset_start vss 5f $ wire
cw_reset_ramp reset_ramp vss 5f $ wire
cw_resetb resetb vss 5f $ wire
cw_reset reset vss 5f $ wire
cw_up_drive up_drive vss 5f $ wire
cw_upb_drive upb_drive vss 5f $ wire
cw_dn_drive dn_drive vss 5f $ wire
cw_dnb_drive dnb_drive vss 5f $ wire

.ends pfd
