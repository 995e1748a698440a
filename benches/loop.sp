loop  Loop gain of the gain-of-10 loop by Tian's method
* =============================================================================
* loop.sp  Loop broken between fb and inm, output held at vhold
* =============================================================================
.include ../cells/navarch_buffer.spice
* The blocks that a configuration does not list are simulated from these
* schematics; signoff replaces the listed ones with its own netlists.
.include ../cells/ref.spice
.include ../cells/core.spice
.include ../cells/outstage.spice
.include ../cells/trimdac.spice
.include lib/fixture.spice

vdd    vdd  0  {vdd}
vss    vss  0  0
ven    en   0  {vdd}
vt5    t5   0  {vdd}
vt4    t4   0  0
vt3    t3   0  0
vt2    t2   0  0
vt1    t1   0  0
vt0    t0   0  0

* input sets the output level through the closed DC loop
vsource  source  0  {vhold/10}
rsource  source  inp  1k

xdut     vdd vss inp inm fb out en t5 t4 t3 t2 t1 t0  navarch_amp
xroutes  vss inp inm fb out xdut.o1 xdut.pbias xdut.fold_p xdut.fold_m xdut.ibias_n xdut.ibias_p  routes
xsample  vdd vss out hold                             sampler

* loop break: series source from the divider tap to inm, current into inm
vbreak   inm  fb   dc 0  ac 0
ibreak   0    inm  dc 0  ac 0

* The first run's plot is dropped once written, so a failed second run
* cannot hand its currents to wrdata.
.control
set wr_singlescale
set wr_vecnames
op
let out_level = v(out)
echo "out $&out_level" > loop.params

alter @vbreak[acmag] = 1
alter @ibreak[acmag] = 0
ac dec 20 1 1g
wrdata loop_voltage.txt v(fb) v(inm)
destroy all

alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 20 1 1g
wrdata loop_current.txt i(vbreak)
.endc
.end
