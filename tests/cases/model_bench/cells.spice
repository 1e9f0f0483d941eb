.subckt cell a b
R1 a b 1k
.ends cell
