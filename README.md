# navarch-buffer

![The macro navarch_buffer, 310.12 x 256.73 um](doc/navarch_buffer_layout.png)

navarch-buffer is a radiation-hardened ADC driver macro on SKY130 (sky130A,
nfet_01v8 and pfet_01v8 with res_high_po and cap_mim_m3_1). It is a
folded-cascode two-stage amplifier in a non-inverting gain of 10 that settles
to 0.1 % in 1 us into the sampling capacitor of a SAR ADC. The input pair is a
differential charge cancellation (DCC) array of sixteen 8.5/0.5 um fingers, so
that one ion track deposits charge on both halves and appears as common mode.
A 6-bit current-steering DAC into the folding nodes trims the offset once on
the production tester. A Verilog-A model, fitted at each corner from
transistor runs, stands in for the macro in longer simulations.

The datasheet is [doc/datasheet.md](doc/datasheet.md). This file gives the
results of the rows against their limits, the runs behind them and the
commands.

## 1 Block diagram

The macro is drawn below with its four blocks.

```
                 +------------------------------ navarch_amp --------------------------------+
 inp ----------->| core: DCC pair, PMOS tail on pbias, NMOS sinks and cascodes,  o1           |
 inm (= fb) ---->|       wide-swing PMOS cascode mirror ---------------------------+          |
                 |         ^ fold_p  ^ fold_m           | pbias                  v          |
                 | trimdac: 64 Iu from pbias, split 1:1:2:...:32, steered by t5..t0, en      |
                 | ref: beta multiplier with a V_GS/R part, start-up -> ibias_n, ibias_p     |
                 | outstage: NMOS common source, PMOS load, Cc 2.6 pF + Rz 2 kohm, 90k/10k ---+--> out
                 +---------------------------------------------------------------- fb <-----+
 navarch_buffer = navarch_amp with inm and fb on one net
```

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp | input | 50 mV to 130 mV for an output of 0.5 V to 1.3 V |
| out | output | drives the ADC's sampling gate and 2 pF |
| en | input | trim enable, active high |
| t5 ... t0 | input | trim code, offset binary, t5 is the MSB |

## 2 Results

The table below gives the worst figure of each row of the specification
over its corners. Run s6-ci simulates all four blocks (core, ref, outstage
and trimdac) as extracted from their layouts (capacitance only), joined by
navarch_amp with estimated wire loads on the routes between them. Run s4-ci
beside it had the core extracted and the other three blocks as
schematics (section 6). The rows and their conditions are those of the
locked limits.

| Row of the specification | Limit | Run s4-ci, core extracted | Run s6-ci, four blocks extracted | Where (s6-ci) |
|---|---|---|---|---|
| Closed-loop gain, typical corner | 9.95 to 10.05 | 9.9994 | 9.9994 | tt |
| Closed-loop gain, every corner | 9.95 to 10.05 | 9.9992 | 9.9992 | ss_hot |
| Settling of 0.5 V to 1.3 V and back to 0.1 %, on out and on the hold capacitor | at most 1000 ns | 382.5 ns | 403.5 ns | ss_hot |
| Phase margin, loop broken at fb, out held at 0.5 V and 1.3 V | at least 50 deg | 84.0 deg | 83.8 deg | ff_cold, 1.3 V |
| Reference start-up after the supply reaches 1.62 V, 10 us and 1 ms ramps | at most 50 us | 12.52 us | 10.92 us | ss_cold, 10 us ramp |
| Trimmed input offset, 30 samples, -40 C to 125 C, 1.62 V to 1.98 V | at most 1.5 mV | 0.840 mV | 1.009 mV | tt sample 2 |
| Untrimmed input offset, 30 samples (printed) | none | -3.00 to 2.71 mV | -2.56 to 3.54 mV | tt, ss_cold, ff_hot |
| Recovery within 2 mV after 201.8 fC on any single drain | at most 3000 ns | 208.3 ns | 215.9 ns | ss_hot, pair_p, 200 ps fall, out at 0.5 V |
| Split strike against single drain, 403.6 fC (stretch, estimate), 200 ps fall | at most 35 % | 62.7 % | 60.3 % | ss_cold |
| The same, 9 ns fall | at most 35 % | 24.3 % | 24.2 % | ss_cold |
| Supply current, idle | at most 0.8 mA | 0.494 mA | 0.494 mA | tt |
| Model settling against the transistors | at most 15 % | 5.14 % | 5.73 % | ss_cold |

