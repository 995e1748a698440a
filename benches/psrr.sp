psrr  Supply rejection at the hold capacitor, referred to the input
* =============================================================================
* psrr.sp  Small signal from vdd and from the input, out at 0.9 V
* =============================================================================
.include ../cells/navarch_buffer.spice
* The blocks that a configuration does not list are simulated from these
* schematics; signoff replaces the listed ones with its own netlists.
.include ../cells/ref.spice
.include ../cells/core.spice
.include ../cells/outstage.spice
.include ../cells/trimdac.spice
.include lib/fixture.spice

* Code 32 with the trim enabled. en and t5 are tied to vdd, as a logic high
* is, so that they ride on the supply.
vdd    vdd  0  dc {vdd}  ac 0
vss    vss  0  0
rt4    t4   vss  1k
rt3    t3   vss  1k
rt2    t2   vss  1k
rt1    t1   vss  1k
rt0    t0   vss  1k

* The sampling gate's drive belongs to the ADC and is kept off the supply,
* so that the figure is the buffer's own.
vgate  gate  0  {vdd}

vsource  source  0  dc 0.09  ac 0
rsource  source  inp  1k

xdut     vdd vss inp out vdd vdd t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  gate vss out hold                       sampler

* The DC gains go to the parameter file, because a printed name = value
* line would be taken for a figure.
.control
set wr_singlescale
set wr_vecnames
op
let out_level = v(out)
echo "out $&out_level" > psrr.params

tf v(hold) vdd
let supply_dc = transfer_function
echo "supply_dc $&supply_dc" >> psrr.params
tf v(hold) vsource
let input_dc = transfer_function
echo "input_dc $&input_dc" >> psrr.params

* The first run's plot is dropped once written, so a failed second run
* cannot hand its vectors to wrdata.
alter @vdd[acmag] = 1
ac dec 20 1 1g
wrdata psrr_supply.txt v(hold) v(vdd)
destroy all

alter @vdd[acmag] = 0
alter @vsource[acmag] = 1
ac dec 20 1 1g
wrdata psrr_input.txt v(hold) v(inp)
.endc
.end
