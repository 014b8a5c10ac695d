* schematic vco core with its ring cell written again after it, as signoff writes it
.subckt vco_cell inp inn auxp auxn outp outn vbn vbf vbp vdd vss
xm1 outp inp tail vss sg13_lv_nmos w=160u l=0.13u ng=16 $ main pair
xm2 outn inn tail vss sg13_lv_nmos w=160u l=0.13u ng=16
xm7 outp vbp vdd vdd sg13_lv_pmos w=128u l=0.52u ng=16
xm9 tail vbn vss vss sg13_lv_nmos w=768u l=2u ng=64 $ band tail
xm10 tail vbf vss vss sg13_lv_nmos
+ w=48u l=0.26u ng=8
.ends vco_cell

.subckt vco_core b5 b4 b3 b2 b1 b0 hold vctrl vbn_ref v_low nbias sense replica vbp vbn vbf
+ o1p o1n o2p o2n o3p o3n vdd vss
xnd band_diode band_diode vss vss sg13_lv_nmos w=384u l=2u ng=32
xrf band_diode vbn vss rhigh w=1u l=150u
x1 o3p o3n o2n o2p o1p o1n vbn vbf vbp vdd vss vco_cell
x2 o1p o1n o3n o3p o2p o2n
+ vbn vbf vbp vdd vss vco_cell
x3 o2p o2n o1n o1p o3p o3n vbn vbf vbp vdd vss vco_cell
xcell1 v_low v_low v_low v_low replica replica vbn vbf vbp vdd vss vco_cell
xamp sense v_low vbp nbias vdd vss opamp
.ends vco_core

.subckt vco_cell inp inn auxp auxn outp outn vbn vbf vbp vdd vss
xm1 outp inp tail vss sg13_lv_nmos w=160u l=0.13u ng=16 $ main pair
xm2 outn inn tail vss sg13_lv_nmos w=160u l=0.13u ng=16
xm7 outp vbp vdd vdd sg13_lv_pmos w=128u l=0.52u ng=16
xm9 tail vbn vss vss sg13_lv_nmos w=768u l=2u ng=64 $ band tail
xm10 tail vbf vss vss sg13_lv_nmos
+ w=48u l=0.26u ng=8
.ends vco_cell