The stretch row stays open after three recorded attempts on the mirror
(doc/notes/dcc_attempt_1.rst to dcc_attempt_3.rst, and doc/notes/dcc_nodes.rst
for the node sequence). Settling at ss_hot is 21 ns slower with the drawn
blocks and now lies 3.5 ns above the 400 ns design target, within the
1000 ns limit. The trimmed offset grew from 0.840 mV to 1.009 mV with the
same seeds. Capacitance cannot move an operating point, and the sample
that sets it changed (tt sample 2 against sample 25), so the difference was
not traced further. The model fit raises the output node's own capacitance
(c2) from zero where the drawn output stage needs it: 0.2 pF at ff_cold and
0.1 pF at ff_hot, and zero at the other corners (run s6-ci).

The project's own rows, which show the self-biased reference and the bias
network, are given below for the same runs.

| Row of the project | Limit | Run s4-ci | Run s6-ci | Where (s6-ci) |
|---|---|---|---|---|
| Start-up with 10 fixed-seed mismatch samples at ss_cold, on each of both ramps | at most 50 us | 13.42 us | 15.60 us | sample 1, 10 us ramp |
| pbias and sink_gate within 1 % of their on-state values after the supply reaches 1.62 V, both ramps | at most 50 us | 12.90 us | 11.29 us | ss_cold, 10 us ramp |
| Reference current back within 1 % after a 0.1 V supply step in 1 ns | at most 50 us | 0.0148 us | 0.281 us | ss_cold |
| Ringing of the reference current after that step | at most 10 % | 0.014 % | 0.054 % | ss_cold |
| Recovery within 2 mV after 201.8 fC on any junction of the reference or the core's bias, out at 0.9 V, both pulses | at most 3000 ns | 1192.3 ns | 1206.1 ns | ss_cold, ngate n+ junction, 200 ps fall |
| Weight of each trim bit in the fitted model against the next lower bit (tt) | 1.5 to 2.5 | 1.9989 to 1.9999 | 1.9989 to 1.9999 | tt |

The reference takes about 11 us to start, because the four MOS capacitors
on its ncascode node (about 3.3 pF) charge from the same half-microampere
branch. One strike on that node switched the reference off before
(doc/notes/bias_strike.rst). With its inner nodes extracted, the reference
current returns within 1 % of its value 0.28 us after a supply step, where
the schematic returned in 15 ns.

Further figures of the same runs are given in the table below.

| Figure | Run s4-ci | Run s6-ci |
|---|---|---|
| Loop crossover (MHz) | 2.75 (ss_hot) to 6.07 (ff_cold) | 2.60 to 5.74 |
| Gain margin (dB) | 23.4 to 26.0 | 23.3 to 26.2 |
| Low-frequency loop gain (dB), open-loop gain is 20 dB more | 80.3 to 86.6 | 80.3 to 86.6 |
| Current in the reference resistor (uA) | 0.76 (ss_cold) to 1.56 | 0.76 to 1.56 |
| Peak output error of a 201.8 fC strike (mV) | 5.7 to 466.8 (o1 p+, ss_cold, 200 ps fall) | 5.7 to 438.6 (o1 p+, ss_cold, 200 ps fall) |
| Correction ratio r(T) of the trim, -40 C and 125 C against 27 C | 0.80 to 1.24 | 0.79 to 1.26 |
| Trim step at tt, fitted weight of bit 0 | 0.222 mV | 0.222 mV |

The three configurations of the drawn blocks judge one locked row each on
that block's extraction, with the other blocks as schematics. In run s6-ci
each passed drc, lvs and pex and met its row, as given below.

| Block | Area | Wiring capacitance | Row | Worst | Where |
|---|---|---|---|---|---|
| core | 19445 um^2 | 1580.7 fF | core_settling, at most 1000 ns | 387.9 ns | ss_hot |
| ref | 16241 um^2 | 1012.4 fF | ref_startup, at most 50 us | 11.08 us | ss_cold, 10 us ramp |
| outstage | 7688 um^2 | 605.3 fF | outstage_phase_margin, at least 50 deg | 85.0 deg | ff_cold, 1.3 V |
| trimdac | 10219 um^2 | 1499.5 fF | trimdac_settling, at most 1000 ns | 389.3 ns | ss_hot |

## 3 Macro

