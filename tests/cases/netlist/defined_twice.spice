.subckt cell a b
xm1 a b b b sg13_lv_nmos w=1u l=1u
.ends cell
.subckt cell a b
xm1 a b b b sg13_lv_nmos w=2u l=1u
.ends cell
