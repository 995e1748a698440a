settle_load  Output step 0.5 V to 1.3 V and back into cload behind the gate
* =============================================================================
* settle_load.sp  Settle bench's step with the hold capacitor at cload
* =============================================================================
.include ../../cells/navarch_buffer.spice
.include ../../cells/ref.spice
.include ../../cells/core.spice
.include ../../cells/outstage.spice
.include ../../cells/trimdac.spice

.param edge=5n rise_at=0.5u fall_at=3.5u stop=6.5u
.csparam rise_at = {rise_at}
.csparam fall_at = {fall_at}
.csparam stop = {stop}
.csparam cload = {cload}

* MIM side for cload at the typical corner
* The kit gives 2.0 fF/um^2 and 0.19 fF/um of edge, on a plate 0.025 um
* narrower than drawn. The side is solved from those, so that 2 pF comes out
* at 31.46 um against the fixture's 31.5 um (2.005 pF).
.param side = {0.025 + (sqrt(0.1444 + 2 * cload * 1e15) - 0.38) / 2}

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

* sampling gate of the fixture and the sized capacitor
* The meter's current gives the capacitor's charge, from which the post
* checks the capacitance that was simulated.
xgate_n  out  vdd  hold  vss  sky130_fd_pr__nfet_01v8  w=5   l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
xgate_p  out  vss  hold  vdd  sky130_fd_pr__pfet_01v8  w=15  l=0.15  ad=4.35  as=4.35  pd=30.58  ps=30.58
vmeter   hold plate  0
xhold    plate vss  sky130_fd_pr__cap_mim_m3_1  w={side}  l={side}

.options reltol=1e-4
.control
save v(inp) v(out) v(hold) i(vmeter)
tran 0.5n $&stop 0 2n
set wr_singlescale
set wr_vecnames
let charging = i(vmeter)
wrdata settle_load.txt v(inp) v(out) v(hold) charging
echo "rise_at $&rise_at" > settle_load.params
echo "fall_at $&fall_at" >> settle_load.params
echo "stop $&stop" >> settle_load.params
echo "cload $&cload" >> settle_load.params
.endc
.end
