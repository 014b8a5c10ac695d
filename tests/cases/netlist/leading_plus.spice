* a continuation with nothing before it
+ w=1u
.subckt cell a b
xm1 a b b b sg13_lv_nmos w=1u l=1u
.ends cell
