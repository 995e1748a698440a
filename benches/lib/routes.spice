* =============================================================================
* routes.spice  Loads of the routes between the four blocks
* =============================================================================

* Each block's extraction holds its own wiring and none of the routes that
* join the blocks, so the benches attach these by hierarchical net name.
* A guess of track length times about 0.1 fF/um on metal 2, rounded up.
.subckt routes vss inp inm fb out o1 pbias fold_p fold_m ibias_n ibias_p
cw_ibias_n   ibias_n  vss  10f
cw_ibias_p   ibias_p  vss  10f
cw_pbias     pbias    vss  30f
cw_fold_p    fold_p   vss  15f
cw_fold_m    fold_m   vss  15f
cw_o1        o1       vss  20f
cw_out       out      vss  30f
cw_fb        fb       vss  10f
cw_inm       inm      vss  10f
cw_inp       inp      vss  10f
.ends routes
