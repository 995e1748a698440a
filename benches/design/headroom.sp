headroom  Operating points of the core with out held at vhold
* =============================================================================
* headroom.sp  Node voltages of the folded cascode after a supply ramp
* =============================================================================
.include ../../cells/navarch_buffer.spice
.include ../lib/fixture.spice

* A transient from a ramped supply, because a failed operating point would
* leave the self-biased reference in whatever state it fell into.
.param ramp=10u stop=40u

vdd    vdd  0  dc {vdd}  pwl(0 0 {ramp} {vdd})
vss    vss  0  0
ven    en   0  dc {vdd}  pwl(0 0 {ramp} {vdd})
vt5    t5   0  dc {vdd}  pwl(0 0 {ramp} {vdd})
vt4    t4   0  0
vt3    t3   0  0
vt2    t2   0  0
vt1    t1   0  0
vt0    t0   0  0

vsource  source  0  {vhold/10}
rsource  source  inp  1k

xdut     vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                      sampler

.control
tran 20n 40u 0 100n uic
meas tran out_v      find v(out)                   at=39u
meas tran o1_v       find v(xdut.xamp.o1)          at=39u
meas tran fold_p_v   find v(xdut.xamp.fold_p)      at=39u
meas tran fold_m_v   find v(xdut.xamp.fold_m)      at=39u
meas tran mir_v      find v(xdut.xamp.xcore.mir)   at=39u
meas tran tail_v     find v(xdut.xamp.xcore.tail)  at=39u
meas tran supply_v   find v(vdd)                   at=39u
let tail_vsd = v(vdd) - v(xdut.xamp.xcore.tail)
let mirror_vsd = v(vdd) - v(xdut.xamp.xcore.pmir1)
meas tran tail_vsd_v   find tail_vsd    at=39u
meas tran mirror_vsd_v find mirror_vsd  at=39u
.endc
.end
