+ vbn vbf o1p o1n vdd vss
.subckt vco_core
X1 x1_tail vbn vss vss sg13_lv_nmos w=12u l=2u
.ends vco_core
