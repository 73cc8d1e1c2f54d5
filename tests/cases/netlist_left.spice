* one cell of the two-top rule case
.subckt LEFT a b
r1 a b 1k
.ends LEFT
