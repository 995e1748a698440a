mirmatch  Input-referred offset of the PMOS cascode mirror
* =============================================================================
* mirmatch.sp  Mirror current error over the pair's transconductance
* =============================================================================

* The mirror's fingers and cascodes as drawn in the core, fed with the
* cascode current of one side and its output held at the o1 level. A sample's
* output current less its input current, divided by one half's gm, is the
* offset that the mirror alone refers to the input. Run it with --samples.
.param imirror=70u ihalf=50u vo1=0.68 vinp=0.09 vfold=0.22
.csparam imirror = {imirror}

vdd    vdd  0  {vdd}
vss    vss  0  0

* -----------------------------------------------------------------------------
* Cascode bias, as in the core
* -----------------------------------------------------------------------------
ipcas         pcas_gate vss       10u
xpgen_head    pcas_head pcas_gate vdd       vdd   sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xpgen_bot     pcas_gate pcas_gate pcas_head vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58

* -----------------------------------------------------------------------------
* Mirror under test
* -----------------------------------------------------------------------------
iin           mir       vss       {imirror}
vout          o1        vss       {vo1}

xmir1_1       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_2       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_3       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_4       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_5       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_6       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_7       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_8       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_9       pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir1_10      pmir1     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58

xmir2_1       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_2       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_3       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_4       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_5       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_6       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_7       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_8       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_9       pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmir2_10      pmir2     mir       vdd       vdd   sky130_fd_pr__pfet_01v8  w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58

xpcas1_1      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_2      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_3      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_4      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_5      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_6      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_7      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas1_8      mir       pcas_gate pmir1     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58

xpcas2_1      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_2      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_3      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_4      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_5      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_6      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_7      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpcas2_8      o1        pcas_gate pmir2     vdd   sky130_fd_pr__pfet_01v8  w=7     l=0.5  ad=2.03   as=2.03   pd=14.58  ps=14.58

* -----------------------------------------------------------------------------
* One half of the pair, for gm1
* -----------------------------------------------------------------------------
ihalf         vdd       tail      {ihalf}
vgate         gate      vss       {vinp}
vdrain        fold      vss       {vfold}
xpair_1       fold      gate      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_2       fold      gate      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_3       fold      gate      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_4       fold      gate      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_5       fold      gate      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_6       fold      gate      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_7       fold      gate      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58
xpair_8       fold      gate      tail      tail  sky130_fd_pr__pfet_01v8  w=8.5   l=0.5  ad=2.465  as=2.465  pd=17.58  ps=17.58

* gm1 is the sum of the eight fingers' own gm at the operating point. The
* mirror's time constant is the gate capacitance of both sides over the gm of
* the input side.
.control
op
let mirror_error = i(vout) - $&imirror
let gm1 = 0
foreach finger 1 2 3 4 5 6 7 8
  let gm1 = gm1 + @m.xpair_{$finger}.msky130_fd_pr__pfet_01v8[gm]
end
let gm_mirror = 0
let c_mirror = 0
foreach finger 1 2 3 4 5 6 7 8 9 10
  let gm_mirror = gm_mirror + @m.xmir1_{$finger}.msky130_fd_pr__pfet_01v8[gm]
  let c_mirror = c_mirror + @m.xmir1_{$finger}.msky130_fd_pr__pfet_01v8[cgg] + @m.xmir2_{$finger}.msky130_fd_pr__pfet_01v8[cgg]
end
let mirror_error_ua = 1e6 * mirror_error
let gm1_ms = 1e3 * gm1
let offset_mv = 1e3 * mirror_error / gm1
let gm_mirror_ms = 1e3 * gm_mirror
let mirror_gates_pf = 1e12 * c_mirror
let mirror_tau_ns = 1e9 * c_mirror / gm_mirror
print mirror_error_ua gm1_ms offset_mv gm_mirror_ms mirror_gates_pf mirror_tau_ns
.endc
.end
