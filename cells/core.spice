* =============================================================================
* core.spice  DCC input pair with folded cascode
* =============================================================================

.subckt core vdd vss inp inm ibias_n ibias_p o1 fold_p fold_m pbias

* -----------------------------------------------------------------------------
* Reference terminations and pbias
* -----------------------------------------------------------------------------
xbias_n_1     ibias_n   ibias_n   vss       vss   sky130_fd_pr__nfet_01v8  w=5     l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58   $ ibias_n diode, 10 uA
xbias_n_2     ibias_n   ibias_n   vss       vss   sky130_fd_pr__nfet_01v8  w=5     l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58
xbias_p_1     ibias_p   ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ ibias_p diode, 10 uA
xbias_p_2     ibias_p   ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xbias_p_3     ibias_p   ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xbias_p_4     ibias_p   ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xpgen_n_1     pbias     ibias_n   vss       vss   sky130_fd_pr__nfet_01v8  w=5     l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58   $ copy of ibias_n
xpgen_n_2     pbias     ibias_n   vss       vss   sky130_fd_pr__nfet_01v8  w=5     l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58
xpgen_p_1     pbias     pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 0.25 uA/um at L = 1, the pbias finger
xpgen_p_2     pbias     pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xpgen_p_3     pbias     pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xpgen_p_4     pbias     pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58

* -----------------------------------------------------------------------------
* Sink and cascode bias
* -----------------------------------------------------------------------------
* The sinks are long for matching, so they get a diode of their own length
* instead of a copy of the L = 1 ibias_n diode.
xsgen_p_1     sink_gate ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 10 uA from ibias_p
xsgen_p_2     sink_gate ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xsgen_p_3     sink_gate ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xsgen_p_4     sink_gate ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xsgen_n_1     sink_gate sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58   $ two sink fingers, 1/12 of a sink
xsgen_n_2     sink_gate sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58

xngen_p_1     ncas_gate ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 10 uA from ibias_p
xngen_p_2     ncas_gate ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xngen_p_3     ncas_gate ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xngen_p_4     ncas_gate ibias_p   vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58

xngen_top     ncas_gate ncas_gate ncas_foot vss   sky130_fd_pr__nfet_01v8  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ cascode current density
xngen_foot    ncas_foot ncas_gate vss       vss   sky130_fd_pr__nfet_01v8  w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ triode, folds at 0.16 to 0.23 V

* At ss_cold pcas_gate sits only about 0.14 V above vss, so the feed device is
* close to triode there. The mirror stays saturated because the head device
* then takes less V_SD.
xpgen_feed_1  pcas_gate ibias_n   vss       vss   sky130_fd_pr__nfet_01v8  w=5     l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58   $ copy of ibias_n
xpgen_feed_2  pcas_gate ibias_n   vss       vss   sky130_fd_pr__nfet_01v8  w=5     l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58

xpgen_head    pcas_head pcas_gate vdd       vdd   sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58    $ triode, mirror V_SD 0.22 to 0.33 V
xpgen_bot     pcas_gate pcas_gate pcas_head vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ cascode current density

* -----------------------------------------------------------------------------
* Tail source
* -----------------------------------------------------------------------------
xtail_1       tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 40 pbias fingers, 100 uA
xtail_2       tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_3       tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_4       tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_5       tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_6       tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_7       tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_8       tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_9       tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_10      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_11      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_12      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_13      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_14      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_15      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_16      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_17      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_18      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_19      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_20      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_21      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_22      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_23      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_24      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_25      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_26      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_27      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_28      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_29      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_30      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_31      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_32      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_33      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_34      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_35      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_36      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_37      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_38      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_39      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail_40      tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58

* -----------------------------------------------------------------------------
* DCC input pair (A = inp on fold_p, B = inm on fold_m)
* -----------------------------------------------------------------------------
* row 1  ABAB
xpair_r1c1    fold_p    inp       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58   $ 8 fingers a side, well on tail
xpair_r1c2    fold_m    inm       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r1c3    fold_p    inp       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r1c4    fold_m    inm       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
* row 2  BABA
xpair_r2c1    fold_m    inm       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r2c2    fold_p    inp       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r2c3    fold_m    inm       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r2c4    fold_p    inp       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
* row 3  ABAB
xpair_r3c1    fold_p    inp       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r3c2    fold_m    inm       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r3c3    fold_p    inp       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r3c4    fold_m    inm       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
* row 4  BABA
xpair_r4c1    fold_m    inm       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r4c2    fold_p    inp       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r4c3    fold_m    inm       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_r4c4    fold_p    inp       tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58

* -----------------------------------------------------------------------------
* Dummy ring, rows 0 and 5 and columns 0 and 5
* -----------------------------------------------------------------------------
xdummy_r0c0   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58   $ pair finger, tied off on tail
xdummy_r0c1   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r0c2   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r0c3   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r0c4   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r0c5   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r1c0   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r1c5   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r2c0   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r2c5   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r3c0   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r3c5   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r4c0   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r4c5   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r5c0   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r5c1   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r5c2   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r5c3   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r5c4   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xdummy_r5c5   tail      tail      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58

