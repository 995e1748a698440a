* =============================================================================
* routes_none.spice  No route loads, for the macro extracted whole
* =============================================================================

* The macro's own extraction holds every route between its blocks.
.subckt routes vss inp inm fb out o1 pbias fold_p fold_m ibias_n ibias_p
.ends routes