The macro is one cell, navarch_buffer, drawn by layout/navarch_buffer.tcl
from the four blocks' GDS and signed off alone by
signoff/navarch_macro.toml. Its routes and straps are drawn by hand-chosen
coordinates, and every pin lies on the cell's edge. `make layout` builds it
with the blocks, and Magic writes its LEF abstract beside its GDS.

### 3.1 Floorplan

The cell measures 310.12 x 256.73 um (79617 um^2), of which the four blocks
take 53593 um^2. The core sits at the right, with its input pair at its top
edge. The trim DAC lies below the core on the core's vertical axis, so that
the fold_p and fold_m routes are mirror images of each other, each running
up a 14 um channel beside the core. The reference and the output stage
share the left column, both mirrored, the reference at the bottom, away
from the pair, and the output stage level with the core's o1 pin, its MIM
about 50 um from the pair's n-well. The DAC's switch drivers face the
bottom edge, where the code pins enter.

The placements of the blocks are given below, in um from the cell's lower
left corner.

| Block | x | y | Size | Orientation |
|---|---|---|---|---|
| core | 166.54 | 100.95 | 131.58 x 147.78 | as drawn |
| trimdac | 172.88 | 6.00 | 118.90 x 85.95 | as drawn |
| outstage | 35.56 | 173.69 | 116.98 x 65.72 | mirrored in x |
| ref | 14.01 | 40.37 | 138.53 x 117.24 | mirrored in x |

vdd is brought from the top left corner by a 3 um metal2 trunk down the
left edge, metal3 bands between the output stage and the reference, a
3 um metal3 bus above the core and a trunk at the core's right, which feeds
the core's own 3 um vdd track and the DAC. vss runs on a 3 um metal2 trunk
beside it to a 3 um bus along the bottom edge. The idle supply current is
0.5 mA, so every strap carries well under its rating.

### 3.2 Pins

The pins lie on the edges in the macro's port order, as listed below.

| # | Pin | Edge | Layer | Position (um) | Width (um) |
|---|---|---|---|---|---|
| 1 | vdd | top | metal2 | x 2.00 to 5.00 | 3.0 |
| 2 | vss | bottom | metal2 | x 7.00 to 10.00 | 3.0 |
| 3 | inp | top | metal2 | x 224.91 to 225.91 | 1.0 |
| 4 | out | left | metal3 | y 174.81 to 175.81 | 1.0 |
| 5 | en | bottom | metal3 | x 231.28 to 231.78 | 0.5 |
| 6 to 11 | t5 to t0 | bottom | metal3 | x 193.68 to 226.18, on a 6.4 um pitch from t5 | 0.5 |

inm and fb are one net inside the cell, joined by a metal3 route over the
top of the core from the output stage's divider tap to the core's inm pin.

### 3.3 Routes

Each route's capacitance is the capacitance of its net in the macro's
extraction less that of the same net in the blocks' own extractions. The
configurations that keep the four leaf layouts attach these values to the
routes from benches/lib/routes.spice, which `make routes ROUTESNAME=...`
generates. They replaced estimates of 10 fF to 30 fF and are given below
(run s7-routes).

| Route | Joins | Capacitance (fF) |
|---|---|---|
| ibias_n | ref to core | 2.8 |
| ibias_p | ref to core, round the core's bottom | 30.7 |
| pbias | core to output stage and DAC | 16.1 |
| fold_p | DAC to core | 15.2 |
| fold_m | DAC to core | 15.8 |
| o1 | core to output stage | 1.7 |
| out | output stage to the pin | 3.6 |
| fb | output stage's divider tap to the core's inm | 22.5 |
| inp | pin to the core | 1.7 |

The macro's extraction keeps the coupling between routes and to the
blocks' inner nets, which the include lumps to vss.

### 3.4 Sign-off of the macro

In run s7-macro the macro passed lock, lef, pex, lvs and drc, and its row
macro_settling, the settle bench on the whole extracted macro, was met with
403.64 ns at worst (ss_hot) against the limit of 1000 ns. The extraction
holds 4900 fF of wiring capacitance. The planted fault fold_crossed, which
takes the DAC end of each fold route to the other fold's pin in the layout
script, is caught by lvs.

### 3.5 Views

`make views` builds the views that a chip team integrates into
build/views, from source, as listed below. None is committed.

