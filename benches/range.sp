range  Closed-loop DC transfer across the output range
* =============================================================================
* range.sp  Output range of the gain-of-10 loop
* =============================================================================
.include ../cells/navarch_buffer.spice
* The blocks that a configuration does not list are simulated from these
* schematics; signoff replaces the listed ones with its own netlists.
.include ../cells/ref.spice
.include ../cells/core.spice
.include ../cells/outstage.spice
.include ../cells/trimdac.spice
.include lib/fixture.spice

* supply and trim code 32 with the trim enabled
vdd    vdd  0  {vdd}
vss    vss  0  0
ven    en   0  {vdd}
vt5    t5   0  {vdd}
vt4    t4   0  0
vt3    t3   0  0
vt2    t2   0  0
vt1    t1   0  0
vt0    t0   0  0

* input through 1 kohm, swept until out is held at the supply
.csparam top = {vdd / 10 + 5m}
vsource  source  0  dc 0.09
rsource  source  inp  1k

xdut     vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                      sampler

* The sweep starts from the reference's on state, because the zero-current
* state is a solution of the operating point too.
.nodeset v(xdut.xamp.xref.ngate)=0.6 v(xdut.xamp.xref.pgate)={vdd-1.1}

* The post compares gains to 0.1 % from output steps of 25 mV, so the
* operating points are solved to about a microvolt.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(out) v(xdut.xamp.xref.rtop)
* In the kit's compatibility mode (hsa) no point of this sweep converges
* from its neighbour, and each one is solved by gmin stepping in about 0.5 s.
* The input therefore steps by 2.5 mV. Steps of 0.25 mV took ten times as
* long at tt and moved both edges of the range by less than 3 mV.
dc vsource 5m $&top 2.5m
let reference = v(xdut.xamp.xref.rtop)
wrdata range.txt v(inp) v(out) reference
.endc
.end
