strike  Single-event strikes on every signal-path drain
* =============================================================================
* strike.sp  201.8 fC on one drain at a time, output held at vhold
* =============================================================================
.include ../cells/navarch_buffer.spice
.include lib/fixture.spice
.include lib/pulse.spice

* double exponential of fall time tfall, rise 1.9 ns with the 9 ns fall and
* 10 ps with the 200 ps fall
.param charge=201.8f strike_at=1u stop=5u
.param rise={tfall > 1n ? 1.9n : 10p}
.param peak={charge/(tfall-rise)}
.param which=0
* Source k is on while which = k. The charge check's copy of the pulse
* carries the sum of the weights, so a selection that switches no source on
* delivers no charge and fails the run.
.param on1={1-abs(sgn(which-1))} on2={1-abs(sgn(which-2))} on3={1-abs(sgn(which-3))} on4={1-abs(sgn(which-4))} on5={1-abs(sgn(which-5))} on6={1-abs(sgn(which-6))} on7={1-abs(sgn(which-7))} on8={1-abs(sgn(which-8))}
.param on9={1-abs(sgn(which-9))} on10={1-abs(sgn(which-10))} on11={1-abs(sgn(which-11))} on12={1-abs(sgn(which-12))} on13={1-abs(sgn(which-13))} on14={1-abs(sgn(which-14))} on15={1-abs(sgn(which-15))} on16={1-abs(sgn(which-16))}
.param selected={on1+on2+on3+on4+on5+on6+on7+on8+on9+on10+on11+on12+on13+on14+on15+on16}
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
* A p+ drain collects from its n-well into the drain, an n+ drain from the
* drain into the substrate. Each run strikes one node with one polarity, so
* every junction of that kind on the node shares it:
*   pair_p, pair_m   p+ drains of the pair half, in the pair's well on tail
*   fold_p, fold_m   n+ drains of the sinks, sources of the NMOS cascodes and
*                    drains of the five trim switches on that fold
*   tail             p+ drains of the tail source, well on vdd
*   mirror_1/2       p+ drains of the mirror and sources of its cascodes
*   mir_p, mir_n     p+ drains of the diode-side PMOS cascodes, n+ drains of
*                    the fold_m NMOS cascodes
*   o1_p, o1_n       the same on the output side
*   out_p, out_n     p+ drains of the output load, n+ drains of the driver
*   tail_well        the pair's n-well to the substrate, from tail into vss
*   bit5_p, bit5_n   p+ splitter drains (well on common) and n+ switch
*                    drains of bit 5's steered node
* Junction k is on while which = k; ngspice 45 mis-evaluates
* (which == k ? a : b) after alterparam, hence the sgn form.
ipair_p    xdut.xamp.xcore.tail  xdut.xamp.fold_p        dc 0  exp(0 {peak*on1}  {strike_at} {rise} {strike_at} {tfall})
ifold_p    xdut.xamp.fold_p      vss                     dc 0  exp(0 {peak*on2}  {strike_at} {rise} {strike_at} {tfall})
ipair_m    xdut.xamp.xcore.tail  xdut.xamp.fold_m        dc 0  exp(0 {peak*on3}  {strike_at} {rise} {strike_at} {tfall})
ifold_m    xdut.xamp.fold_m      vss                     dc 0  exp(0 {peak*on4}  {strike_at} {rise} {strike_at} {tfall})
itail      vdd                   xdut.xamp.xcore.tail    dc 0  exp(0 {peak*on5}  {strike_at} {rise} {strike_at} {tfall})
imirror_1  vdd                   xdut.xamp.xcore.pmir1   dc 0  exp(0 {peak*on6}  {strike_at} {rise} {strike_at} {tfall})
imirror_2  vdd                   xdut.xamp.xcore.pmir2   dc 0  exp(0 {peak*on7}  {strike_at} {rise} {strike_at} {tfall})
imir_p     vdd                   xdut.xamp.xcore.mir     dc 0  exp(0 {peak*on8}  {strike_at} {rise} {strike_at} {tfall})
imir_n     xdut.xamp.xcore.mir   vss                     dc 0  exp(0 {peak*on9}  {strike_at} {rise} {strike_at} {tfall})
io1_p      vdd                   xdut.xamp.o1            dc 0  exp(0 {peak*on10} {strike_at} {rise} {strike_at} {tfall})
io1_n      xdut.xamp.o1          vss                     dc 0  exp(0 {peak*on11} {strike_at} {rise} {strike_at} {tfall})
iout_p     vdd                   out                     dc 0  exp(0 {peak*on12} {strike_at} {rise} {strike_at} {tfall})
iout_n     out                   vss                     dc 0  exp(0 {peak*on13} {strike_at} {rise} {strike_at} {tfall})
itail_well xdut.xamp.xcore.tail  vss                     dc 0  exp(0 {peak*on14} {strike_at} {rise} {strike_at} {tfall})
ibit5_p    xdut.xamp.xdac.common xdut.xamp.xdac.bit5     dc 0  exp(0 {peak*on15} {strike_at} {rise} {strike_at} {tfall})
ibit5_n    xdut.xamp.xdac.bit5   vss                     dc 0  exp(0 {peak*on16} {strike_at} {rise} {strike_at} {tfall})

* Every run's plot is dropped once written, so a transient that fails
* leaves nothing for the next wrdata but an error.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(check)
echo "strike_at $&strike_at" > strike.params
echo "stop $&stop" >> strike.params
echo "out_set $&out_set" >> strike.params
set junctions = ( pair_p fold_p pair_m fold_m tail mirror_1 mirror_2 mir_p mir_n o1_p o1_n out_p out_n tail_well bit5_p bit5_n )
let index = 1
foreach junction $junctions
  alterparam which = $&index
  reset
  tran 0.1n $&stop 0 2n
  wrdata strike_{$junction}.txt v(out)
  let delivered = v(check)[length(v(check)) - 1] * 1p
  if abs(delivered - charge) > 0.02 * charge
    echo "strike: run {$junction} delivered $&delivered C, not $&charge C"
    quit 1
  end
  destroy all
  echo "{$junction} $&index" >> strike.params
  let index = index + 1
end
.endc
.end
