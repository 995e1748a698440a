* =============================================================================
* navarch_buffer.spice  Amplifier top level and the macro
* =============================================================================

* -----------------------------------------------------------------------------
* Amplifier with the loop open at fb and inm
* -----------------------------------------------------------------------------
.subckt navarch_amp vdd vss inp inm fb out en t5 t4 t3 t2 t1 t0

xref   vdd vss ibias_n ibias_p                                ref
xcore  vdd vss inp inm ibias_n ibias_p o1 fold_p fold_m pbias core
xout   vdd vss o1 pbias out fb                                outstage
xdac   vdd vss pbias fold_p fold_m en t5 t4 t3 t2 t1 t0        trimdac

* estimated wire loads
* Every net below runs between blocks or from a pin to a block. Each
* block's extraction holds its own wiring and none of these routes, so each
* keeps its estimate until the blocks are placed together: a guess of track
* length times about 0.1 fF/um on metal 2, rounded up.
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

.ends navarch_amp

* -----------------------------------------------------------------------------
* Macro: gain of 10 with the divider tap on the inverting input
* -----------------------------------------------------------------------------
.subckt navarch_buffer vdd vss inp out en t5 t4 t3 t2 t1 t0
xamp   vdd vss inp fb fb out en t5 t4 t3 t2 t1 t0   navarch_amp
.ends navarch_buffer
