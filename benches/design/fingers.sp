fingers  Copies of the pbias diode in two finger widths
* =============================================================================
* fingers.sp  pbias copies of 5/1 and 10/1 fingers against their diode
* =============================================================================

vsupply  supply  0  {vdd}
vcopy    copy    0  0.9

* -----------------------------------------------------------------------------
* Diode of eight 5/1 fingers, as first drawn
* -----------------------------------------------------------------------------
iold      old     0       10u
xold_1    old     old     supply  supply  sky130_fd_pr__pfet_01v8  w=5   l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xold_2    old     old     supply  supply  sky130_fd_pr__pfet_01v8  w=5   l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xold_3    old     old     supply  supply  sky130_fd_pr__pfet_01v8  w=5   l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xold_4    old     old     supply  supply  sky130_fd_pr__pfet_01v8  w=5   l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xold_5    old     old     supply  supply  sky130_fd_pr__pfet_01v8  w=5   l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xold_6    old     old     supply  supply  sky130_fd_pr__pfet_01v8  w=5   l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xold_7    old     old     supply  supply  sky130_fd_pr__pfet_01v8  w=5   l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xold_8    old     old     supply  supply  sky130_fd_pr__pfet_01v8  w=5   l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58

* its copies, each 40/1 in all
vwide     copy    wide    0
xwide     wide    old     supply  supply  sky130_fd_pr__pfet_01v8  w=40  l=1  ad=11.6  as=11.6  pd=80.58  ps=80.58
vmixed    copy    mixed   0
xmixed_1  mixed   old     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xmixed_2  mixed   old     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xmixed_3  mixed   old     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xmixed_4  mixed   old     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58

* -----------------------------------------------------------------------------
* Diode of four 10/1 fingers, as drawn now
* -----------------------------------------------------------------------------
inew      new     0       10u
xnew_1    new     new     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xnew_2    new     new     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xnew_3    new     new     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xnew_4    new     new     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58

vsame     copy    same    0
xsame_1   same    new     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xsame_2   same    new     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xsame_3   same    new     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xsame_4   same    new     supply  supply  sky130_fd_pr__pfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58

.control
op
let old_wide_ua = -i(vwide) * 1e6
let old_mixed_ua = -i(vmixed) * 1e6
let new_same_ua = -i(vsame) * 1e6
print old_wide_ua old_mixed_ua new_same_ua
.endc
.end
