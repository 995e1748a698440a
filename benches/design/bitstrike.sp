bitstrike  Single-event strikes on the trim DAC's bits 0 to 4 and its common node
* =============================================================================
* bitstrike.sp  201.8 fC on the DAC's small steered nodes and common
* =============================================================================
.include ../../cells/navarch_buffer.spice
.include ../lib/fixture.spice
.include ../lib/pulse.spice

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
.param on9={1-abs(sgn(which-9))} on10={1-abs(sgn(which-10))} on11={1-abs(sgn(which-11))} on12={1-abs(sgn(which-12))}
.param selected={on1+on2+on3+on4+on5+on6+on7+on8+on9+on10+on11+on12}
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
* Each run strikes one node with one polarity. Bit 5 is struck in CI by the
* strike bench.
*   bitk_p        p+ splitter drains of bit k, in the splitter well on common
*   bitk_n        n+ drains of bit k's two switches
*   common_p      p+ drains of the two source fingers, in their well on vdd
*   common_well   the splitter well to the substrate, from common into vss,
*                 with the dump unit's p+ drain on vss in the same well
* The splitter sources and the dummies sit on common in a well on common, so
* they have no junction of their own to strike.
ibit0_p      xdut.xamp.xdac.common   xdut.xamp.xdac.bit0     dc 0  exp(0 {peak*on1}  {strike_at} {rise} {strike_at} {tfall})
ibit0_n      xdut.xamp.xdac.bit0     vss                     dc 0  exp(0 {peak*on2}  {strike_at} {rise} {strike_at} {tfall})
ibit1_p      xdut.xamp.xdac.common   xdut.xamp.xdac.bit1     dc 0  exp(0 {peak*on3}  {strike_at} {rise} {strike_at} {tfall})
ibit1_n      xdut.xamp.xdac.bit1     vss                     dc 0  exp(0 {peak*on4}  {strike_at} {rise} {strike_at} {tfall})
ibit2_p      xdut.xamp.xdac.common   xdut.xamp.xdac.bit2     dc 0  exp(0 {peak*on5}  {strike_at} {rise} {strike_at} {tfall})
ibit2_n      xdut.xamp.xdac.bit2     vss                     dc 0  exp(0 {peak*on6}  {strike_at} {rise} {strike_at} {tfall})
ibit3_p      xdut.xamp.xdac.common   xdut.xamp.xdac.bit3     dc 0  exp(0 {peak*on7}  {strike_at} {rise} {strike_at} {tfall})
ibit3_n      xdut.xamp.xdac.bit3     vss                     dc 0  exp(0 {peak*on8}  {strike_at} {rise} {strike_at} {tfall})
ibit4_p      xdut.xamp.xdac.common   xdut.xamp.xdac.bit4     dc 0  exp(0 {peak*on9}  {strike_at} {rise} {strike_at} {tfall})
ibit4_n      xdut.xamp.xdac.bit4     vss                     dc 0  exp(0 {peak*on10} {strike_at} {rise} {strike_at} {tfall})
icommon_p    vdd                     xdut.xamp.xdac.common   dc 0  exp(0 {peak*on11} {strike_at} {rise} {strike_at} {tfall})
icommon_well xdut.xamp.xdac.common   vss                     dc 0  exp(0 {peak*on12} {strike_at} {rise} {strike_at} {tfall})

* Every run's plot is dropped once written, so a transient that fails
* leaves nothing for the next wrdata but an error.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(check)
echo "strike_at $&strike_at" > strike.params
echo "stop $&stop" >> strike.params
echo "out_set $&out_set" >> strike.params
set junctions = ( bit0_p bit0_n bit1_p bit1_n bit2_p bit2_n bit3_p bit3_n bit4_p bit4_n common_p common_well )
let index = 1
foreach junction $junctions
  alterparam which = $&index
  reset
  tran 0.1n $&stop 0 2n
  wrdata strike_{$junction}.txt v(out)
  let delivered = v(check)[length(v(check)) - 1] * 1p
  if abs(delivered - charge) > 0.02 * charge
    echo "bitstrike: run {$junction} delivered $&delivered C, not $&charge C"
    quit 1
  end
  destroy all
  echo "{$junction} $&index" >> strike.params
  let index = index + 1
end
.endc
.end
