* three nets with known wiring capacitance
.subckt block A B OUT VSS
X0 OUT A VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A VSS 1.5e-15
Cw1 a OUT 2.5e-15
Cw2 OUT VSS 10e-15
C3 B VSS 7e-15
.ends block
