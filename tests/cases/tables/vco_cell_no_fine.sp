.subckt vco_cell inp inn auxp auxn outp outn vbn vbf vbp vdd vss
xm1 outp inp t vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ main pair
xm2 outn inn t vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xm1
xm9 t vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ band tail
xm10 t vbf vss vss sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a pmos on vbf, so no nmos fine tail
.ends vco_cell
