.subckt cell a b
xm1 w=1u l=1u
.ends cell
