.subckt swing_ref v_low v_mid vbn_ref nbias vdd vss

* v_low, 0.625 of vdd at 1.2 v
xrt vdd v_low vss rhigh w=2u l=132u $ about 94k, 4.8 ua at tt, the split capacitors set the noise corner
xrb v_low vss vss rhigh w=2u l=220u $ 15/9 of xrt

* v_mid, 0.65 v at 1.2 v, on its own divider
* parking the loop filter on a tap of the v_low string pulled v_low for microseconds, so v_mid has a low-impedance string of its own
xrmt vdd v_mid vss rppd w=1u l=42.3u $ 11k, with xrmb 6k thevenin, 0.13 us into the 21 pf filter
xrmb v_mid vss vss rppd w=1u l=50u $ 13k, 13:11 of vdd

* i_ref = vsg/r_ref, 120 ua
* the pmos diode's vsg replaces vdd - v_low, because a current in proportion to vdd pushed the ring by 0.7 %/%
xnx vx nbias vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ 40 ua copy of the bias diode
xpx vx vx vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=12.24p ad=12.24p ps=75.06u pd=75.06u $ density where vsg falls 0.17 mv/c, against the ring's own rise
xref vdd force vss rppd w=4u l=59.5u $ 3.9k, rppd so band currents follow 1/r

* i_ref amplifier
* narrow long inputs put the tail node near 0.25 v, so the output can sit at vbn_ref with the inputs at 0.82 v at ff_cold
* the shared op-amp's wide inputs left its output device in triode there, 30 to 110 mv of offset and 1.7 %/% of i_ref per supply
xat common nbias vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u $ 8 mirror units, 80 ua
xa1 mirror force common vss sg13_lv_nmos w=4u l=1u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u $ vgs near 0.6 v at 40 ua
xa2 vbn_ref vx common vss sg13_lv_nmos w=4u l=1u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u $ matches xa1
xap1 mirror mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ long, the output sits 0.3 v below the mirror node
xap2 vbn_ref mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ matches xap1
xmr0 force vbn_ref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u $ four dac units of 7.5 ua as fingers
xmr1 force vbn_ref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
xmr2 force vbn_ref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
xmr3 force vbn_ref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
xcf vbn_ref vss cap_cmim w=72u l=72u $ 8 pf, filters i_ref noise and compensates

* the divider's filter is split as the divider is, so v_low follows a supply step at once
xclt v_low vdd cap_cmim w=91u l=91u $ 12.5 pf to vdd, 0.625 of the 20 pf
xclb v_low vss cap_cmim w=70.5u l=70.5u $ 7.5 pf to vss, 0.57 mhz corner on the divider noise with xclt

* supply share of v_low
* a third leg to vss and a fixed current in its place cut the share of a supply step that v_low follows
* from 0.625 to about 0.45 at the same level. the tails' drains follow v_low and kick the band line
* through their gate-drain capacitance, and the band line filter keeps that kick for its 12 us
* the current is half a copy of the bias current, which rises with temperature, and half a copy of
* i_ref, which falls, so that v_low's level keeps its temperature drift near zero
xrx v_low vss vss rhigh w=2u l=225u $ 150k, with xrt and xrb a share of 0.45
xpi v_low vx vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.85p ad=0.85p ps=6.7u pd=6.7u $ 1/16 of xpx, 2.5 ua
xni ri vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one dac unit, 7.5 ua of i_ref
xpri ri ri vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u $ diode for the copy of i_ref
xpii v_low ri vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1/3 of xpri, 2.5 ua
xclx v_low vss cap_cmim w=71u l=71u $ 7.8 pf, the filter split at the same share
cw_ri ri vss 5f $ wire
cw_v_low v_low vss 10f $ wire
cw_v_mid v_mid vss 10f $ wire
cw_force force vss 10f $ wire
cw_vx vx vss 5f $ wire
cw_common common vss 5f $ wire
cw_mirror mirror vss 5f $ wire
cw_vbn_ref vbn_ref vss 10f $ wire
.ends swing_ref
