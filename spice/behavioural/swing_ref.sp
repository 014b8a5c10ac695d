.subckt swing_ref v_low v_mid vbn_ref nbias vdd vss
+ params: v_ref=0.466 r_drive=200 r_ref=2k c_in=5f

* buffered swing and park levels
bv_low v_low_source vss v=0.625*v(vdd,vss)
bv_mid v_mid_source vss v=0.5417*v(vdd,vss)
rv_low v_low_source v_low {r_drive}
rv_mid v_mid_source v_mid {r_drive}
cw_v_low v_low vss 20f $ wire
cw_v_mid v_mid vss 20f $ wire

* pump unit reference, gate of a 1u/1u nmos at 7.5 uA (tt)
bvbn_ref vbn_ref_source vss v=v_ref*u(v(vdd,vss)-0.5)
rvbn_ref vbn_ref_source vbn_ref {r_ref}
cw_vbn_ref vbn_ref vss 20f $ wire

cin_nbias nbias vss {c_in}
.ends swing_ref
