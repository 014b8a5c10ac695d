.subckt vco_cell inp inn auxp auxn outp outn vbn vbp vdd vss
xm9 t vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
