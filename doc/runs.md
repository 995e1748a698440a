<!-- =========================================================================
     runs.md  Runs behind the project's figures
     ========================================================================= -->

# navarch-buffer run log

Every figure in the README, the datasheet and doc/ names one of the runs
below. A run is named by its session (s1 to s9) and what it ran. The
commit is the one that the run's working tree held. A run on a tree with
uncommitted changes, or on a branch that no longer exists, is marked as
not reproducible from the repository. Its figures stand as records of that
run only, and every figure that a row of the specification judges has been
remade since by a CI run of a clean commit. Runs named d0 to d3 and t2 are
defined in the notes DCC split strike, attempts 1 to 3, and Inner nodes
under the DCC strikes.

The table lists each run, in the order of the sessions.

| Run | What was run | Commit | Duration | Verdict |
|---|---|---|---|---|
| s1-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-23, all four blocks as schematics | 6773def | 15 min 32 s | SIGNOFF OPEN (model_settling pending) |
| s2-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, core extracted | 539edb2 | 14 min 41 s | navarch_buffer SIGNOFF OPEN (model_settling pending), navarch_core SIGNOFF PASS |
| s2-schematic | `signoff sim signoff/navarch_buffer.toml` with `--schematic` at the five corners: settle, loop, strike, dcc, supply, startup and refstep, then trim at tt, ss_cold and ff_hot | 539edb2 | 7 min 50 s and 3 min 15 s, beside other runs | every binding row met |
| s2-design | `make design` | 539edb2 | 1 min 21 s | records only |
| s3-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, core extracted, model fitted at each corner | 1a983c1 | 12 min 31 s | navarch_buffer SIGNOFF PASS, navarch_core SIGNOFF PASS |
| s3-ci2 | `.ci/run` in a fresh clone of the commit that added the generated datasheet, 8 cores, 2026-12-24; every figure identical to s3-ci | 502b672 | 13 min 39 s | navarch_buffer SIGNOFF PASS, navarch_core SIGNOFF PASS |
| s3-rec-settling, s3-rec-startup, s3-rec-strike, s3-rec-transfer | `make records-settling`, `make records-startup`, `make records-strike` and `make records-transfer` (navarch-buffer records) | 539edb2 with the model and record files of 1a983c1 (a mixed tree, not reproducible as one commit) | not recorded | records only; the hold capacitor misses 1 us at ss_cold on steps that end near 0.9 V |
| s4-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, the redrawn core extracted | 4f284e8 | 20 min 5 s | navarch_buffer SIGNOFF PASS (dcc_split stretch printed as missed), navarch_core SIGNOFF PASS, 227 unit tests passed |
| s4-ci2 | `.ci/run` in a fresh clone of the commit with the docs of run s4-ci, 8 cores, 2026-12-24; every row value identical to s4-ci | 40d41a1 | 25 min 19 s | navarch_buffer SIGNOFF PASS, navarch_core SIGNOFF PASS, 227 unit tests passed |
| s4-fingers | `signoff sim records/navarch_records.toml fingers --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` | d38bbbf | 5 s | record only |
| s4-strike-time | `signoff sim signoff/navarch_buffer.toml strike --corner ss_hot --at vhold=1.3 --at tfall=2e-10 -j 1`, timed, first drawn core, machine partly loaded | d34e156 | 2 min 46 s | strike_recovery 388.03 ns, as in s2-ci |
| s4-miller | `signoff sim signoff/navarch_buffer.toml settle loop supply` at the five corners with the 2.6 pF Miller capacitor, redrawn core with ten 10/1 fingers a side | ea5689f | about 2 min on 2 cores | settling 386 ns at ss_hot, phase margin 86.2 deg or more |
| s4-devices | `signoff sim records/navarch_records.toml devices --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, the Miller capacitor of 36 um square | ea5689f | 10 s | record only: 2.31 pF to 2.93 pF, 2.61 pF at tt |
| s4-bitstrike | `signoff sim records/navarch_records.toml bitstrike --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vhold=0.5,1.3 --at tfall=2e-10,9e-9 -j 8`, steered nodes of trim bits 0 to 4 on the schematic DAC, before the DAC was drawn | c1d02c5 | 5 min 12 s | record only: every strike back within 208.2 ns (ss_hot, bit 4 p+, 9 ns fall), peaks up to 90.2 mV |
| s4-pulse-check | a copy of the strike bench with a copy of its pulse into 1 pF, two junctions, tt, out at 1.3 V, both falls; then the same with the breakpoints removed from the pulse include | 833e9d6, then 2bd6975 | about 1 min each | 1.41 pC and 1.45 pC delivered for 201.8 fC with the 200 ps fall, 0.199 pC with 9 ns; the broken pulse fails the run |
| s4-dcc-rerun | `signoff sim signoff/navarch_buffer.toml dcc --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1` on copies with each mirror tried | 5c55193 | about 10 min each | dcc_split missed with every mirror (stretch) |
| s4-nodes, s4-nodes-old | `signoff sim records/navarch_records.toml dccnodes` (note Inner nodes under the DCC strikes, section 6) | f65efc1, 5c55193 | about 3 min on 2 cores | record only |
| s4-trim | `signoff sim signoff/navarch_buffer.toml trim -j 4`, redrawn core | f65efc1 | 19 min on 4 cores | offset_trimmed 0.840 mV, as in s4-ci |
| s4-rec-strike, s4-rec-settling, s4-rec-startup, s4-rec-transfer | `make records-strike`, `records-settling`, `records-startup` and `records-transfer` (navarch-buffer records) | 3341e07, 957713e, 957713e, 4f284e8 | not recorded | records only; the hold capacitor misses 1 us at ss_cold on steps that end near 0.9 V |
| s4-crossings | the command of `make crossings` with `-j 4` | 957713e | 4 min 38 s | every row met (navarch-buffer crossings) |
| s4-make | `make` and, in another fresh clone, `make unit` | aafa9ab | 6 min 39 s and 30 s | every bench ran; 227 unit tests passed |
| s4-layout | `signoff run signoff/navarch_core.toml` in the working copy, 2026-12-24, the redrawn core | 5978483 | 38 s | navarch_core SIGNOFF PASS |
| s4-layout2 | `signoff run signoff/navarch_core.toml -j 2` in a clean working copy, 2026-12-24, the mirror at ten 10/2 um fingers a side in two rows | d7dc08e | 53 s on 2 cores | navarch_core SIGNOFF PASS |
| s4-twelve | `signoff run signoff/navarch_core.toml --only drc,lvs -j 2` with twelve fingers a side in the layout script and the schematic | b73cd99 with uncommitted changes (not reproducible from the repository) | 19 s | drc and lvs pass, area 19445 um^2 |
| s4-pulse | copies of the bias strike deck at tt, ncascode n+ junction, with the strike bench's 2 ns step, with and without breakpoints through the pulse, charge delivered by a copy of the pulse into 1 pF | 352bfd9 with an uncommitted draft of the bias strike deck (not reproducible from the repository) | 6.5 s to 13.8 s a run | record only (note Strikes on the bias network) |
| s4-biasstrike | `signoff sim signoff/navarch_buffer.toml biasstrike --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at tfall=2e-10,9e-9 -j 2`, reference without the ncascode capacitors | a9e225f | 9 min 35 s on 2 cores, 18.9 CPU-min | bias_strike_recovery met, 2361.9 ns |
| s4-startup | `signoff sim signoff/navarch_buffer.toml startup -j 2` (every start-up row at its own corners, mismatch included) | a9e225f | 3 min 53 s on 2 cores | startup, startup_mismatch and core_bias_startup met |
| s4-strike-charge | a copy of the strike bench with a copy of its pulse into 1 pF, at tt, out at 0.5 V, 200 ps fall (the 9 ns fall stopped after four runs) | 03361b3 | about 3 min | record only (note Strikes on the bias network) |
| s4-mech | the ncascode run of the bias strike deck at ss_cold, 9 ns fall, with ncascode, the reference resistor and the bias lines saved | 03361b3 | 15 s | record only |
| s5-two-gates | s4-mech and the start-up deck at ss_cold (10 us ramp) with two of the four ncascode capacitors | ccd0253 with two capacitors removed in an uncommitted copy (not reproducible from the repository) | 15 s each | record only |
| s5-biasstrike | as s4-biasstrike | ccd0253 | 10 min 32 s on 2 cores, 20.9 CPU-min | bias_strike_recovery met, 1325.9 ns |
| s5-startup | as s4-startup | ccd0253 | 4 min 5 s on 2 cores | startup, startup_mismatch and core_bias_startup met |
| s5-startup-crossings | `signoff sim records/navarch_records.toml startup --corner` the eight crossings, tt_cold and tt_hot `--samples 0 -j 2` | 9a3b013 | 2 min 37 s on 2 cores | startup 11.57 us and core_bias_startup 11.88 us at worst (ss_cold_rclow, 10 us ramp) |
| s5-settle | `signoff sim signoff/navarch_buffer.toml settle loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` | ccd0253 | 1 min 18 s on 2 cores | gain 9.9992 to 9.9996, settling 474.9 ns (ss_hot), phase margin 80.8 deg (ff_cold, 1.3 V) |
| s5-refstep | `signoff sim signoff/navarch_buffer.toml refstep supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` | ccd0253 | 1 min 43 s on 2 cores | supply current 0.463 mA at tt; reference_step_recovery not judged, its 0.0145 us taken for a missing prefix |
| s5-refstep2 | `signoff sim signoff/navarch_buffer.toml refstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, refstep's recovery_us listed in as_printed | 9a3b013 | 1 min 42 s on 2 cores | reference_step_recovery 0.0145 us, ringing 0.014 % |
| s5-trim | `signoff sim signoff/navarch_buffer.toml trim --corner tt --samples 0 -j 2` | ccd0253 | 31 s | nominal sample: code 32, residual 0.002 mV to 0.246 mV, step ratio 0.79 to 1.26 |
| s6-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, all four blocks extracted | 402b9dc | 17 min 13 s (121 CPU-min) | navarch_buffer, navarch_core, navarch_ref, navarch_outstage and navarch_trimdac SIGNOFF PASS (dcc_split stretch printed as missed), 231 unit tests passed |
| s6-full | `signoff run signoff/navarch_buffer.toml -j 6` in the working copy, all four blocks extracted, before the model fit raised c2 | 056faea | 22 min 1 s on 6 cores | SIGNOFF FAIL: model_settling had no value at ff_cold and ff_hot (fit missed both phases); every other row met, 3 of 3 faults caught |
| s6-model | `signoff sim signoff/navarch_buffer.toml model --corner ff_cold,ff_hot,tt -j 3`, the fit raising c2 | 402b9dc | about 2 min | model_settling 3.89 % at worst, c2 0.2 pF at ff_cold |
| s6-time-ref, s6-time-dac, s6-time-out | `signoff sim signoff/navarch_buffer.toml strike --corner tt --at vhold=1.3 --at tfall=2e-10 -j 1` and `trim --corner tt --samples 0 -j 1`, each with the block's layout key removed and present, timed by /usr/bin/time; for the output stage the strike at all four points of tt and no trim run | branches draw-ref, draw-trimdac and draw-outstage before their last commits (the branches no longer exist, so the run cannot be repeated as it was) | 0.5 min to 13 min a run | strike 145.9 s against 167.7 s CPU (ratio 1.15) and trim 33.9 s against 44.8 s (1.32) with the reference extracted; strike 170.3 s against 232.1 s (1.36) with the DAC extracted; strike 672.7 s against 779.0 s (1.16) with the output stage extracted |
| s6-ref, s6-dac | `signoff run` of navarch_ref.toml and navarch_trimdac.toml on the branches that drew them, `-j 2` | fa6cf18, 13c6bea | not recorded | SIGNOFF PASS |
| s6-rec-strike, s6-rec-transfer | the commands of `make records-strike` and `records-transfer`, all four blocks extracted (navarch-buffer records) | 402b9dc | 3 min 14 s and 53 s | records only |
| s7-macro | `signoff run signoff/navarch_macro.toml -j 2` in the working copy, the assembled macro | b85d77f | not recorded | navarch_macro SIGNOFF PASS (lock, lef, pex, lvs, drc); macro_settling 403.64 ns at worst (ss_hot); fault fold_crossed caught by lvs |
| s7-routes | `make routes ROUTESNAME=s7-routes` (extraction of the four blocks and the macro, benches/lib/routes.spice regenerated) | a2bdedb | about 2 min | route capacitances 1.7 fF to 30.7 fF; a second run wrote the same file |
| s7-noise | `signoff sim signoff/navarch_buffer.toml noise psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3` | 914ddd4 | not recorded | output_noise 778.69 uV at worst (ff_hot, out at 0.5 V); supply rejection printed |
| s7-range | `signoff sim signoff/navarch_buffer.toml range --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` | 0871c3a | not recorded | output_range_low 0.179 V (ff_hot), output_range_high 1.503 V (ss_hot) |
| s7-rec-load | `make records-load` | 0871c3a | not recorded | record only: settling 181.1 ns to 407.9 ns, slowest with 1 pF at ss_hot |
| s7-nosel | a copy of the dcc deck with its selection switched off (no source on), `signoff sim ... dcc --corner tt` | 9259e49 with that copy | under 1 min | the post fails the run: "dcc: run single_p delivered 0 C" (the intended failure) |
| s7-strike-tt, s7-dcc-tt | `signoff sim signoff/navarch_buffer.toml strike --corner tt -j 2`, then `dcc` and `biasstrike` at tt | 9259e49 | not recorded | strike_recovery 151.8 ns; dcc split 21.78 % with the 9 ns fall; bias strike 780.9 ns |
| s7-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, four blocks extracted with the macro's route capacitances, the macro signed off as one cell | b66cfe7 | 25 min 32 s | navarch_buffer, navarch_core, navarch_macro, navarch_outstage, navarch_ref and navarch_trimdac SIGNOFF PASS (dcc_split stretch printed as missed, 60.8 %), 349 unit tests passed, antenna count 0 on five cells |
| s7-bits-dac | `signoff sim records/navarch_records.toml bitstrike --corner C --at vhold=0.5,1.3 --at tfall=2e-10,9e-9 -j 2` for each of the five corners, steered nodes of bits 0 to 4 and the DAC's common node, all four blocks extracted | dde6dba | 21 min in all on 2 cores (2452 CPU-s) | record only: every strike back within 219.2 ns (ss_hot, bit4_p, 9 ns fall), common node within 10.6 ns, peaks up to 90.0 mV |
| s7-layout-ref, s7-layout-outstage | `signoff run signoff/navarch_ref.toml -j 2` and `navarch_outstage.toml`, the compacted reference and output stage | 1fd62b4 | not recorded | SIGNOFF PASS; ref_startup 15.309 us (ss_cold, 10 us ramp), outstage_phase_margin 85.04 deg |
| s7-layout-macro | `signoff run signoff/navarch_macro.toml -j 2`, the macro re-assembled with the reference turned a quarter turn | d3095e6 | not recorded | SIGNOFF PASS; macro_settling 403.48 ns (ss_hot), fold_crossed caught; 288.57 x 256.73 um |
| s7-layout-routes | `make routes ROUTESNAME=s7-layout-routes` | d3095e6 | not recorded | route capacitances 1.6 fF to 29.8 fF (benches/lib/routes.spice at e7b0a12) |
| s7-layout-ref-routes, s7-layout-outstage-routes | the two block sign-offs again with the new route capacitances | e7b0a12 | not recorded | SIGNOFF PASS; 15.289 us and 85.026 deg |
| s7-layout-settle, s7-layout-loop, s7-layout-startup | `signoff sim signoff/navarch_buffer.toml settle --corner tt,ss_hot -j 2`, `loop --corner tt` and `startup --corner ss_cold -j 2` | e7b0a12 | not recorded | settling 403.45 ns (ss_hot), phase margin 85.12 deg at tt, start-up 12.357 us and 14.035 us with mismatch at ss_cold |
| s7-dcc4-before | `signoff sim signoff/navarch_buffer.toml dcc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at tfall=2e-10,9e-9 -j 2`, the core of b66cfe7 (note DCC split strike, attempt 4) | 0b93234 | not recorded | record only: 60.8 % at worst with the 200 ps fall, 24.2 % with the 9 ns fall (ss_cold) |
| s7-dcc4-loop-before, s7-dcc4-settle-before, s7-dcc4-noise-before | loop (out at 0.5 V and 1.3 V) and settle at the five corners, noise at ff_hot and tt, each `signoff sim signoff/navarch_buffer.toml ... -j 2`, the core of b66cfe7 | ddd96b5 | not recorded | phase margin 83.81 deg, settling 403.6 ns, noise 778.7 uV (ff_hot, 0.5 V) |
| s7-dcc4-first | dcc, loop, settle and noise as above, fold capacitors without the ncas_gate bypass | ddd96b5 | not recorded | 44.0 % at worst (200 ps, ss_cold); noise 817.0 uV at ff_hot, over the 781 uV row, so not kept alone |
| s7-dcc4-core | `signoff run signoff/navarch_core.toml -j 2` | ad0ac85 | not recorded | SIGNOFF PASS; core_settling 374.7 ns (ss_hot) |
| s7-dcc4-after, s7-dcc4-loop, s7-dcc4-settle, s7-dcc4-noise | dcc, loop, settle and noise as in the before runs, fold capacitors and bypass | ad0ac85 | not recorded | 45.4 % at worst (200 ps) and 22.7 % (9 ns), ss_cold; phase margin 81.75 deg (ff_cold); settling 390.6 ns (ss_hot); noise 769.7 uV (ff_hot, 0.5 V) |
| s7-dcc4-strike, s7-dcc4-biasstrike, s7-dcc4-startup | strike at ss_hot (200 ps, out at 0.5 V and 1.3 V), biasstrike at ss_cold (200 ps) and startup at ss_cold (10 us and 1 ms ramps) | ad0ac85 | not recorded | 211.9 ns, 1204.3 ns, 10.91 us (15.68 us with mismatch) |
| s7-dcc4-macro, s7-dcc4-headroom | `signoff run signoff/navarch_macro.toml -j 1`; `signoff sim records/navarch_records.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vhold=0.5,1.3 -j 2` | ad0ac85 | not recorded | SIGNOFF PASS, macro_settling 390.6 ns; mir 0.318 V with fold_m 0.150 V at ss_cold, 0.5 V out |
| s7-dcc4-noise-sch-none, -fold, -ncas, -mos50, -mos100 | `signoff sim signoff/navarch_buffer.toml noise --schematic --corner ff_hot --at vhold=0.5` on copies of the core's schematic (the copies are not in the repository, so these runs are not reproducible as they were) | ddd96b5 with those copies | not recorded | design runs: 797.4, 843.1, 784.0, 786.0 and 784.4 uV |
| s7-dcc4-nodes-fold, s7-dcc4-nodes-ff, s7-dcc4-nodes-ffsmall, s7-dcc4-nodes-gate, s7-dcc4-nodes-after | the dcc node deck, `signoff sim records/navarch_records.toml dccnodes ...` with the foldcap, ffcap and gatecap parameters (note DCC split strike, attempt 4, section 5) | 0b93234 to ad0ac85; s7-dcc4-nodes-ff on a core whose smaller unit was 22.6 um wide, which no commit holds, so that run is not reproducible as it was | not recorded | design runs: neither the capacitor from fb to out nor the one between the pair's gates lowers the ratio |
| s8-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, four blocks extracted, the compacted reference and output stage, the fold capacitors and ncas_gate bypass in the core, the macro re-assembled | 365a5d0 | 27 min 2 s | navarch_buffer, navarch_core, navarch_macro, navarch_outstage, navarch_ref and navarch_trimdac SIGNOFF PASS (dcc_split stretch printed as missed, 45.2 %), 368 unit tests passed, antenna count 0 on five cells |
| s8-rec-settling, s8-rec-startup, s8-rec-strike, s8-rec-transfer, s8-rec-load | `make -j 4 records-settling records-startup records-strike records-transfer records-load RECORD_JOBS=2` in the clone of run s8-ci | 365a5d0 | 8 min 4 s for the five | records only: hold capacitor 1767.1 ns to 2452.3 ns at ss_cold near 0.9 V; start-up 15.35 us (ss_cold, 1 us ramp); strike recovery 261.2 ns at 538.2 fC; trim step 0.183 mV to 0.270 mV; settling 174.5 ns to 394.9 ns from 1 pF to 4 pF |
| s8-final | `.ci/run` in a fresh clone, 8 cores, 2026-12-24, after the documents of run s8-ci, the shared GDS reader of the layout checks and the plots' naming of the extracted blocks | de5cce9 | 25 min 43 s | all six configurations SIGNOFF PASS with every figure equal to run s8-ci, 370 unit tests passed, antenna count 0 on five cells |
| s8-chk-trim-before, s8-chk-trim-after | `make layout model`, then `signoff sim signoff/navarch_buffer.toml trim --corner tt --samples 30 -j 3` in clones checked out at the two commits | b66cfe7 and ad0ac85 | not recorded | trimmed offset 1.009 mV and 0.791 mV at worst; the untrimmed offsets of the same sample numbers correlate at -0.01 between the two, and at 0.9999 between ad0ac85 and run s8-ci: the core's change draws other mismatch |
| s8-review | `.ci/run` in a fresh clone, 8 cores, 2026-12-25, after the review of the change since ea4881a | 6ef0f82 | 24 min 11 s | all six configurations SIGNOFF PASS with every figure equal to run s8-ci, 371 unit tests passed, antenna count 0 on five cells, the same four pending rows |
| s9-model-tt | `make layout model`, then `signoff sim signoff/navarch_buffer.toml model --corner tt` in the working tree with the model bench printing c1 and cc | the working tree just before 17f11b0, whose model bench that commit holds unchanged | 58 s | not a sign-off: model_settling 4.103 % at tt, c1 11.689 pF, cc 2.6354 pF, c2 1.3 pF, every other figure equal to run s8-ci |
| s9-ci | `.ci/run` in a fresh clone, 8 cores, 2026-12-25, with the model bench printing c1 and cc, and the datasheet's generator and template giving the whole card | 17f11b0 | 30 min 5 s | all six configurations SIGNOFF PASS with every figure in their report.json equal to run s8-ci; model card c1 2.6365 pF (ss_hot) to 18.05 pF (ff_cold), cc 2.321 pF to 2.9693 pF, c2 0 to 1.9 pF; 373 unit tests passed, antenna count 0 on five cells, the same four pending rows |
| s9-rec-settling, s9-rec-startup, s9-rec-strike, s9-rec-transfer, s9-rec-load | `make -j 4 records-settling records-startup records-strike records-transfer records-load RECORD_JOBS=2` in the clone of run s9-ci | 17f11b0 | 9 min 14 s for the five | records only: every figure that the datasheet takes from them equal to runs s8-rec-* |
| s9-final | `.ci/run` in a fresh clone, 8 cores, 2026-12-25, after the datasheet regenerated from run s9-ci | e4bcfa4 | 28 min 8 s | all six configurations SIGNOFF PASS with every figure in their report.json and every corner's model card equal to run s9-ci, 373 unit tests passed, antenna count 0 on five cells, the same four pending rows |
| s9-chk-card-new, s9-chk-card-old | a scratch Tcl script outside the repository (so these runs are not reproducible from it as they were) that writes a model card per corner from the model table of datasheet section 5.4 alone, with rz, rtop and rbottom drawn and the model source's defaults for the rest, reruns the model bench's settle deck of run s9-ci with that card, and compares the edges by the bench's own `fit::settling` with the transistors' step of the same run folder; -new reads the datasheet of e4bcfa4, -old that of d40c066 | e4bcfa4 and d40c066 (datasheets only), model runs of s9-ci | not recorded, seconds | -new: 4.10, 6.72, 3.56, 4.47 and 3.42 % at tt, ss_cold, ss_hot, ff_cold and ff_hot, equal to the model bench's figures; -old: 15.69, 2.74, 8.33, 34.43 and 30.19 % |
| s9-review | `.ci/run` in a fresh clone, 8 cores, 2026-12-25, after the review of the change since d40c066 | 1e51b3e | 27 min 35 s | all six configurations SIGNOFF PASS with every figure in their report.json equal to run s9-ci, 373 unit tests passed, antenna count 0 on five cells, the same four pending rows |
