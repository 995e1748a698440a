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
xsample  vdd vss out hold                      sampler

* The operating point starts from the reference's on state, as in the
* start-up bench's target run.
.nodeset v(xdut.xamp.xref.ngate)=0.6 v(xdut.xamp.xref.pgate)={vdd-1.1}

* The ten tail fingers carry the tail current, read from their drains by
* instance name, so make design runs this deck on the schematic core.
.control
foreach temperature -40 27 125
  option temp = $temperature
  op
  let tail_amps = @m.xdut.xamp.xcore.xtail_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xcore.xtail_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xcore.xtail_3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xcore.xtail_4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xcore.xtail_5.msky130_fd_pr__pfet_01v8[id]
  let tail_amps = tail_amps + @m.xdut.xamp.xcore.xtail_6.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xcore.xtail_7.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xcore.xtail_8.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xcore.xtail_9.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xamp.xcore.xtail_10.msky130_fd_pr__pfet_01v8[id]
  let tail_ua = tail_amps * 1e6
  print tail_ua
  destroy all
end
.endc
.end
