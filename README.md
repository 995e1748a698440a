# navarch-buffer

![The macro navarch_buffer, 288.57 x 256.73 um](doc/navarch_buffer_layout.png)

navarch-buffer is a radiation-hardened ADC driver macro on SKY130 (sky130A,
nfet_01v8 and pfet_01v8 with res_high_po and cap_mim_m3_1). It is a
folded-cascode two-stage amplifier in a non-inverting gain of 10 that settles
to 0.1 % in 1 us into the sampling capacitor of a SAR ADC. The input pair is a
differential charge cancellation (DCC) array of sixteen 8.5/0.5 um fingers, so
that one ion track deposits charge on both halves and appears as common mode.
A 6-bit current-steering DAC into the folding nodes trims the offset once on
the production tester. The macro is delivered as one hard cell with its GDS,
LEF abstract, netlists, a Verilog-A model and a Verilog stub (section 4).

The [navarch-buffer datasheet](doc/datasheet.md) gives the electrical
characteristics at every corner, the curves, the application notes, the
radiation figures and the layout. The documents are listed in section 6.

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

## 2 Pins

The pins are listed below in the macro's port order.

| # | Pin | Direction | Function |
|---|---|---|---|
| 1 | vdd | supply | 1.62 V to 1.98 V |
| 2 | vss | supply | 0 V, also the substrate |
| 3 | inp | input | 50 mV to 130 mV for an output of 0.5 V to 1.3 V |
| 4 | out | output | drives the ADC's sampling gate and 2 pF |
| 5 | en | input | trim enable, active high |
| 6 to 11 | t5 ... t0 | input | trim code, offset binary, t5 is the MSB, code 32 at mid-range |

The logic inputs are full-swing CMOS levels and are decoded by transistor
switch drivers inside the DAC, so the macro holds no logic.

## 3 Results

The table below gives the worst figure of each row of the specification
over its corners in run s8-ci, `.ci/run` in a fresh clone of commit 365a5d0.
All four blocks are simulated as extracted from their layouts (capacitance
only), with the route capacitances that the macro's extraction gives them.
The rows and their conditions are those of the locked limits. Earlier runs
are named in the navarch-buffer run log.

| Row of the specification | Limit | Worst | Where |
|---|---|---|---|
| Closed-loop gain, typical corner | 9.95 to 10.05 | 9.9994 | tt |
| Closed-loop gain, every corner | 9.95 to 10.05 | 9.9992 | ss_hot |
| Settling of 0.5 V to 1.3 V and back to 0.1 %, on out and on the hold capacitor | at most 1000 ns | 390.41 ns | ss_hot |
| Phase margin, loop broken at fb, out held at 0.5 V and 1.3 V | at least 50 deg | 81.72 deg | ff_cold, 1.3 V |
| Reference start-up after the supply reaches 1.62 V, 10 us and 1 ms ramps | at most 50 us | 12.34 us | ss_cold, 10 us ramp |
| Trimmed input offset, 30 samples, -40 C to 125 C, 1.62 V to 1.98 V | at most 1.5 mV | 0.805 mV | tt sample 4 |
| Untrimmed input offset, 30 samples (printed) | none | -3.01 to 2.45 mV | ff_hot sample 24, ss_cold sample 4 |
| Recovery within 2 mV after 201.8 fC on any single drain | at most 3000 ns | 211.8 ns | ss_hot, 200 ps fall, out at 0.5 V |
| Split strike against single drain, 403.6 fC (stretch, estimate), 200 ps fall | at most 35 % | 45.2 % (missed) | ss_cold |
| The same, 9 ns fall | at most 35 % | 22.7 % | ss_cold |
| Supply current, idle | at most 0.8 mA | 0.494 mA | tt |
| Model settling against the transistors | at most 15 % | 6.72 % | ss_cold |
| Macro settling, the whole macro extracted as one cell | at most 1000 ns | 390.42 ns | ss_hot |

The stretch row stays open after four recorded attempts, three on the
mirror and one with capacitance on the folds (the notes DCC split strike,
attempts 1 to 4). The project's own rows are given
below for the same run.

| Row of the project | Limit | Worst | Where |
|---|---|---|---|
| Output noise at the hold capacitor, 1 Hz to 1 GHz, out at 0.5 V, 0.9 V and 1.3 V (estimate from .noise) | at most 781 uV rms | 769.7 uV | ff_hot, 0.5 V |
| Lowest output with the incremental gain within 0.1 % of its value at 0.9 V | at most 0.5 V | 0.179 V | ff_hot |
| Highest output with the incremental gain within 0.1 % of its value at 0.9 V | at least 1.3 V | 1.503 V | ss_hot |
| Gain of each trimmed mismatch sample, 90 samples | 9.95 to 10.05 | 9.970 to 10.020 | ff_hot, samples 14 and 28 |
| Start-up with 10 fixed-seed mismatch samples at ss_cold, both ramps | at most 50 us | 14.00 us | sample 10, 10 us ramp |
| pbias and sink_gate within 1 % after the supply reaches 1.62 V | at most 50 us | 12.73 us | ss_cold, 10 us ramp |
| Reference current back within 1 % after a 0.1 V supply step in 1 ns | at most 50 us | 0.268 us | ss_cold |
| Ringing of the reference current after that step | at most 10 % | 0.053 % | ss_cold |
| Recovery within 2 mV after 201.8 fC on any junction of the reference or the core's bias, out at 0.9 V | at most 3000 ns | 1205.4 ns | ss_cold, 200 ps fall |
| Weight of each trim bit against the next lower bit, fitted model | 1.5 to 2.5 | 1.9989 to 1.9999 | tt |
| Supply rejection at 1 kHz, referred to the input (printed) | none | -57.5 dB | ss_cold |

