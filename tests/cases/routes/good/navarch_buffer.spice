* Macro of two blocks joined by net join, with a route on top
.subckt navarch_buffer vdd vss join
M0 join vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 join vss 5e-15
C1 join vdd 1e-15
C2 vdd vss 2e-14
C3 inner_a vss 1e-15
.ends
