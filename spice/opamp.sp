.subckt opamp inp inn out nbias vdd vss

* tail
xmt common nbias vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u $ 8x the nbias device's 2u unit, 80 ua for a 45 mhz swing loop

* input pair
xm1 mirror inp common vss sg13_lv_nmos w=32u l=1u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u $ long and wide, its flicker reaches every stage through vbp
xm2 out inn common vss sg13_lv_nmos w=32u l=1u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u $ matches xm1

* mirror load
xp1 mirror mirror vdd vdd sg13_lv_pmos w=12u l=0.6u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ short enough that the mirror pole sits above 200 mhz
xp2 out mirror vdd vdd sg13_lv_pmos w=12u l=0.6u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ matches xp1
.ends opamp
