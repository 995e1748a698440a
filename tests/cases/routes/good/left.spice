* Block left, its pin a at 1.5 fF
.subckt left vdd vss a
C0 a vss 1e-15
C1 a vdd 0.5e-15
.ends