| View | File | Made by | Use |
|---|---|---|---|
| Layout | navarch_buffer.gds | Magic, layout/navarch_buffer.tcl | placement and streaming out |
| Abstract | navarch_buffer.lef | Magic's `lef write -hide` | place and route |
| Schematic | navarch_buffer.spice | the macro's and the four blocks' subcircuits | LVS of the top level, simulation |
| Extracted netlist | navarch_buffer_extracted.spice | `signoff extract signoff/navarch_macro.toml` (capacitance only) | simulation with the drawn wiring |
| Behavioural model | navarch_buffer.va, navarch_buffer.osdi | OpenVAF | long simulations in ngspice |
| Verilog stub | navarch_buffer.v | models/verilog_stub.tcl from the schematic's port list, read back by Yosys | the digital top level, as a black box |

## 4 Blocks

The core is drawn in Magic from the kit's device generators by
layout/core.tcl, which places three part cells and routes them, and
`make layout` builds it into build/layout. layout/core_pair.tcl draws the
pair, the tail and the pbias diode, layout/core_fold.tcl the NMOS sinks,
cascodes and their bias, and layout/core_mirror.tcl the PMOS mirror with its
cascodes and bias, and the ibias_p diode with its copies in a cell of their
own. layout/draw.tcl holds the drawing helpers that every block's script
shares. layout/ref.tcl, layout/outstage.tcl and layout/trimdac.tcl draw the
other three blocks in the same way, each in a folder of its own under
build/layout, and each has its own configuration (section 4.4). The
estimated wire loads that stay in navarch_amp are those of the routes
between blocks, each with its reason in cells/navarch_buffer.spice.

