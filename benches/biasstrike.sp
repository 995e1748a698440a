biasstrike  Single-event strikes on the reference and the core's bias
* =============================================================================
* biasstrike.sp  201.8 fC on one bias junction at a time, out at 0.9 V
* =============================================================================
.include ../cells/navarch_buffer.spice
.include lib/fixture.spice
.include lib/pulse.spice

* same pulses as the strike bench, 3.5 us left after the strike
.param charge=201.8f strike_at=0.5u stop=4u
.param rise={tfall > 1n ? 1.9n : 10p}
.param peak={charge/(tfall-rise)}
.param which=0
* Source k is on while which = k. The charge check's copy of the pulse
* carries the sum of the weights, so a selection that switches no source on
* delivers no charge and fails the run.
.param on1={1-abs(sgn(which-1))} on2={1-abs(sgn(which-2))} on3={1-abs(sgn(which-3))} on4={1-abs(sgn(which-4))} on5={1-abs(sgn(which-5))} on6={1-abs(sgn(which-6))} on7={1-abs(sgn(which-7))} on8={1-abs(sgn(which-8))}
.param on9={1-abs(sgn(which-9))} on10={1-abs(sgn(which-10))} on11={1-abs(sgn(which-11))} on12={1-abs(sgn(which-12))} on13={1-abs(sgn(which-13))} on14={1-abs(sgn(which-14))} on15={1-abs(sgn(which-15))} on16={1-abs(sgn(which-16))}
.param on17={1-abs(sgn(which-17))} on18={1-abs(sgn(which-18))} on19={1-abs(sgn(which-19))} on20={1-abs(sgn(which-20))} on21={1-abs(sgn(which-21))} on22={1-abs(sgn(which-22))} on23={1-abs(sgn(which-23))} on24={1-abs(sgn(which-24))}
.param on25={1-abs(sgn(which-25))} on26={1-abs(sgn(which-26))} on27={1-abs(sgn(which-27))} on28={1-abs(sgn(which-28))} on29={1-abs(sgn(which-29))} on30={1-abs(sgn(which-30))} on31={1-abs(sgn(which-31))} on32={1-abs(sgn(which-32))}
.param on33={1-abs(sgn(which-33))} on34={1-abs(sgn(which-34))}
.param selected={on1+on2+on3+on4+on5+on6+on7+on8+on9+on10+on11+on12+on13+on14+on15+on16+on17+on18+on19+on20+on21+on22+on23+on24+on25+on26+on27+on28+on29+on30+on31+on32+on33+on34}
.csparam charge = {charge}
.csparam strike_at = {strike_at}
.param out_set=0.9
.csparam out_set = {out_set}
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

vsource  source  0  {out_set/10}
rsource  source  inp  1k

xdut     vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                      sampler

* -----------------------------------------------------------------------------
* Junctions
* -----------------------------------------------------------------------------
* A p+ diffusion sits in an n-well on vdd and collects from vdd into the
* node, an n+ diffusion collects from the node into the substrate. Junction k
* is on while which = k, in the sgn form of the strike bench (a ternary keeps
* its first value after alterparam in ngspice 45).

* reference, beta multiplier
* pgate_p     xpdiode1-2 drains
* pgate_n     xncascode1-2 drains, xstart drain
* ngate_p     xpcore1-2 drains
* ngate_n     xndiode drain
* wide_n      xnwide1-8 drains, xncascode1-2 sources
* rtop_n      xnwide1-8 sources
* ncascode_p  xpcascode drain
* ncascode_n  xncascode_diode drain
ipgate_p      vdd                          xdut.xamp.xref.pgate         dc 0  exp(0 {peak*on1}  {strike_at} {rise} {strike_at} {tfall})
ipgate_n      xdut.xamp.xref.pgate         vss                          dc 0  exp(0 {peak*on2}  {strike_at} {rise} {strike_at} {tfall})
ingate_p      vdd                          xdut.xamp.xref.ngate         dc 0  exp(0 {peak*on3}  {strike_at} {rise} {strike_at} {tfall})
ingate_n      xdut.xamp.xref.ngate         vss                          dc 0  exp(0 {peak*on4}  {strike_at} {rise} {strike_at} {tfall})
iwide_n       xdut.xamp.xref.wide          vss                          dc 0  exp(0 {peak*on5}  {strike_at} {rise} {strike_at} {tfall})
irtop_n       xdut.xamp.xref.rtop          vss                          dc 0  exp(0 {peak*on6}  {strike_at} {rise} {strike_at} {tfall})
incascode_p   vdd                          xdut.xamp.xref.ncascode      dc 0  exp(0 {peak*on7}  {strike_at} {rise} {strike_at} {tfall})
incascode_n   xdut.xamp.xref.ncascode      vss                          dc 0  exp(0 {peak*on8}  {strike_at} {rise} {strike_at} {tfall})

