settle_range  Output step from vfrom to vto and back into the sampling gate
* =============================================================================
* settle_range.sp  Output step from vfrom to vto and back
* =============================================================================
.include ../../cells/navarch_buffer.spice
.include ../lib/fixture.spice

* Each level is held for 6 us. Near mid-scale at ss_cold the hold capacitor
* follows out through the weak gate with a time constant of about 0.3 us, and
* a shorter phase would leave its settled level, averaged at the end, biased.
.param edge=5n step_at=0.5u back_at=6.5u stop=12.5u
.csparam step_at = {step_at}
.csparam run_to = {stop+1.5n}
.csparam back_at = {back_at}
.csparam stop = {stop}
.csparam vfrom = {vfrom}
.csparam vto = {vto}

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

* input through 1 kohm with 5 ns edges
vsource  source  0  pwl(0 {vfrom/10} {step_at} {vfrom/10} {step_at+edge} {vto/10} {back_at} {vto/10} {back_at+edge} {vfrom/10})
rsource  source  inp  1k

xdut     vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                      sampler

.options reltol=1e-4
.control
save v(inp) v(out) v(hold)
* With the four blocks extracted ngspice aborted some runs on their very
* last step (timestep too small on vt0, at tt and ff_cold from 1.3 V) when
* the run ended on a multiple of the 2 ns step limit, at stop and at 10 ns
* and 100 ns past it. The run ends 1.5 ns past stop, off that grid, and the
* post judges up to stop alone.
tran 0.5n $&run_to 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle_range.txt v(inp) v(out) v(hold)
echo "step_at $&step_at" > settle_range.params
echo "back_at $&back_at" >> settle_range.params
echo "stop $&stop" >> settle_range.params
echo "vfrom $&vfrom" >> settle_range.params
echo "vto $&vto" >> settle_range.params
.endc
.end
