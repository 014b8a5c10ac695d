.subckt cell a b
xm1 a b b b sg13_lv_nmos w=1u l=1u
.ends cell
.subckt top a b
x1 a b cell
.ends top
.subckt cell a b
xm1   a b b b  sg13_lv_nmos w=1u  l=1u $ the same cell again
.ends cell
