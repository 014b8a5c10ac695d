* ring cell alone, no vco core
.subckt vco_cell inp inn auxp auxn outp outn vbn vbf vbp vdd vss
xm9 tail vbn vss vss sg13_lv_nmos w=768u l=2u ng=64
xm10 tail vbf vss vss sg13_lv_nmos w=48u l=0.26u ng=8
.ends vco_cell
