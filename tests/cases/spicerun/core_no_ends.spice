* flat vco core cut short
.subckt vco_core vbn vbf o1p o1n vdd vss
X1 x1_tail vbn vss vss sg13_lv_nmos w=12u l=2u
X5 x1_tail vbf vss vss sg13_lv_nmos w=4u l=0.26u
