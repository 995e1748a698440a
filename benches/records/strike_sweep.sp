strike_sweep  Strike charge from 14.1 fC to 538.2 fC on three drains
* =============================================================================
* strike_sweep.sp  Six charges on each of three drains, output held at vhold
* =============================================================================
.include ../../cells/navarch_buffer.spice
.include ../lib/fixture.spice
.include ../lib/pulse.spice

* Double exponential of fall time tfall, rise 1.9 ns with the 9 ns fall and
* 10 ps with the 200 ps fall. The rise is picked by sgn and not by a ternary,
* which ngspice 45 can mis-evaluate after alterparam.
.param charge=201.8f strike_at=1u stop=7u
.param rise={10p + (1.9n - 10p) * (1 + sgn(tfall - 1n)) / 2}
.param peak={charge/(tfall-rise)}
.param which=0
* Source k is on while which = k. The charge check's copy of the pulse
* carries the sum of the weights, so a selection that switches no source on
* delivers no charge and fails the run.
.param on1={1-abs(sgn(which-1))} on2={1-abs(sgn(which-2))} on3={1-abs(sgn(which-3))}
.param selected={on1+on2+on3}
.csparam charge = {charge}
.csparam strike_at = {strike_at}
.csparam out_set = {vhold}
.csparam stop = {stop}

vdd    vdd  0  {vdd}
vss    vss  0  0
ven    en   0  {vdd}
vt5    t5   0  {vdd}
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

* -----------------------------------------------------------------------------
* Junctions
* -----------------------------------------------------------------------------
* The three drains with the longest recovery after 201.8 fC in run s2-ci,
* all at ss_hot: mir (387.6 ns), pmir1 (369.6 ns) and o1 (367.8 ns). Junction
* k is on while which = k, chosen by sgn as in the strike bench.
imir_p     vdd                   xdut.xamp.xcore.mir     dc 0  exp(0 {peak*on1} {strike_at} {rise} {strike_at} {tfall})
imirror_1  vdd                   xdut.xamp.xcore.pmir1   dc 0  exp(0 {peak*on2} {strike_at} {rise} {strike_at} {tfall})
io1_n      xdut.xamp.o1          vss                     dc 0  exp(0 {peak*on3} {strike_at} {rise} {strike_at} {tfall})

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
* Every run's plot is dropped once written, so a transient that fails
* leaves nothing for the next wrdata but an error.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(check)
echo "strike_at $&strike_at" > strike_sweep.params
echo "stop $&stop" >> strike_sweep.params
echo "out_set $&out_set" >> strike_sweep.params
set junctions = ( mir_p mirror_1 o1_n )
set charges = ( 14.1e-15 50e-15 100e-15 201.8e-15 403.6e-15 538.2e-15 )
let index = 1
foreach junction $junctions
  alterparam which = $&index
  foreach charge $charges
    alterparam charge = $charge
    reset
    tran 0.1n $&stop 0 2n
    wrdata strike_sweep_{$junction}_{$charge}.txt v(out)
    let delivered = v(check)[length(v(check)) - 1] * 1p
    if abs(delivered - $charge) > 0.02 * $charge
      echo "strike_sweep: run {$junction}_{$charge} delivered $&delivered C, not $charge C"
      quit 1
    end
    destroy all
    echo "{$junction}_{$charge} $charge" >> strike_sweep.params
  end
  let index = index + 1
end
.endc
.end
