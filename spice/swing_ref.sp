.subckt swing_ref v_low v_mid vbn_ref nbias vdd vss

* divider, 9:2:13 of vdd from the top
xrt vdd v_low vss rhigh w=0.5u l=33u $ about 90k, 5 ua, ratio only
xrm v_low v_mid vss rhigh w=0.5u l=7.33u $ 2/9 of xrt
xrb v_mid vss vss rhigh w=0.5u l=47.67u $ 13/9 of xrt

* i_ref = (vdd - v_low)/r_ref, 30 ua
xref vdd force vss rppd w=1u l=57u $ 15k, rppd so band currents follow 1/r
xamp force v_low vbn_ref nbias vdd vss opamp
xmr0 force vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one 7.5 ua unit
xmr1 force vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2 force vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3 force vbn_ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcf vbn_ref vss cap_cmim w=36u l=36u $ 2 pf, filters i_ref noise and compensates

cw_v_low v_low vss 10f $ wire
cw_v_mid v_mid vss 10f $ wire
cw_force force vss 10f $ wire
cw_vbn_ref vbn_ref vss 10f $ wire
.ends swing_ref
