dccnodes  Inner nodes of the core under the single and the split strike
* =============================================================================
* dccnodes.sp  Strike of the dcc bench with the core's nodes saved
* =============================================================================
.include ../../cells/navarch_buffer.spice
.include ../lib/fixture.spice
.include ../lib/pulse.spice

* Runs and pulses as in the dcc bench: 1 all on fold_p, 2 split 60/40 toward
* fold_p, 3 all on fold_m, 4 split 60/40 toward fold_m. tfall and tailcap
* come from the command line.
.param charge=403.6f strike_at=1u stop=4u maxstep=2n foldcap=0 ffcap=0 gatecap=0
.param rise={tfall > 1n ? 1.9n : 10p}
.param peak={charge/(tfall-rise)}
.param which=0
.param share_p={(1-abs(sgn(which-1))) + 0.6*(1-abs(sgn(which-2))) + 0.4*(1-abs(sgn(which-4)))}
.param share_m={(1-abs(sgn(which-3))) + 0.6*(1-abs(sgn(which-4))) + 0.4*(1-abs(sgn(which-2)))}
.param selected={share_p+share_m}
.csparam charge = {charge}
.csparam strike_at = {strike_at}
.csparam stop = {stop}
.csparam maxstep = {maxstep}
.csparam tailcap = {tailcap}
.csparam foldcap = {foldcap}
.csparam ffcap = {ffcap}
.csparam gatecap = {gatecap}

vdd    vdd  0  {vdd}
vss    vss  0  0
ven    en   0  {vdd}
vt5    t5   0  {vdd}
vt4    t4   0  0
vt3    t3   0  0
vt2    t2   0  0
vt1    t1   0  0
vt0    t0   0  0

vsource  source  0  0.09
rsource  source  inp  1k

xdut     vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                      sampler

idrain_p  xdut.xamp.xcore.tail  xdut.xamp.fold_p  dc 0  exp(0 {peak*share_p} {strike_at} {rise} {strike_at} {tfall})
idrain_m  xdut.xamp.xcore.tail  xdut.xamp.fold_m  dc 0  exp(0 {peak*share_m} {strike_at} {rise} {strike_at} {tfall})

* -----------------------------------------------------------------------------
* Optional tail capacitor
* -----------------------------------------------------------------------------
* One MIM square of tailcap farads at the kit's nominal 2 fF/um^2 and edge
* term (11 % more at cap high), from the tail to vdd, kept out of the core's
* cell. With tailcap 0 its foot follows the tail, so the 2 pF square there
* carries no current; an .if around the instance breaks the kit's
* parameters in ngspice 45.
.param tailcap_side={sqrt(max(tailcap, 2e-12) / 2e-15) - 0.15}
xtailcap   xdut.xamp.xcore.tail  tailcap_foot  sky130_fd_pr__cap_mim_m3_1  w={tailcap_side}  l={tailcap_side}
etailcap   tailcap_foot  vdd  xdut.xamp.xcore.tail  vdd  {tailcap > 0 ? 0 : 1}

* -----------------------------------------------------------------------------
* Optional fold, feedback and gate capacitors
* -----------------------------------------------------------------------------
* foldcap adds one MIM square from each fold to vss, on top of what the core
* holds, ffcap one across the divider's top from fb to out, and gatecap one
* between the pair's gates (inp to fb). Each is a square of at least 0.1 pF,
* switched off as the tail capacitor is.
.param foldcap_side={sqrt(max(foldcap, 1e-13) / 2e-15) - 0.15}
xfoldcap_p  xdut.xamp.fold_p  foldcap_p_foot  sky130_fd_pr__cap_mim_m3_1  w={foldcap_side}  l={foldcap_side}
efoldcap_p  foldcap_p_foot  vss  xdut.xamp.fold_p  vss  {foldcap > 0 ? 0 : 1}
xfoldcap_m  xdut.xamp.fold_m  foldcap_m_foot  sky130_fd_pr__cap_mim_m3_1  w={foldcap_side}  l={foldcap_side}
efoldcap_m  foldcap_m_foot  vss  xdut.xamp.fold_m  vss  {foldcap > 0 ? 0 : 1}

.param ffcap_side={sqrt(max(ffcap, 1e-13) / 2e-15) - 0.15}
xffcap      xdut.fb  ffcap_foot  sky130_fd_pr__cap_mim_m3_1  w={ffcap_side}  l={ffcap_side}
effcap      ffcap_foot  out  xdut.fb  out  {ffcap > 0 ? 0 : 1}

.param gatecap_side={sqrt(max(gatecap, 1e-13) / 2e-15) - 0.15}
xgatecap    inp  gatecap_foot  sky130_fd_pr__cap_mim_m3_1  w={gatecap_side}  l={gatecap_side}
egatecap    gatecap_foot  xdut.fb  inp  xdut.fb  {gatecap > 0 ? 0 : 1}

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* Named vectors keep the columns' names the same on the schematic and on the
* extraction, whose inner nets signoff renames.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xamp.xcore.tail) v(xdut.xamp.fold_p) v(xdut.xamp.fold_m) v(xdut.xamp.xcore.mir) v(xdut.xamp.o1)
+ v(inp) v(xdut.fb) v(check)
echo "strike_at $&strike_at" > dccnodes.params
echo "tailcap $&tailcap" >> dccnodes.params
echo "foldcap $&foldcap" >> dccnodes.params
echo "ffcap $&ffcap" >> dccnodes.params
echo "gatecap $&gatecap" >> dccnodes.params
set runs = ( single_p split_p single_m split_m )
let index = 1
foreach run $runs
  alterparam which = $&index
  reset
  tran 0.1n $&stop 0 $&maxstep
  let out = v(out)
  let tail = v(xdut.xamp.xcore.tail)
  let fold_p = v(xdut.xamp.fold_p)
  let fold_m = v(xdut.xamp.fold_m)
  let mir = v(xdut.xamp.xcore.mir)
  let o1 = v(xdut.xamp.o1)
  let inp = v(inp)
  let fb = v(xdut.fb)
  wrdata dccnodes_{$run}.txt out tail fold_p fold_m mir o1 inp fb
  let delivered = v(check)[length(v(check)) - 1] * 1p
  if abs(delivered - charge) > 0.02 * charge
    echo "dccnodes: run {$run} delivered $&delivered C, not $&charge C"
    quit 1
  end
  destroy all
  let index = index + 1
end
.endc
.end
