* =============================================================================
* outstage.spice  Common-source output stage and feedback divider
* =============================================================================

.subckt outstage vdd vss o1 pbias out fb

* -----------------------------------------------------------------------------
* Common source and load
* -----------------------------------------------------------------------------
* Shared diffusions: the drive is one row of eight fingers with out on the
* four inner stripes, and each load row of twenty has out on its ten odd
* stripes, so every drain is half of a 10 x 0.29 um stripe (ad 1.45, pd
* half of the stripe's 20.58 um perimeter).  Sources are shared the same
* way except at the two ends of a row, which keep a whole stripe.
xdrive_1      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58   $ 200 uA, V_GS 0.65 to 0.76 V
xdrive_2      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xdrive_3      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xdrive_4      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xdrive_5      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xdrive_6      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xdrive_7      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xdrive_8      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58

xload_1       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58   $ 80 pbias fingers in four rows of 20, 200 uA
xload_2       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_3       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_4       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_5       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_6       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_7       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_8       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_9       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_10      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_11      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_12      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_13      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_14      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_15      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_16      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_17      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_18      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_19      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_20      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58
xload_21      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58
xload_22      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_23      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_24      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_25      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_26      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_27      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_28      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_29      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_30      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_31      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_32      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_33      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_34      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_35      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_36      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_37      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_38      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_39      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_40      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58
xload_41      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58
xload_42      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_43      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_44      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_45      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_46      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_47      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_48      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_49      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_50      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_51      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_52      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_53      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_54      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_55      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_56      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_57      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_58      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_59      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_60      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58
xload_61      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58
xload_62      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_63      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_64      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_65      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_66      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_67      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_68      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_69      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_70      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_71      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_72      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_73      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_74      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_75      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_76      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_77      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_78      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_79      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
xload_80      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=1.45   as=2.9    pd=10.29  ps=20.58

* -----------------------------------------------------------------------------
* Miller compensation
* -----------------------------------------------------------------------------
xnull         o1        miller    vss             sky130_fd_pr__res_high_po  w=1.41  l=7.5    $ 2 kohm, at least 4/gm2
xmiller_1     miller    out                       sky130_fd_pr__cap_mim_m3_1 w=18    l=18     $ 2.6 pF in four units, as the generator draws at most 30 um a side
xmiller_2     miller    out                       sky130_fd_pr__cap_mim_m3_1 w=18    l=18
xmiller_3     miller    out                       sky130_fd_pr__cap_mim_m3_1 w=18    l=18
xmiller_4     miller    out                       sky130_fd_pr__cap_mim_m3_1 w=18    l=18

* -----------------------------------------------------------------------------
* Feedback divider, 90k over 10k
* -----------------------------------------------------------------------------
* Thirteen units in one row, T T T T B B T B B T T T T, with a dummy at each
* end.  The bottom part is two series pairs in parallel at the row's centre,
* so both parts have their centroid on the centre unit and a linear gradient
* moves the ratio only at second order.
xdiv_1        out       tap1      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5   $ 10 kohm unit, wide for matching
xdiv_2        tap1      tap2      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_3        tap2      tap3      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_4        tap3      tap4      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_5        tap4      tap5      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_6        tap5      tap6      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_7        tap6      tap7      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_8        tap7      tap8      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_9        tap8      fb        vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_b1       fb        mid_a     vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_b2       mid_a     vss       vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_b3       fb        mid_b     vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_b4       mid_b     vss       vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5

xdiv_dummy_1  vss       vss       vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5   $ row end, tied off
xdiv_dummy_2  vss       vss       vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5

.ends outstage
