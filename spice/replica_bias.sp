.subckt replica_bias vbn v_low vbp replica sense nbias vdd vss

* balanced copy of a ring stage, both outputs held at v_low
* four cells in parallel, because the replica's own noise reaches all three ring stages through vbp
xcell1 v_low v_low v_low v_low replica replica vbn vbp vdd vss vco_cell
xcell2 v_low v_low v_low v_low replica replica vbn vbp vdd vss vco_cell
xcell3 v_low v_low v_low v_low replica replica vbn vbp vdd vss vco_cell
xcell4 v_low v_low v_low v_low replica replica vbn vbp vdd vss vco_cell

* swing loop
* the amplifier reads the replica through its own port, so a bench can open the loop there
xamp sense v_low vbp nbias vdd vss opamp
xcc vbp vss cap_cmim w=27u l=27u $ 1.1 pf with the replica's own 0.2 pf of load gates, dominant pole, 60 deg at band 0 where the replica node pole is lowest

cw_replica replica vss 20f $ wire
cw_vbp vbp vss 5f $ wire
.ends replica_bias
