* =============================================================================
* outstage.spice  Common-source output stage and feedback divider
* =============================================================================

.subckt outstage vdd vss o1 pbias out fb

* -----------------------------------------------------------------------------
* Common source and load
* -----------------------------------------------------------------------------
xdrive_1      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 200 uA, V_GS 0.65 to 0.76 V
xdrive_2      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xdrive_3      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xdrive_4      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xdrive_5      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xdrive_6      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xdrive_7      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xdrive_8      out       o1        vss       vss   sky130_fd_pr__nfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58

xload_1       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 80 pbias fingers, 200 uA
xload_2       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_3       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_4       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_5       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_6       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_7       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_8       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_9       out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_10      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_11      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_12      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_13      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_14      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_15      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_16      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_17      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_18      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_19      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_20      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_21      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_22      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_23      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_24      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_25      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_26      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_27      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_28      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_29      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_30      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_31      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_32      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_33      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_34      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_35      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_36      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_37      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_38      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_39      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_40      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_41      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_42      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_43      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_44      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_45      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_46      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_47      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_48      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_49      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_50      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_51      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_52      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_53      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_54      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_55      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_56      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_57      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_58      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_59      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_60      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_61      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_62      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_63      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_64      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_65      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_66      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_67      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_68      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_69      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_70      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_71      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_72      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_73      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_74      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_75      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_76      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_77      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_78      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_79      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xload_80      out       pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58

* -----------------------------------------------------------------------------
* Miller compensation
* -----------------------------------------------------------------------------
xnull         o1        miller    vss             sky130_fd_pr__res_high_po  w=1.41  l=7.5    $ 2 kohm, at least 4/gm2
xmiller       miller    out                       sky130_fd_pr__cap_mim_m3_1 w=36    l=36     $ 2.6 pF, crossover 2.7 MHz at ss_hot

* -----------------------------------------------------------------------------
* Feedback divider, 90k over 10k
* -----------------------------------------------------------------------------
xdiv_1        out       tap1      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5   $ 10 kohm unit, wide for matching
xdiv_2        tap1      tap2      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_3        tap2      tap3      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_4        tap3      tap4      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_5        tap4      tap5      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_6        tap5      tap6      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_7        tap6      tap7      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_8        tap7      tap8      vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_9        tap8      fb        vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5
xdiv_10       fb        vss       vss             sky130_fd_pr__res_high_po  w=1.41  l=42.5

.ends outstage
