* flat vco core with a line cut before its model
.subckt vco_core vbn vbf o1p o1n o2p o2n o3p o3n vdd vss
X1 x1_tail vbn vss vss sg13_lv_nmos w=12u l=2u
X5 w=4u l=0.26u
.ends vco_core
