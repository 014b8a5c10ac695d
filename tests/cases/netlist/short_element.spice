.subckt cell a b
r1 a b
.ends cell
