.subckt replica_bias vbn v_low vbp nbias vdd vss

* balanced copy of a ring stage, both outputs held at v_low
xcell v_low v_low v_low v_low replica replica vbn vbp vdd vss vco_cell

* swing loop
xamp replica v_low vbp nbias vdd vss opamp
xcc vbp vss cap_cmim w=29.5u l=29.5u $ 1.3 pf, dominant pole, 60 deg at band 0 where the replica node pole is lowest

cw_replica replica vss 5f $ wire
cw_vbp vbp vss 5f $ wire
.ends replica_bias
