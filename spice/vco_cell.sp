.subckt vco_cell inp inn auxp auxn outp outn vbn vbp vdd vss

* main pair
xm1 outp inp tail vss sg13_lv_nmos w=40u l=0.13u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u $ min length, wide for gain at the crossing
xm2 outn inn tail vss sg13_lv_nmos w=40u l=0.13u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u $ matches xm1

* auxiliary pair from the stage two back
xm3 outp auxp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ 1/5 of the main pair, more stops start-up
xm4 outn auxn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ matches xm3

* cross-coupled load
xm5 outp outn vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ regenerates the edge, small enough to let go
xm6 outn outp vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xm5

* replica-tuned load
xm7 outp vbp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ keeps vbp above 0.4 v at the top band
xm8 outn vbp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ matches xm7

* tail
xm9 tail vbn vss vss sg13_lv_nmos w=96u l=1u ng=8 as=18.36p ad=18.36p ps=111.06u pd=111.06u $ 2x the vbn diode, l=1u so the tail holds its current as the tail node falls at the top band

cw_outp outp vss 5f $ wire
cw_outn outn vss 5f $ wire
cw_tail tail vss 5f $ wire
.ends vco_cell
