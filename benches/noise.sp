noise  Output noise at the hold capacitor from .noise
* =============================================================================
* noise.sp  Noise of the closed loop, output held at vhold
* =============================================================================
.include ../cells/navarch_buffer.spice
* The blocks that a configuration does not list are simulated from these
* schematics; signoff replaces the listed ones with its own netlists.
.include ../cells/ref.spice
.include ../cells/core.spice
.include ../cells/outstage.spice
.include ../cells/trimdac.spice
.include lib/fixture.spice

* supply and trim code 32 with the trim enabled
vdd    vdd  0  {vdd}
vss    vss  0  0
ven    en   0  {vdd}
vt5    t5   0  {vdd}
vt4    t4   0  0
vt3    t3   0  0
vt2    t2   0  0
vt1    t1   0  0
vt0    t0   0  0

* input through 1 kohm at a tenth of the held level
vsource  source  0  dc {vhold/10}  ac 1
rsource  source  inp  1k

xdut     vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                      sampler

* Sparse 1.3 is named, because KLU breaks .noise.
.options sparse

* One summary point a frequency fills noise1 with the spectrum of every
* device at the hold capacitor. Its names hold dots, which wrdata can only
* write with the whole plot.
.control
set wr_singlescale
set wr_vecnames
op
let out_level = v(out)
echo "out $&out_level" > noise.params

noise v(hold) vsource dec 10 1 1g 1
echo "onoise_total $&noise2.onoise_total" >> noise.params
setplot noise1
wrdata noise_spectra.txt all
.endc
.end
