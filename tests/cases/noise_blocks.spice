* =============================================================================
* noise_blocks.spice  Four small blocks for the noise breakdown
* =============================================================================

.subckt ref vdd vss ibias_n ibias_p
xr1      rtop   vss     vss  sky130_fd_pr__res_high_po  w=1  l=55
xdummy   vss    vss     vss  sky130_fd_pr__res_high_po  w=1  l=55
xm1      ibias_n rtop   vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=1
.ends ref

.subckt core vdd vss inp inm ibias_n ibias_p o1 fold_p fold_m pbias
xsink    fold_p sink_gate vss   vss   sky130_fd_pr__nfet_01v8  w=20  l=4   $ sinks
xpair    fold_p inp       tail  tail  sky130_fd_pr__pfet_01v8  w=8.5 l=0.5
xmir     pmir1  mir       vdd   vdd   sky130_fd_pr__pfet_01v8  w=10  l=2
xncas    o1     ncas_gate fold_p vss  sky130_fd_pr__nfet_01v8
+ w=7 l=0.5
xtail    tail   pbias     vdd   vdd   sky130_fd_pr__pfet_01v8  w=10  l=1
.ends core

.subckt outstage vdd vss o1 pbias out fb
xdiv_1   out    fb      vss  sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_b1  fb     vss     vss  sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdummy   vss    vss     vss  sky130_fd_pr__res_high_po  w=1.41  l=42.5
xnull    o1     miller  vss  sky130_fd_pr__res_high_po  w=1.41  l=20
xcs      out    o1      vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=1
.ends outstage

.subckt trimdac vdd vss pbias fold_p fold_m en t5 t4 t3 t2 t1 t0
xu1      fold_p pbias   vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1
.ends trimdac
