* A capacitor line cut short
.subckt navarch_buffer vdd vss join
C0 join vss
.ends
