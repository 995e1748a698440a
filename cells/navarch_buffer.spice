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

* The routes between the blocks are loaded by the benches
* (benches/lib/routes.spice), because LVS refuses plain capacitors here.
.ends navarch_amp

* -----------------------------------------------------------------------------
* Macro: gain of 10 with the divider tap on the inverting input
* -----------------------------------------------------------------------------
.subckt navarch_buffer vdd vss inp out en t5 t4 t3 t2 t1 t0
xamp   vdd vss inp fb fb out en t5 t4 t3 t2 t1 t0   navarch_amp
.ends navarch_buffer
