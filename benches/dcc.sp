dcc  Charge shared by the two halves of the DCC pair
* =============================================================================
* dcc.sp  403.6 fC on one pair drain against the same split 60/40
* =============================================================================
.include ../cells/navarch_buffer.spice
.include lib/fixture.spice
.include lib/pulse.spice

* Runs: 1 all on fold_p, 2 split 60/40 toward fold_p, 3 all on fold_m,
* 4 split 60/40 toward fold_m. Both drains collect from the common n-well.
.param charge=403.6f strike_at=1u stop=4u
.param rise={tfall > 1n ? 1.9n : 10p}
.param peak={charge/(tfall-rise)}
.param which=0
.param share_p={(1-abs(sgn(which-1))) + 0.6*(1-abs(sgn(which-2))) + 0.4*(1-abs(sgn(which-4)))}
.param share_m={(1-abs(sgn(which-3))) + 0.6*(1-abs(sgn(which-4))) + 0.4*(1-abs(sgn(which-2)))}
* The charge check's copy carries the sum of both shares, one in every run.
.param selected={share_p+share_m}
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

* output held at mid-scale
vsource  source  0  {out_set/10}
rsource  source  inp  1k

xdut     vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                      sampler

idrain_p  xdut.xamp.xcore.tail  xdut.xamp.fold_p  dc 0  exp(0 {peak*share_p} {strike_at} {rise} {strike_at} {tfall})
idrain_m  xdut.xamp.xcore.tail  xdut.xamp.fold_m  dc 0  exp(0 {peak*share_m} {strike_at} {rise} {strike_at} {tfall})

* Every run's plot is dropped once written, so a transient that fails
* leaves nothing for the next wrdata but an error.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(check)
echo "strike_at $&strike_at" > dcc.params
echo "out_set $&out_set" >> dcc.params
set runs = ( single_p split_p single_m split_m )
let index = 1
foreach run $runs
  alterparam which = $&index
  reset
  tran 0.1n $&stop 0 2n
  wrdata dcc_{$run}.txt v(out)
  let delivered = v(check)[length(v(check)) - 1] * 1p
  if abs(delivered - charge) > 0.02 * charge
    echo "dcc: run {$run} delivered $&delivered C, not $&charge C"
    quit 1
  end
  destroy all
  let index = index + 1
end
.endc
.end
