.subckt vco_cell inp inn auxp auxn outp outn vbn vbf vbp vdd vss

* main pair
xm1 outp inp tail vss sg13_lv_nmos w=160u l=0.13u ng=16 as=28.9p ad=28.9p ps=175.8u pd=175.8u $ min length, wide for gain at the crossing, sized with the tails for the thermal noise
xm2 outn inn tail vss sg13_lv_nmos w=160u l=0.13u ng=16 as=28.9p ad=28.9p ps=175.8u pd=175.8u $ matches xm1

* auxiliary pair from the stage two back
xm3 outp auxp tail vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ 1/5 of the main pair, more stops start-up
xm4 outn auxn tail vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ matches xm3

* cross-coupled load
xm5 outp outn vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ regenerates the edge, small enough to let go
xm6 outn outp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ matches xm5

* replica-tuned load
xm7 outp vbp vdd vdd sg13_lv_pmos w=128u l=0.52u ng=16 as=23.12p ad=23.12p ps=141.8u pd=141.8u $ twice the short length, the load's flicker reaches every stage through the replica
xm8 outn vbp vdd vdd sg13_lv_pmos w=128u l=0.52u ng=16 as=23.12p ad=23.12p ps=141.8u pd=141.8u $ matches xm7

* tails
xm9 tail vbn vss vss sg13_lv_nmos w=768u l=2u ng=64 as=132.6p ad=132.6p ps=802.1u pd=802.1u $ band current, 2x its diode, l=2u for its flicker, which every stage sees through the replica
xm10 tail vbf vss vss sg13_lv_nmos w=48u l=0.26u ng=8 as=9.18p ad=9.18p ps=57.06u pd=57.06u $ fine current, 2x its diode, short so the fine line stays fast
.ends vco_cell