Each drawn block is signed off alone as well, on its own extraction with
the other blocks as schematics, and the macro as one cell. In run s8-ci
every configuration passed drc, lvs and pex and met its row, as given below.

| Cell | Area | Wiring capacitance | Row | Worst | Where |
|---|---|---|---|---|---|
| core | 19445 um^2 | 1803.4 fF | core_settling, at most 1000 ns | 374.6 ns | ss_hot |
| ref | 14076 um^2 | 975.9 fF | ref_startup, at most 50 us | 15.33 us | ss_cold, 10 us ramp |
| outstage | 6351 um^2 | 609.9 fF | outstage_phase_margin, at least 50 deg | 83.07 deg | ff_cold, 1.3 V |
| trimdac | 10219 um^2 | 1499.5 fF | trimdac_settling, at most 1000 ns | 376.7 ns | ss_hot |
| navarch_buffer | 74085 um^2 | 5082.4 fF | macro_settling, at most 1000 ns | 390.4 ns | ss_hot |

Run s8-ci took 27 min 2 s on 8 cores, with 368 unit tests passed, and every
configuration ended in SIGNOFF PASS. The planted faults were caught:
startup_disabled, miller_to_vss and trim_bits_swapped by their rows, the
core's and the output stage's layout faults and the macro's crossed folds
by lvs. Magic's antenna check counted no violation on the four blocks and
the macro. The items still open are listed in signoff/pending, which CI
prints at the end.

## 4 Views

`make views` builds the views that a chip team integrates into
build/views, from source, as listed below. None is committed.

| View | File | Made by | Use |
|---|---|---|---|
| Layout | navarch_buffer.gds | Magic, layout/navarch_buffer.tcl with the four blocks' scripts | placement and streaming out |
| Abstract | navarch_buffer.lef | Magic's `lef write -hide` | place and route |
| Schematic | navarch_buffer.spice | the macro's and the four blocks' subcircuits | LVS of the top level, simulation |
| Extracted netlist | navarch_buffer_extracted.spice | `signoff extract signoff/navarch_macro.toml` (capacitance only) | simulation with the drawn wiring |
| Behavioural model | navarch_buffer.va, navarch_buffer.osdi | OpenVAF | long simulations in ngspice, with a model card of the corner's parameters from datasheet section 5.4 |
| Verilog stub | navarch_buffer.v | models/verilog_stub.tcl from the schematic's port list, read back by Yosys | the digital top level, as a black box |

## 5 Commands

The commands below are run from the project's root.

| Command | What it does |
|---|---|
| `make` | builds the layout and runs every bench at the typical corner through `signoff sim`, then prints the results table |
| `make test` | builds the layout and the model, runs the unit tests, builds the views, runs the antenna check, runs every configuration in signoff/ through `signoff run`, and prints signoff/pending |
| `make layout` | draws the four blocks and the macro into build/layout, with the macro's LEF |
| `make views` | builds the macro's views into build/views (section 4) |
| `make antenna` | runs Magic's antenna check on each block and on the macro and prints the count of violations |
| `make routes ROUTESNAME=...` | extracts the blocks and the macro and regenerates benches/lib/routes.spice |
| `make picture` | redraws doc/CELL_layout.png of each drawn block and of the macro from its built layout |
| `make model` | compiles models/navarch_buffer.va with OpenVAF into build/model |
| `make unit` | runs the unit tests alone |
| `make crossings` | runs each block's shortest bench at the crossing corners |
| `make design` | reruns the design decks behind the figures of the notes and the design review |
| `make records-settling`, `records-load`, `records-startup`, `records-strike`, `records-transfer` | the records too long for CI (navarch-buffer records) |
| `make datasheet RUN=... CORERUN=... RUNNAME=...` and the record runs' names and folders | redraws the plots and regenerates doc/datasheet.md from the run folders |

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending. The project also needs ngspice 45, OpenVAF,
Magic with the kit's sky130A set-up, Yosys, KLayout's Python module,
tclsh 8.6 and tcllib. `make datasheet` also needs Debian's gnuplot-nox,
which nothing in the project installs. `.ci/run` installs the Debian
packages that CI uses and runs `make test`. The macro has no logic, so there
is no RTL and no OpenROAD flow.

## 6 Documents

The project's documents are listed below.

| Title | File | Contents |
|---|---|---|
| navarch-buffer datasheet | doc/datasheet.md | characteristics, curves, application notes, radiation, layout, open items (generated from doc/datasheet/) |
| navarch-buffer design review | doc/design_review.rst | every review finding with its fix and the run or test that covers it |
| navarch-buffer run log | doc/runs.md | every run that a figure names, with its command, commit, duration and verdict |
| navarch-buffer records | doc/records.rst | the records too long for CI |
| navarch-buffer crossings | doc/crossings.rst | the shortest benches at the crossing corners |
| Notes | doc/notes/ | one short note a design failure or decision, with its cause and fix |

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
