.subckt opamp inp inn out nbias vdd vss

* tail
xmt common nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u $ 2x the nbias device, 20 ua

* input pair
xm1 mirror inp common vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ weak inversion, low offset
xm2 out inn common vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ matches xm1

* mirror load
xp1 mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for output resistance
xp2 out mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xp1

cw_common common vss 5f $ wire
cw_mirror mirror vss 5f $ wire
cw_out out vss 5f $ wire
.ends opamp
