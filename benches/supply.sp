supply  Idle supply current
* =============================================================================
* supply.sp  Supply current averaged over a settled transient
* =============================================================================
.include ../cells/navarch_buffer.spice
.include lib/fixture.spice

* Ramped from 0 V so that the reference has to start by itself; a failed
* operating point could otherwise leave it off and read low.
.param ramp=10u from=40u stop=60u
.csparam from = {from}
.csparam stop = {stop}

vdd    vdd  0  dc {vdd}  pwl(0 0 {ramp} {vdd})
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
save v(out) i(vdd)
echo "from $&from" > supply.params
echo "stop $&stop" >> supply.params
tran 10n $&stop 0 50n uic
let supply_amps = -i(vdd)
wrdata supply.txt v(out) supply_amps
.endc
.end
