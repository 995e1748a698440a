settle  Closed-loop step response into the sampling gate
* =============================================================================
* settle.sp  Output step 0.5 V to 1.3 V and back
* =============================================================================
.include ../cells/navarch_buffer.spice
* The blocks that a configuration does not list are simulated from these
* schematics; signoff replaces the listed ones with its own netlists.
.include ../cells/ref.spice
.include ../cells/core.spice
.include ../cells/outstage.spice
.include ../cells/trimdac.spice
.include lib/fixture.spice

.param edge=5n rise_at=0.5u fall_at=3.5u stop=6.5u
.csparam rise_at = {rise_at}
.csparam fall_at = {fall_at}
.csparam stop = {stop}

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
vsource  source  0  pwl(0 0.05 {rise_at} 0.05 {rise_at+edge} 0.13 {fall_at} 0.13 {fall_at+edge} 0.05)
rsource  source  inp  1k

xdut     vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                      sampler

.options reltol=1e-4
.control
save v(inp) v(out) v(hold)
tran 0.5n $&stop 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(inp) v(out) v(hold)
echo "rise_at $&rise_at" > settle.params
echo "fall_at $&fall_at" >> settle.params
echo "stop $&stop" >> settle.params
.endc
.end
