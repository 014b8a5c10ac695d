.subckt replica_bias vbn vbf v_low vbp replica sense nbias vdd vss

* balanced copy of a ring stage, both outputs held at v_low
xcell1 v_low v_low v_low v_low replica replica vbn vbf vbp vdd vss vco_cell
xcell2 v_low v_low v_low v_low replica replica vbn vbf vbp vdd vss vco_cell

* swing loop
* the amplifier reads the replica through its own port, so a bench can open the loop there
xamp sense v_low vbp nbias vdd vss opamp
xrz vbp zero vss rppd w=1u l=8u $ 2k, a zero near 70 mhz against the replica node and mirror poles
xcc zero vdd cap_cmim w=27u l=27u $ 1.1 pf with the load gates, dominant pole, referred to vdd like the loads

cw_replica replica vss 20f $ wire
cw_vbp vbp vss 5f $ wire
cw_zero zero vss 5f $ wire
.ends replica_bias
