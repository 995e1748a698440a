refflat  Tail current of the core over temperature
* =============================================================================
* refflat.sp  Tail current at -40 C, 27 C and 125 C, out at 0.9 V
* =============================================================================
.include ../../cells/navarch_buffer.spice
.include ../lib/fixture.spice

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

* The operating point starts from the reference's on state, as in the
* start-up bench's target run.
.nodeset v(xdut.xamp.xref.ngate)=0.6 v(xdut.xamp.xref.pgate)={vdd-1.1}

* The forty tail fingers carry the tail current, read from their drains by
* instance name, so make design runs this deck on the schematic core.
.control
foreach temperature -40 27 125
  option temp = $temperature
  op
  let tail_amps = 0
  foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
    let tail_amps = tail_amps + @m.xdut.xamp.xcore.xtail_{$finger}.msky130_fd_pr__pfet_01v8[id]
  end
  let tail_ua = tail_amps * 1e6
  print tail_ua
  destroy all
end
.endc
.end
