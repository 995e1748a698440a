startup  Reference start-up on a supply ramped from 0 V
* =============================================================================
* startup.sp  Supply ramp of tramp seconds, every node from 0 V
* =============================================================================
.include ../cells/navarch_buffer.spice
* The blocks that a configuration does not list are simulated from these
* schematics; signoff replaces the listed ones with its own netlists.
.include ../cells/ref.spice
.include ../cells/core.spice
.include ../cells/outstage.spice
.include ../cells/trimdac.spice
.include lib/fixture.spice

.param stop={tramp+100u}
.csparam tramp = {tramp}
.csparam stop = {stop}

* the digital pins ride on the supply
vdd    vdd  0  dc {vdd}  pwl(0 0 {tramp} {vdd})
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

* Replica of the reference resistor (four 1/55 units in series, rbot on
* vss), biased near its working voltage, for its value at this corner.
vreplica  replica   0         0.08
xreplica1 replica   replica1  0  sky130_fd_pr__res_high_po  w=1  l=55
xreplica2 replica1  replica2  0  sky130_fd_pr__res_high_po  w=1  l=55
xreplica3 replica2  replica3  0  sky130_fd_pr__res_high_po  w=1  l=55
xreplica4 replica3  0         0  sky130_fd_pr__res_high_po  w=1  l=55

* The reference's output is 0.5 I + 2 V_GS/R, I read across the reference
* resistor (rtop) and V_GS/R across the 1 Mohm resistor (ctat, to vss). Each
* part is judged against its own 1 % band, which bounds the output to 1 %.

* The core's bias is judged on pbias and sink_gate against the same
* operating point. pbias is read as its drive below vdd, because it follows
* the supply up the 1 ms ramp.

* The target operating point starts from the reference's on state, because
* with the start-up broken the zero-current state is a solution too.
.nodeset v(xdut.xamp.xref.ngate)=0.6 v(xdut.xamp.xref.pgate)={vdd-1.1}

.control
set wr_singlescale
set wr_vecnames

* target: the reference on at the final supply
op
let target = v(xdut.xamp.xref.rtop)
let target_ctat = v(xdut.xamp.xref.ctat)
let target_pbias = v(vdd) - v(xdut.xamp.pbias)
let target_sink = v(xdut.xamp.xcore.sink_gate)
let replica_amps = -i(vreplica)
echo "target $&target" > startup.params
echo "target_ctat $&target_ctat" >> startup.params
echo "target_pbias $&target_pbias" >> startup.params
echo "target_sink $&target_sink" >> startup.params
echo "replica_amps $&replica_amps" >> startup.params
echo "replica_volts 0.08" >> startup.params
echo "tramp $&tramp" >> startup.params

save v(vdd) v(xdut.xamp.xref.rtop) v(xdut.xamp.xref.ctat) v(xdut.xamp.pbias) v(xdut.xamp.xcore.sink_gate)
let step_max = stop / 2000
tran 10n $&stop 0 $&step_max uic
let reference = v(xdut.xamp.xref.rtop)
let ctat = v(xdut.xamp.xref.ctat)
let pbias = v(vdd) - v(xdut.xamp.pbias)
let sink_gate = v(xdut.xamp.xcore.sink_gate)
wrdata startup.txt v(vdd) reference ctat pbias sink_gate
.endc
.end
