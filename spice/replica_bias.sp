.subckt replica_bias vbn v_low vbp nbias vdd vss

* balanced copy of a ring stage, both outputs held at v_low
xcell v_low v_low v_low v_low replica replica vbn vbp vdd vss vco_cell

* swing loop
xamp replica v_low vbp nbias vdd vss opamp
xcc vbp vss cap_cmim w=20u l=20u $ 0.6 pf, dominant pole of the swing loop

cw_replica replica vss 5f $ wire
cw_vbp vbp vss 5f $ wire
.ends replica_bias