* -----------------------------------------------------------------------------
* Folding sinks
* -----------------------------------------------------------------------------
xsink_p_1     fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58   $ 120 uA a side, area for matching
xsink_p_2     fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_3     fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_4     fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_5     fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_6     fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_7     fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_8     fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_9     fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_10    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_11    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_12    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_13    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_14    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_15    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_16    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_17    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_18    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_19    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_20    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_21    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_22    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_23    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_p_24    fold_p    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58

xsink_m_1     fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_2     fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_3     fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_4     fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_5     fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_6     fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_7     fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_8     fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_9     fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_10    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_11    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_12    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_13    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_14    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_15    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_16    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_17    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_18    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_19    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_20    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_21    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_22    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_23    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
xsink_m_24    fold_m    sink_gate vss       vss   sky130_fd_pr__nfet_01v8  w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58

* -----------------------------------------------------------------------------
* NMOS cascodes
* -----------------------------------------------------------------------------
xncas_p_1     o1        ncas_gate fold_p    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58   $ 64 uA a side, short for the fold pole
xncas_p_2     o1        ncas_gate fold_p    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_p_3     o1        ncas_gate fold_p    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_p_4     o1        ncas_gate fold_p    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_p_5     o1        ncas_gate fold_p    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_p_6     o1        ncas_gate fold_p    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_p_7     o1        ncas_gate fold_p    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_p_8     o1        ncas_gate fold_p    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58

xncas_m_1     mir       ncas_gate fold_m    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_m_2     mir       ncas_gate fold_m    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_m_3     mir       ncas_gate fold_m    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_m_4     mir       ncas_gate fold_m    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_m_5     mir       ncas_gate fold_m    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_m_6     mir       ncas_gate fold_m    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_m_7     mir       ncas_gate fold_m    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xncas_m_8     mir       ncas_gate fold_m    vss   sky130_fd_pr__nfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58

* -----------------------------------------------------------------------------
* Wide-swing PMOS cascode mirror
* -----------------------------------------------------------------------------
xmir1_1       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ W/L 50 a side, small gate for speed, L = 2 for matching
xmir1_2       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_3       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_4       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_5       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_6       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_7       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_8       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_9       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_10      pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58

xmir2_1       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_2       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_3       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_4       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_5       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_6       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_7       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_8       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_9       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_10      pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58

xpcas1_1      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58   $ short and wide for low V_DSAT
xpcas1_2      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_3      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_4      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_5      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_6      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_7      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_8      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58

xpcas2_1      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_2      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_3      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_4      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_5      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_6      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_7      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_8      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58

* -----------------------------------------------------------------------------
* Fold capacitors
* -----------------------------------------------------------------------------
* The split strike lifts both folds at once and cuts off both NMOS cascodes.
* About 2 pF on each fold, top plate on the fold, keeps them on for most of
* the charge. Two units a side fill the core's top corners, mirrored.
xfold_cap_p_1 fold_p    vss                       sky130_fd_pr__cap_mim_m3_1 w=27.4  l=23.6     $ 1.94 pF a side, as much as the corners hold
xfold_cap_p_2 fold_p    vss                       sky130_fd_pr__cap_mim_m3_1 w=22.5  l=12.95    $ the shorter unit beside it, as much as the rest of the corner holds
xfold_cap_m_1 fold_m    vss                       sky130_fd_pr__cap_mim_m3_1 w=27.4  l=23.6     $ the same units on fold_m, so the folds stay matched
xfold_cap_m_2 fold_m    vss                       sky130_fd_pr__cap_mim_m3_1 w=22.5  l=12.95

* With the folds held by their capacitors, noise on ncas_gate reaches o1
* above about 1 MHz, so the cascodes' gate line is bypassed to vss.
xncas_cap_1   vss       ncas_gate vss       vss   sky130_fd_pr__nfet_01v8  w=12    l=4    ad=3.48   as=3.48   pd=24.58  ps=24.58   $ 2 pF of gate held the noise as well as 5 pF of MIM (note DCC split strike, attempt 4); 12/4 fingers fit above the bias cell
xncas_cap_2   vss       ncas_gate vss       vss   sky130_fd_pr__nfet_01v8  w=12    l=4    ad=3.48   as=3.48   pd=24.58  ps=24.58
xncas_cap_3   vss       ncas_gate vss       vss   sky130_fd_pr__nfet_01v8  w=12    l=4    ad=3.48   as=3.48   pd=24.58  ps=24.58
xncas_cap_4   vss       ncas_gate vss       vss   sky130_fd_pr__nfet_01v8  w=12    l=4    ad=3.48   as=3.48   pd=24.58  ps=24.58
xncas_cap_5   vss       ncas_gate vss       vss   sky130_fd_pr__nfet_01v8  w=12    l=4    ad=3.48   as=3.48   pd=24.58  ps=24.58

.ends core
