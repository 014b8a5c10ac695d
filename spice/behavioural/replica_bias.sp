.subckt replica_bias vbn v_low vbp replica sense nbias vdd vss
+ params: tau_replica=3.5n r_drive=2k c_in=5f

* load gate that holds the replica low level at v_low, lowered as the tail current rises
btarget target 0 v=min(max(v(v_low,vss)-0.35-1.5*(v(vbn,vss)-0.5),0.05),v(vdd,vss))
rlag target settled 1k
clag settled 0 {tau_replica/1k}
bvbp vbp_source vss v=v(settled)
rvbp vbp_source vbp {r_drive}
cw_vbp vbp vss 20f $ wire

cin_vbn vbn vss {c_in}
cin_v_low v_low vss {c_in}
cin_nbias nbias vss {c_in}

* replica node stand-in, held at v_low
rreplica v_low replica 1k
cin_sense sense vss {c_in}
.ends replica_bias
