* Block right, its pin b at 2 fF
.subckt right vdd vss b
C0 b vss 2e-15
.ends
