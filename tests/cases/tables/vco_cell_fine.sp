.subckt vco_cell inp inn auxp auxn outp outn vbn vbf vbp vdd vss
xm1 outp inp t vss sg13_lv_nmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ main pair, 10x the aux pair as in the split case
xm2 outn inn t vss sg13_lv_nmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ main pair
xm3 outp auxp t vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ aux pair
xm4 outn auxn t vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ aux pair
XM5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ upper-case name, folded by the reader
xm6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XM5
xm7 outn vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ load, twice the cross pair
xm8 outp vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xm7
xm9a t VBN vss vss sg13_lv_nmos
+ w = 12u l=0.5u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ band tail, first half
xm9b t vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ; band tail, second half
+ as=3.06p ad=3.06p ps=19.02u pd=19.02u
xm10 t vbf vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fine tail, twice the case core's fine diode
cw_outp outp vss 5f $ wire
cw_outn outn vss 5f $ wire
cw_t t vss 5f $ wire
.ends vco_cell