The extractions hold capacitance only. They leave out every resistance
(wiring, contacts, vias and the MIM's plates), and each MIM is simulated by
the kit's capacitor model with no parasitic elements of its own beyond the
wiring capacitance that Magic extracts for the metal round it. Magic
extracts the poly resistors as the kit's width-specific models
(res_high_po_1p41 and res_high_po_0p35) where the schematics give
res_high_po with that width, which LVS accepts as the same device.

![Drawn core](doc/core_layout.png)

### 4.1 Floorplan

The NMOS group lies at the bottom inside its own vss p+ ring, with a vdd n+
ring round it. Above it a channel of metal3 tracks joins the parts. The pair
is placed on the NMOS group's vertical axis, with the mirror to its left and
the ibias_p diode to its right. Every n-well (pair, tail, mirror, ibias_p
diode) is surrounded by a vss p+ ring, which is strapped to a vss track.

The pair's sixteen 8.5/0.5 um fingers sit in four rows of four, ABAB and
BABA, inside a ring of dummies, in their own n-well tied to the tail. In
every row each drain of one half faces a drain of the other half at the
kit's minimum diffusion spacing, which tests/dcc.test checks on the built
layout. The same test fails a common-centroid array with the drains apart,
same-half drains facing, drains of the other half at twice the spacing, a
flipped finger, and a missing, unreadable or pair-less layout.

The tail is drawn as four rows of eleven 10/1 um fingers, the finger of
every pbias copy. The pbias diode's four fingers sit in pairs in the two
middle rows, at the common centre of the tail.

The mirror is drawn as two rows of ten 10/2 um fingers, each row between
two single-finger dummies whose terminals are all on vdd. In the lower row
the drains alternate between pmir1 and pmir2 from pmir1 at the left, and the
upper row takes them in the opposite order. Each side thus has five fingers
in each row, and both sides have the same centroid in x and in y. The gate
contacts of the two rows face each other across the gap between them and
share one metal1 bar. An n+ tap bar runs between the cascodes and the lower
row, because the ring alone leaves the middle of that row more than 15 um
from an n-tap (LU.3). The finger count a side, which must be even, the
width and the length are set at the top of layout/core_mirror.tcl. Twelve
fingers a side in the same two rows also passed drc and lvs against a
schematic changed to match, which was not kept, and left the core's outline
unchanged (run s4-twelve).

The inp and inm trunks are mirror images about the pair's centre, and each
is crossed by the lines of its own half only. The fold_p and fold_m routes
are mirror images about the NMOS group's axis. In every sink and cascode row
the two fold buses change height at the centre, so that both flank risers
end on the same bus. There one net crosses the other on a short run of
metal3, fold_m in the lower sink row and the cascode row and fold_p in the
upper sink row.

### 4.2 Ports and inner nets

Every port lies on the cell's edge, numbered in the subcircuit's order, as
listed below.

| # | Port | Edge | Layer |
|---|---|---|---|
| 1 | vdd | right, on its own 3 um track | metal3 |
| 2 | vss | bottom, on the NMOS group's p+ ring | metal2 |
| 3 | inp | top | metal1 |
| 4 | inm | top | metal1 |
| 5 | ibias_n | left | metal3 |
| 6 | ibias_p | right | metal3 |
| 7 | o1 | left | metal3 |
| 8 | fold_p | left | metal3 |
| 9 | fold_m | right | metal3 |
| 10 | pbias | left and right, one track across the cell | metal3 |

The inner nets tail, mir, pmir1, pmir2, sink_gate, ncas_gate, pcas_gate,
pcas_head and ncas_foot are labelled in the cell, so that the benches can
probe and strike them on the extraction.

### 4.3 Figures

The figures of the drawn core are given below. They come from run
s4-layout2 (signoff/navarch_core.toml), and the capacitances of single nets
are the sums of each net's capacitors in the extraction that
`signoff extract` writes at the same commit.

| Figure | Value |
|---|---|
| Area | 19445 um^2 |
| Wiring capacitance in the extraction | 1580.7 fF in 92 capacitors |
| Devices in the extraction | 208 (184 of the schematic and 24 dummies), each matched finger a device of its own |
| inp, inm | 23.06 fF, 22.64 fF |
| fold_p, fold_m | 237.44 fF, 238.32 fF |
| pmir1, pmir2 | 59.76 fF, 59.31 fF |
| mir | 103.68 fF |
| drc, lvs, pex | pass |
| core_settling, extracted core in the whole amplifier | 382.50 ns worst (ss_hot), 168.06 ns least |
| Planted layout fault (one pair finger's drain strapped to the other half) | caught by lvs |

inp carries 0.42 fF more than inm because, in every row of the pair, the
fold_p line runs nearer the gate lines than the fold_m line does.

### 4.4 The other blocks

The reference, the output stage and the trim DAC are drawn by
layout/ref.tcl, layout/outstage.tcl and layout/trimdac.tcl, and each is
signed off alone by signoff/navarch_ref.toml, navarch_outstage.toml and
navarch_trimdac.toml (section 2). Every cell that a script creates carries
its block's name as a prefix, so that the four GDS files can be read into
one macro. The extraction of each block, read after `signoff extract` at commit 402b9dc,
keeps every matched finger, resistor unit and MIM unit a device of its own:
108 devices in the output stage (80 load and 8 drive fingers, four
18 x 18 um MIM units, the 2 kohm nulling resistor at l = 7.5 um, thirteen
divider units and two dummies), 88 in the reference (75 of the schematic and
13 dummies) and 176 in the DAC (100 splitter units of 4/8 um including 36
dummies, which the schematic lists too, 2 sources and 74 switch and driver
devices).

![Drawn reference](doc/ref_layout.png)

![Drawn output stage](doc/outstage_layout.png)

![Drawn trim DAC](doc/trimdac_layout.png)

The faults startup_disabled, miller_to_vss and trim_bits_swapped are each
planted as the same slip in the block's layout script and its schematic, and
remade with `make layout`, so that the block's own LVS still matches and its
row catches it. The output stage's configuration adds a layout fault, the
fb tap strapped one unit low along the divider's top string, which lvs
catches.

## 5 Use

The commands below are run from the project's root.

| Command | What it does |
|---|---|
| `make` | builds the layout and runs every bench at the typical corner through `signoff sim`, then prints the results table |
| `make test` | builds the layout, runs the unit tests, every configuration in signoff/ through `signoff run`, and prints signoff/pending |
| `make layout` | draws the four blocks and the macro into build/layout |
| `make picture` | redraws doc/CELL_layout.png of each drawn block and of the macro from its built layout |
| `make views` | builds the macro's views into build/views (section 3.5) |
| `make routes ROUTESNAME=...` | extracts the blocks and the macro and regenerates benches/lib/routes.spice (section 3.3) |
| `make crossings` | runs each block's shortest bench at the crossing corners (doc/crossings.rst) |
| `make design` | reruns the design decks behind the figures of doc/notes and doc/design_review.rst |
| `make model` | compiles models/navarch_buffer.va with OpenVAF into build/model |
| `make records-transfer`, `make records-settling`, `make records-startup`, `make records-strike` | the records too long for CI (doc/records.rst) |
| `make datasheet RUN=... CORERUN=... RUNNAME=... TRANSFERNAME=... TRANSFERRUN=... STRIKENAME=... STRIKERUN=...` | redraws the plots and regenerates doc/datasheet.md from the run folders of both configurations and the record runs |

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. It also needs ngspice 45,
OpenVAF, Magic with the kit's sky130A set-up, KLayout's Python module,
tclsh 8.6 and tcllib. `make datasheet` also needs Debian's gnuplot-nox,
which nothing in the project installs.
`.ci/run` installs the Debian packages and runs `make test`. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which `make test` prints at the
end. The macro has no logic (the code and enable are pins, decoded in
transistors by the DAC), so there is no RTL and no OpenROAD flow.

## 6 Runs

The figures in this file and in doc/ name the runs below. The datasheet's
tables and plots were generated from run s6-ci, run s4-ci for comparison,
and the record runs s6-rec-strike, s6-rec-transfer, s4-rec-settling and
s4-rec-startup by `make datasheet RUN=... CORERUN=... RUNNAME=s6-ci
TRANSFERNAME=s6-rec-transfer TRANSFERRUN=... STRIKENAME=s6-rec-strike
STRIKERUN=...` after that run, on a copy of its run folders. Runs named d0 to d3 and t2 are defined in the notes
on the split-strike attempts (doc/notes/dcc_attempt_1.rst to
dcc_attempt_3.rst and dcc_nodes.rst).

| Run | What was run | Commit | Duration | Verdict |
|---|---|---|---|---|
| s1-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-23, all four blocks as schematics | 6773def | 15 min 32 s | SIGNOFF OPEN (model_settling pending) |
| s2-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, core extracted | 539edb2 | 14 min 41 s | navarch_buffer SIGNOFF OPEN (model_settling pending), navarch_core SIGNOFF PASS |
| s3-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, core extracted, model fitted at each corner | 1a983c1 | 12 min 31 s | navarch_buffer SIGNOFF PASS, navarch_core SIGNOFF PASS |
| s3-ci2 | `.ci/run` in a fresh clone of the commit that added the generated datasheet, 8 cores, 2026-12-24; every figure identical to s3-ci | 502b672 | 13 min 39 s | navarch_buffer SIGNOFF PASS, navarch_core SIGNOFF PASS |
| s4-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, the redrawn core extracted | 4f284e8 | 20 min 5 s | navarch_buffer SIGNOFF PASS (dcc_split stretch printed as missed), navarch_core SIGNOFF PASS, 227 unit tests passed |
| s4-ci2 | `.ci/run` in a fresh clone of the commit with the docs of run s4-ci, 8 cores, 2026-12-24; every row value identical to s4-ci | 40d41a1 | 25 min 19 s | navarch_buffer SIGNOFF PASS, navarch_core SIGNOFF PASS, 227 unit tests passed |
| s6-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, all four blocks extracted | 402b9dc | 17 min 13 s (121 CPU-min) | navarch_buffer, navarch_core, navarch_ref, navarch_outstage and navarch_trimdac SIGNOFF PASS (dcc_split stretch printed as missed), 231 unit tests passed |
| s6-full | `signoff run signoff/navarch_buffer.toml -j 6` in the working copy, all four blocks extracted, before the model fit raised c2 | 056faea | 22 min 1 s on 6 cores | SIGNOFF FAIL: model_settling had no value at ff_cold and ff_hot (fit missed both phases); every other row met, 3 of 3 faults caught |
| s6-model | `signoff sim signoff/navarch_buffer.toml model --corner ff_cold,ff_hot,tt -j 3`, the fit raising c2 | 402b9dc | about 2 min | model_settling 3.89 % at worst, c2 0.2 pF at ff_cold |
| s6-time-ref, s6-time-dac, s6-time-out | `signoff sim signoff/navarch_buffer.toml strike --corner tt --at vhold=1.3 --at tfall=2e-10 -j 1` and `trim --corner tt --samples 0 -j 1`, each with the block's layout key removed and present, timed by /usr/bin/time; for the output stage the strike at all four points of tt and no trim run | branches draw-ref, draw-trimdac and draw-outstage, before their last commits | 0.5 min to 13 min a run | strike 145.9 s against 167.7 s CPU (ratio 1.15) and trim 33.9 s against 44.8 s (1.32) with the reference extracted; strike 170.3 s against 232.1 s (1.36) with the DAC extracted; strike 672.7 s against 779.0 s (1.16) with the output stage extracted |
| s6-ref, s6-dac | `signoff run` of navarch_ref.toml and navarch_trimdac.toml on the branches that drew them, `-j 2` | fa6cf18, 13c6bea | not recorded | SIGNOFF PASS |
| s6-rec-strike, s6-rec-transfer | the commands of `make records-strike` and `records-transfer`, all four blocks extracted (doc/records.rst) | 402b9dc | 3 min 14 s and 53 s | records only |
| s4-fingers | `signoff sim records/navarch_records.toml fingers --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` | d38bbbf | 5 s | record only |
| s4-strike-time | `signoff sim signoff/navarch_buffer.toml strike --corner ss_hot --at vhold=1.3 --at tfall=2e-10 -j 1`, timed, first drawn core, machine partly loaded | d34e156 | 2 min 46 s | strike_recovery 388.03 ns, as in s2-ci |
| s4-miller | `signoff sim signoff/navarch_buffer.toml settle loop supply` at the five corners with the 2.6 pF Miller capacitor, redrawn core with ten 10/1 fingers a side | ea5689f | about 2 min on 2 cores | settling 386 ns at ss_hot, phase margin 86.2 deg or more |
| s4-devices | `signoff sim records/navarch_records.toml devices --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, the Miller capacitor of 36 um square | ea5689f | 10 s | record only: 2.31 pF to 2.93 pF, 2.61 pF at tt |
| s4-bitstrike | `signoff sim records/navarch_records.toml bitstrike --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vhold=0.5,1.3 --at tfall=2e-10,9e-9 -j 8`, steered nodes of trim bits 0 to 4 | c1d02c5 | 5 min 12 s | record only: every strike back within 208.2 ns (ss_hot, bit 4 p+, 9 ns fall), peaks up to 90.2 mV |
| s4-pulse-check | a copy of the strike bench with a copy of its pulse into 1 pF, two junctions, tt, out at 1.3 V, both falls; then the same with the breakpoints removed from the pulse include | 833e9d6, then 2bd6975 | about 1 min each | 1.41 pC and 1.45 pC delivered for 201.8 fC with the 200 ps fall, 0.199 pC with 9 ns; the broken pulse fails the run |
| s4-dcc-rerun | `signoff sim signoff/navarch_buffer.toml dcc --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1` on copies with each mirror tried | 5c55193 | about 10 min each | dcc_split missed with every mirror (stretch) |
| s4-nodes, s4-nodes-old | `signoff sim records/navarch_records.toml dccnodes` (doc/notes/dcc_nodes.rst, section 6) | f65efc1, 5c55193 | about 3 min on 2 cores | record only |
| s4-trim | `signoff sim signoff/navarch_buffer.toml trim -j 4`, redrawn core | f65efc1 | 19 min on 4 cores | offset_trimmed 0.840 mV, as in s4-ci |
| s4-rec-strike, s4-rec-settling, s4-rec-startup, s4-rec-transfer | `make records-strike`, `records-settling`, `records-startup` and `records-transfer` (doc/records.rst) | 3341e07, 957713e, 957713e, 4f284e8 | not recorded | records only; the hold capacitor misses 1 us at ss_cold on steps that end near 0.9 V |
| s4-crossings | the command of `make crossings` with `-j 4` | 957713e | 4 min 38 s | every row met (doc/crossings.rst) |
| s4-make | `make` and, in another fresh clone, `make unit` | aafa9ab | 6 min 39 s and 30 s | every bench ran; 227 unit tests passed |
| s4-layout | `signoff run signoff/navarch_core.toml` in the working copy, 2026-12-24, the redrawn core | 5978483 | 38 s | navarch_core SIGNOFF PASS |
| s4-layout2 | `signoff run signoff/navarch_core.toml -j 2` in a clean working copy, 2026-12-24, the mirror at ten 10/2 um fingers a side in two rows | d7dc08e | 53 s on 2 cores | navarch_core SIGNOFF PASS |
| s4-twelve | `signoff run signoff/navarch_core.toml --only drc,lvs -j 2` with twelve fingers a side in the layout script and the schematic | b73cd99 with those changes | 19 s | drc and lvs pass, area 19445 um^2 |
| s2-schematic | `signoff sim signoff/navarch_buffer.toml` with `--schematic` at the five corners: settle, loop, strike, dcc, supply, startup and refstep, then trim at tt, ss_cold and ff_hot | 539edb2 | 7 min 50 s and 3 min 15 s, beside other runs | every binding row met |
| s2-design | `make design` | 539edb2 | 1 min 21 s | records only |
| s4-pulse | copies of the bias strike deck at tt, ncascode n+ junction, with the strike bench's 2 ns step, with and without breakpoints through the pulse, charge delivered by a copy of the pulse into 1 pF | 352bfd9 with a draft of the bias strike deck | 6.5 s to 13.8 s a run | record only (doc/notes/bias_strike.rst) |
| s4-biasstrike | `signoff sim signoff/navarch_buffer.toml biasstrike --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at tfall=2e-10,9e-9 -j 2`, reference without the ncascode capacitors | a9e225f | 9 min 35 s on 2 cores, 18.9 CPU-min | bias_strike_recovery met, 2361.9 ns |
| s4-startup | `signoff sim signoff/navarch_buffer.toml startup -j 2` (every start-up row at its own corners, mismatch included) | a9e225f | 3 min 53 s on 2 cores | startup, startup_mismatch and core_bias_startup met |
| s4-strike-charge | a copy of the strike bench with a copy of its pulse into 1 pF, at tt, out at 0.5 V, 200 ps fall (the 9 ns fall stopped after four runs) | 03361b3 | about 3 min | record only (doc/notes/bias_strike.rst) |
| s4-mech | the ncascode run of the bias strike deck at ss_cold, 9 ns fall, with ncascode, the reference resistor and the bias lines saved | 03361b3 | 15 s | record only |
| s5-two-gates | s4-mech and the start-up deck at ss_cold (10 us ramp) with two of the four ncascode capacitors | ccd0253 less two capacitors | 15 s each | record only |
| s5-biasstrike | as s4-biasstrike | ccd0253 | 10 min 32 s on 2 cores, 20.9 CPU-min | bias_strike_recovery met, 1325.9 ns |
| s5-startup | as s4-startup | ccd0253 | 4 min 5 s on 2 cores | startup, startup_mismatch and core_bias_startup met |
| s5-startup-crossings | `signoff sim records/navarch_records.toml startup --corner` the eight crossings, tt_cold and tt_hot `--samples 0 -j 2` | 9a3b013 | 2 min 37 s on 2 cores | startup 11.57 us and core_bias_startup 11.88 us at worst (ss_cold_rclow, 10 us ramp) |
| s5-settle | `signoff sim signoff/navarch_buffer.toml settle loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` | ccd0253 | 1 min 18 s on 2 cores | gain 9.9992 to 9.9996, settling 474.9 ns (ss_hot), phase margin 80.8 deg (ff_cold, 1.3 V) |
| s5-refstep | `signoff sim signoff/navarch_buffer.toml refstep supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` | ccd0253 | 1 min 43 s on 2 cores | supply current 0.463 mA at tt; reference_step_recovery not judged, its 0.0145 us taken for a missing prefix |
| s5-refstep2 | `signoff sim signoff/navarch_buffer.toml refstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, refstep's recovery_us listed in as_printed | 9a3b013 | 1 min 42 s on 2 cores | reference_step_recovery 0.0145 us, ringing 0.014 % |
| s5-trim | `signoff sim signoff/navarch_buffer.toml trim --corner tt --samples 0 -j 2` | ccd0253 | 31 s | nominal sample: code 32, residual 0.002 mV to 0.246 mV, step ratio 0.79 to 1.26 |
| s3-rec-settling, s3-rec-startup, s3-rec-strike, s3-rec-transfer | `make records-settling`, `make records-startup`, `make records-strike` and `make records-transfer` (doc/records.rst) | 539edb2 with the model and record files of 1a983c1 | not recorded | records only; the hold capacitor misses 1 us at ss_cold on steps that end near 0.9 V |

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level navarch_buffer.spice |
| layout/ | Magic Tcl scripts that draw the four blocks and the macro |
| benches/ | ngspice decks, their Tcl measurements (post/, lib/), the trim command bench and the design decks (design/) |
| tester/ | the tester's trim search |
| signoff/ | the configurations, the copies of the locked limits and the pending list |
| crossings/, records/ | configurations of the project's own for `signoff sim` outside CI |
| models/ | the Verilog-A model of the macro and the generator of its Verilog stub |
| tests/ | unit tests (tcltest), cases written here (cases/) and planted faults (faults/) |
| doc/ | datasheet (generated by doc/datasheet/ from its template), design review, crossings, records, notes on design failures, plots and the scripts that draw them (plots/) |