* reference, temperature compensation
* ctat_p      xpctat1-2 drains
* ctat_n      xctat_diode drain
* total_p     xptotal1-5 drains
* total_n     xnsubtract1-2 drains, xtotal_diode drain
ictat_p       vdd                          xdut.xamp.xref.ctat          dc 0  exp(0 {peak*on9}  {strike_at} {rise} {strike_at} {tfall})
ictat_n       xdut.xamp.xref.ctat          vss                          dc 0  exp(0 {peak*on10} {strike_at} {rise} {strike_at} {tfall})
itotal_p      vdd                          xdut.xamp.xref.total         dc 0  exp(0 {peak*on11} {strike_at} {rise} {strike_at} {tfall})
itotal_n      xdut.xamp.xref.total         vss                          dc 0  exp(0 {peak*on12} {strike_at} {rise} {strike_at} {tfall})

* reference, outputs
* pout_drain_n  xpout_sink drain, xpout_cascode source
* pout_p        xpout_diode drain
* pout_n        xpout_cascode drain
* sink_drain_n  xsink1-6 drains, xsink_cascode1-2 sources
ipout_drain_n xdut.xamp.xref.pout_drain    vss                          dc 0  exp(0 {peak*on13} {strike_at} {rise} {strike_at} {tfall})
ipout_p       vdd                          xdut.xamp.xref.pout          dc 0  exp(0 {peak*on14} {strike_at} {rise} {strike_at} {tfall})
ipout_n       xdut.xamp.xref.pout          vss                          dc 0  exp(0 {peak*on15} {strike_at} {rise} {strike_at} {tfall})
isink_drain_n xdut.xamp.xref.sink_drain    vss                          dc 0  exp(0 {peak*on16} {strike_at} {rise} {strike_at} {tfall})

* reference, start-up
* pullup1_p   xpullup1 drain, xpullup2 source
* pullup2_p   xpullup2 drain, xpullup3 source
* sense_p     xpullup3 drain
* sense_n     xsense1-2 drains
ipullup1_p    vdd                          xdut.xamp.xref.pullup1       dc 0  exp(0 {peak*on17} {strike_at} {rise} {strike_at} {tfall})
ipullup2_p    vdd                          xdut.xamp.xref.pullup2       dc 0  exp(0 {peak*on18} {strike_at} {rise} {strike_at} {tfall})
isense_p      vdd                          xdut.xamp.xref.sense         dc 0  exp(0 {peak*on19} {strike_at} {rise} {strike_at} {tfall})
isense_n      xdut.xamp.xref.sense         vss                          dc 0  exp(0 {peak*on20} {strike_at} {rise} {strike_at} {tfall})

* Nodes that only the poly resistors touch (rtap1 to rtap3, ctap1 to
* ctap15) have no junction, because res_high_po lies on field oxide, and are
* not struck.

* bias lines between the reference and the core
* ibias_n_p   reference xsource1-6 drains
* ibias_n_n   core xbias_n_1-2 drains
* ibias_p_p   core xbias_p_1-4 drains
* ibias_p_n   reference xsink_cascode1-2 drains
iibias_n_p    vdd                          xdut.xamp.ibias_n            dc 0  exp(0 {peak*on21} {strike_at} {rise} {strike_at} {tfall})
iibias_n_n    xdut.xamp.ibias_n            vss                          dc 0  exp(0 {peak*on22} {strike_at} {rise} {strike_at} {tfall})
iibias_p_p    vdd                          xdut.xamp.ibias_p            dc 0  exp(0 {peak*on23} {strike_at} {rise} {strike_at} {tfall})
iibias_p_n    xdut.xamp.ibias_p            vss                          dc 0  exp(0 {peak*on24} {strike_at} {rise} {strike_at} {tfall})

