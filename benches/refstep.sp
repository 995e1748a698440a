refstep  Reference current after a 0.1 V supply step
* =============================================================================
* refstep.sp  Supply step of 0.1 V in 1 ns, and back
* =============================================================================
.include ../cells/navarch_buffer.spice
.include lib/fixture.spice

* The step goes towards the middle of the supply range, so that it stays
* inside it at every corner.
.param step={vdd < 1.8 ? 0.1 : -0.1}
.param ramp=10u first=40u second=80u stop=120u edge=1n
.csparam first = {first}
.csparam second = {second}
.csparam stop = {stop}

vdd    vdd  0  dc {vdd}  pwl(0 0 {ramp} {vdd} {first} {vdd} {first+edge} {vdd+step} {second} {vdd+step} {second+edge} {vdd})
vss    vss  0  0
rt4    t4   vss  1k
rt3    t3   vss  1k
rt2    t2   vss  1k
rt1    t1   vss  1k
rt0    t0   vss  1k

vsource  source  0  0.09
rsource  source  inp  1k

xdut     vdd vss inp out vdd vdd t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                        sampler

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.xamp.xref.rtop) v(xdut.xamp.xref.ctat)
echo "first $&first" > refstep.params
echo "second $&second" >> refstep.params
echo "stop $&stop" >> refstep.params
tran 1n $&stop 0 20n uic
let reference = v(xdut.xamp.xref.rtop)
let ctat = v(xdut.xamp.xref.ctat)
wrdata refstep.txt v(vdd) reference ctat
.endc
.end
