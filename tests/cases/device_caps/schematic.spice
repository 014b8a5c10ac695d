* pair and load as drawn
.subckt pair d g s b
xm1 d g s b sg13_lv_nmos w=10u l=0.13u ng=4 as=4p ad=4p ps=14u pd=14u $ four fingers
.ends
.subckt load d g s b
xm1 d g s b sg13_lv_pmos w=4u l=0.13u
.ends
.subckt mixed d g s b
xm1 d g s b sg13_lv_nmos w=4u l=0.13u
xm2 d g s b sg13_lv_pmos w=4u l=0.13u
.ends
