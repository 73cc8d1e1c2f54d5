* a cell that no rule case draws
.subckt NOCELL a b
r1 a b 1k
.ends NOCELL