* core bias
* pbias_p       xpgen_p_1-4 drains
* pbias_n       xpgen_n_1-2 drains
* sink_gate_p   xsgen_p_1-4 drains
* sink_gate_n   xsgen_n_1-2 drains
* ncas_gate_p   xngen_p_1-4 drains
* ncas_gate_n   xngen_top drain
* ncas_foot_n   xngen_top source, xngen_foot drain
* pcas_gate_p   xpgen_bot drain
* pcas_gate_n   xpgen_feed_1-2 drains
* pcas_head_p   xpgen_head drain, xpgen_bot source
ipbias_p      vdd                          xdut.xamp.pbias              dc 0  exp(0 {peak*on25} {strike_at} {rise} {strike_at} {tfall})
ipbias_n      xdut.xamp.pbias              vss                          dc 0  exp(0 {peak*on26} {strike_at} {rise} {strike_at} {tfall})
isink_gate_p  vdd                          xdut.xamp.xcore.sink_gate    dc 0  exp(0 {peak*on27} {strike_at} {rise} {strike_at} {tfall})
isink_gate_n  xdut.xamp.xcore.sink_gate    vss                          dc 0  exp(0 {peak*on28} {strike_at} {rise} {strike_at} {tfall})
incas_gate_p  vdd                          xdut.xamp.xcore.ncas_gate    dc 0  exp(0 {peak*on29} {strike_at} {rise} {strike_at} {tfall})
incas_gate_n  xdut.xamp.xcore.ncas_gate    vss                          dc 0  exp(0 {peak*on30} {strike_at} {rise} {strike_at} {tfall})
incas_foot_n  xdut.xamp.xcore.ncas_foot    vss                          dc 0  exp(0 {peak*on31} {strike_at} {rise} {strike_at} {tfall})
ipcas_gate_p  vdd                          xdut.xamp.xcore.pcas_gate    dc 0  exp(0 {peak*on32} {strike_at} {rise} {strike_at} {tfall})
ipcas_gate_n  xdut.xamp.xcore.pcas_gate    vss                          dc 0  exp(0 {peak*on33} {strike_at} {rise} {strike_at} {tfall})
ipcas_head_p  vdd                          xdut.xamp.xcore.pcas_head    dc 0  exp(0 {peak*on34} {strike_at} {rise} {strike_at} {tfall})

* Every run's plot is dropped once written, so a transient that fails
* leaves nothing for the next wrdata but an error.
.control
set wr_singlescale
set wr_vecnames

* A net that the core's extraction does not label becomes a new, floating
* node under its flat name, and its strike would reach nothing. Each inner
* core node struck here must sit above 50 mV at the operating point.
op
foreach node sink_gate ncas_gate ncas_foot pcas_gate pcas_head
  let level = 0
  let level = v(xdut.xamp.xcore.$node)
  if level < 0.05
    echo "biasstrike: xdut.xamp.xcore.$node reads $&level V at the operating point, it is not a net of the core"
    quit 1
  end
end
destroy all

save v(out) v(check)
echo "strike_at $&strike_at" > strike.params
echo "stop $&stop" >> strike.params
echo "out_set $&out_set" >> strike.params
set junctions = ( pgate_p pgate_n ngate_p ngate_n wide_n rtop_n ncascode_p ncascode_n ctat_p ctat_n total_p total_n pout_drain_n pout_p pout_n sink_drain_n pullup1_p pullup2_p sense_p sense_n ibias_n_p ibias_n_n ibias_p_p ibias_p_n pbias_p pbias_n sink_gate_p sink_gate_n ncas_gate_p ncas_gate_n ncas_foot_n pcas_gate_p pcas_gate_n pcas_head_p )
let index = 1
foreach junction $junctions
  alterparam which = $&index
  reset
  tran 0.1n $&stop 0 10n
  wrdata strike_{$junction}.txt v(out)
  let delivered = v(check)[length(v(check)) - 1] * 1p
  if abs(delivered - charge) > 0.02 * charge
    echo "biasstrike: run {$junction} delivered $&delivered C, not $&charge C"
    quit 1
  end
  destroy all
  echo "{$junction} $&index" >> strike.params
  let index = index + 1
end
.endc
.end
