* Subcircuit whose ports run onto a continuation line
.subckt other a b
.ends other
.subckt navarch_buffer vdd vss inp
+ out en
.ends navarch_buffer
