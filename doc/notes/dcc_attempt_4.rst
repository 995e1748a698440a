.. ===========================================================================
.. dcc_attempt_4.rst  Split strike, attempt 4: capacitance on the folds
.. ===========================================================================

DCC split strike, attempt 4
===========================

1 Change
--------

The split strike puts its charge on both folds at once and cuts off both
NMOS cascodes, which o1 and the mirror node answer unequally (Architecture,
section 8.2). Attempt 4 holds the folds with about 2 pF of cap_mim_m3_1 from
each fold to vss, top plate on the fold, with the folds at today's level
(commit ddd96b5). The core's outline and pins stay as they were, so the
capacitors are drawn in its empty top corners. Each side is two units,
mirrored about the core's axis, as given below.

.. list-table::
   :header-rows: 1

   * - Unit
     - w x l (um)
     - Top plate, fold_p side (um)
     - Top plate, fold_m side (um)
   * - Corner
     - 27.4 x 23.6
     - 1.96 to 29.36, 123.80 to 147.40
     - 102.22 to 129.62, 123.80 to 147.40
   * - Beside it, above the pair's trunks
     - 22.5 x 12.95
     - 30.86 to 53.36, 134.45 to 147.40
     - 78.22 to 100.72, 134.45 to 147.40

The two units give 1.94 pF a side at the kit's nominal density (about 11 %
more at cap high). The top plates of a side are joined on metal4 and drop
on metal4 to the fold's channel track. The bottom plates are joined on
metal3 and tied to the vss ring of the mirror (fold_p side) and of the bias
cell (fold_m side), because no metal3 of the core runs in the corners. The
extraction reads 332.4 fF and 332.7 fF of wiring on fold_p and fold_m,
against 239.0 fF and 238.3 fF before.

The fold capacitors alone raised the output noise at ff_hot to 817.0 uV
against the row's 781 uV (section 3). Without the capacitors a voltage on
ncas_gate mostly moves the folds, whose sinks carry a fixed current. With
the folds held, it moves the cascodes' current into o1 and the mirror node,
and the mirror cancels that common mode only at low frequency.
The noise of the core's bias and of the reference, which both reach
ncas_gate, rose from 152.0 uV and 151.1 uV to 234.5 uV and 211.0 uV. The
core therefore also gets a bypass of five 12/4 um nfet fingers (about 2 pF
of gate) from ncas_gate to vss, in a p+ ring of its own above the bias
cell, dropped on metal4 to the ncas_gate track (commit ad0ac85). Its
lower-left finger is at (108.0, 101.5) um.

2 Runs
------

Every run below is on signoff/navarch_buffer.toml with all four blocks
extracted, unless it is marked as a schematic run. The core of the before
runs is that of commit b66cfe7.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - s7-dcc4-before
     - ``signoff sim signoff/navarch_buffer.toml dcc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at tfall=2e-10,9e-9 -j 2``
     - 0b93234 (core of b66cfe7)
   * - s7-dcc4-loop-before, s7-dcc4-settle-before, s7-dcc4-noise-before
     - loop (vhold 0.5 V and 1.3 V) and settle at the five corners, noise at ff_hot and tt (vhold 0.5 V, 0.9 V and 1.3 V), each ``signoff sim ... -j 2``
     - ddd96b5 with the core of b66cfe7
   * - s7-dcc4-first
     - dcc, loop, settle and noise as above, fold capacitors without the bypass
     - ddd96b5
   * - s7-dcc4-core
     - ``signoff run signoff/navarch_core.toml -j 2`` (drc, lvs, pex, core_settling, the planted fault)
     - ad0ac85
   * - s7-dcc4-after, s7-dcc4-loop, s7-dcc4-settle, s7-dcc4-noise
     - dcc, loop, settle and noise as in the before runs
     - ad0ac85
   * - s7-dcc4-strike, s7-dcc4-biasstrike, s7-dcc4-startup
     - strike at ss_hot (tfall 200 ps, vhold 0.5 V and 1.3 V), biasstrike at ss_cold (tfall 200 ps) and startup at ss_cold (tramp 10 us and 1 ms)
     - ad0ac85
   * - s7-dcc4-macro
     - ``signoff run signoff/navarch_macro.toml -j 1``
     - ad0ac85
   * - s7-dcc4-headroom
     - ``signoff sim records/navarch_records.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vhold=0.5,1.3 -j 2``
     - ad0ac85
   * - s7-dcc4-noise-sch-none, -fold, -ncas, -mos50, -mos100
     - ``signoff sim signoff/navarch_buffer.toml noise --schematic --corner ff_hot --at vhold=0.5``, schematic runs on copies of the core's schematic (section 3)
     - ddd96b5
   * - s7-dcc4-nodes-fold, s7-dcc4-nodes-ff, s7-dcc4-nodes-ffsmall, s7-dcc4-nodes-gate, s7-dcc4-nodes-after
     - the dcc node deck (note Inner nodes under the DCC strikes, sections 1 and 7)
     - see section 5

3 Results
---------

The split ratio of each side is given below, before and after, with the
200 ps pulse. Each cell gives the fold_p side, then the fold_m side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, s7-dcc4-before
     - Fold capacitors alone, s7-dcc4-first
     - Fold capacitors and bypass, s7-dcc4-after
   * - tt
     - 43.2 / 33.5 %
     - 41.5 / 23.7 %
     - 41.8 / 31.3 %
   * - ss_cold
     - 60.8 / 43.2 %
     - 44.0 / 25.9 %
     - 45.4 / 40.2 %
   * - ss_hot
     - 47.0 / 32.9 %
     - 40.0 / 20.4 %
     - 40.8 / 30.2 %
   * - ff_cold
     - 46.8 / 31.6 %
     - 43.8 / 29.6 %
     - 43.8 / 29.7 %
   * - ff_hot
     - 41.7 / 23.7 %
     - 39.6 / 19.7 %
     - 40.5 / 24.0 %

The same with the 9 ns pulse is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, s7-dcc4-before
     - Fold capacitors alone, s7-dcc4-first
     - Fold capacitors and bypass, s7-dcc4-after
   * - tt
     - 20.2 / 21.8 %
     - 20.1 / 21.4 %
     - 20.2 / 21.3 %
   * - ss_cold
     - 20.5 / 24.2 %
     - 20.4 / 22.7 %
     - 20.4 / 22.7 %
   * - ss_hot
     - 20.5 / 21.9 %
     - 20.4 / 21.1 %
     - 20.5 / 21.0 %
   * - ff_cold
     - 20.2 / 21.8 %
     - 20.2 / 21.5 %
     - 20.2 / 21.4 %
   * - ff_hot
     - 20.2 / 21.2 %
     - 20.1 / 21.1 %
     - 20.2 / 21.0 %

The worst ratio falls from 60.8 % to 45.4 % with the 200 ps pulse and from
24.2 % to 22.7 % with the 9 ns pulse, both at ss_cold. The bypass holds
ncas_gate still under the split strike, which costs the fold_m side part of
what the capacitors gained, most at ss_cold (25.9 % to 40.2 %). The fold_m
side at ff_hot reads 24.0 % against 23.7 % before, and every other side
improves.

The binding rows that the capacitors can move are given below, worst
corner first, before and after.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Before
     - Fold capacitors alone
     - After
   * - Phase margin, worst (ff_cold, 1.3 V)
     - at least 50 deg
     - 83.81 deg
     - 81.75 deg
     - 81.75 deg
   * - Settling, worst (ss_hot)
     - at most 1000 ns
     - 403.6 ns
     - 390.5 ns
     - 390.6 ns
   * - Output noise, ff_hot, 0.5 / 0.9 / 1.3 V
     - at most 781 uV
     - 778.7 / 776.2 / 776.7 uV
     - 817.0 / 813.8 / 814.3 uV
     - 769.7 / 768.4 / 768.9 uV
   * - Output noise, tt, 0.5 / 0.9 / 1.3 V
     - at most 781 uV
     - 657.0 / 616.9 / 646.8 uV
     - 691.5 / 641.6 / 679.0 uV
     - 642.9 / 614.9 / 636.5 uV
   * - Core settling, core extracted alone (ss_hot)
     - at most 1000 ns
     -
     -
     - 374.7 ns (s7-dcc4-core)

The phase margin after the change is given below for each corner, worst of
the two output levels (run s7-dcc4-loop), with the settling time (run
s7-dcc4-settle).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Unity-gain frequency
     - Settling, worst
   * - tt
     - 83.21 deg
     - 3.83 MHz
     - 267.1 ns
   * - ss_cold
     - 83.95 deg
     - 3.55 MHz
     - 290.5 ns
   * - ss_hot
     - 83.95 deg
     - 2.60 MHz
     - 390.6 ns
   * - ff_cold
     - 81.75 deg
     - 5.72 MHz
     - 180.0 ns
   * - ff_hot
     - 82.18 deg
     - 4.20 MHz
     - 239.2 ns

The gain stays at 9.9992 to 9.9997. The fold pole costs about 2 degrees of
phase margin at every corner, and the loop gain at low frequency is
unchanged (80.3 dB to 86.6 dB).

The bypass was sized on the schematic at ff_hot and 0.5 V. The output noise
read there is given below.

.. list-table::
   :header-rows: 1

   * - Core schematic, run
     - Output noise
     - Core bias
     - Reference
   * - As landed, s7-dcc4-noise-sch-none
     - 797.4 uV
     - 159.9 uV
     - 158.9 uV
   * - Fold capacitors, s7-dcc4-noise-sch-fold
     - 843.1 uV
     - 256.4 uV
     - 228.9 uV
   * - Fold capacitors, 5 pF of MIM on ncas_gate, s7-dcc4-noise-sch-ncas
     - 784.0 uV
     - 76.9 uV
     - 131.9 uV
   * - Fold capacitors, nfet 50/5 on ncas_gate, s7-dcc4-noise-sch-mos50
     - 786.0 uV
     - 83.8 uV
     - 140.9 uV
   * - Fold capacitors, nfet 100/5 on ncas_gate, s7-dcc4-noise-sch-mos100
     - 784.4 uV
     - 77.7 uV
     - 134.0 uV

Strike recovery at ss_hot, the worst corner before, reads 211.9 ns at worst
with the 200 ps pulse at both output levels (run s7-dcc4-strike), and the
bias strike recovery at ss_cold 1204.3 ns (run s7-dcc4-biasstrike), against
215.9 ns and 1206.1 ns in run s6-ci. A strike on ncas_gate is back within
121.7 ns to 135.8 ns. At ss_cold the reference starts within 10.91 us
and the core's bias within 11.30 us of the supply reaching 1.62 V (10 us
ramp), and the slowest of the ten mismatch samples within 15.68 us (run
s7-dcc4-startup). The macro signs off with the new core (run s7-dcc4-macro,
macro_settling 390.6 ns at ss_hot), and Magic's antenna check counts no
violation on the core or the macro.

The facing-drain check of the pair read the capacitors as shorts, because
it took every via3 as joining metal3 and metal4. A via3 on capm is the
MIM's top-plate contact, so the check now leaves it out, and the built core
passes it with its 16 drains.

The capacitors and the bypass carry no current at DC, so they move
neither the operating points nor the output range. They do change the
offset rows' figures, because the core's changed netlist shifts the
simulator's mismatch draws: with the same seeds the untrimmed offsets of
the same thirty samples at tt do not correlate between commits b66cfe7 and
ad0ac85 (-0.01, runs s8-chk-trim-before and s8-chk-trim-after), and the
worst trimmed offset reads 0.791 mV at tt against 1.009 mV, another draw
rather than a better trim. The
headroom deck reads mir at 0.318 V with fold_m at 0.150 V at ss_cold and
0.5 V out, as before (run s7-dcc4-headroom). The range bench was not run
on this branch; the CI run on the merged main gives it.

4 Nodes under the split strike
------------------------------

The split strikes on the extraction after the change are given below (run
s7-dcc4-nodes-after, 200 ps pulse, 2 ns maximum step). Each cell gives the
peak excursion from the node's level and its time after the strike.

.. list-table::
   :header-rows: 1

   * - Node
     - ss_cold, split_p
     - ss_cold, split_m
     - tt, split_p
     - tt, split_m
   * - out
     - -80 mV, 1.8 ns
     - +56 mV, 5.0 ns
     - -78 mV, 14.6 ns
     - +38 mV, 5.0 ns
   * - tail
     - -622 mV, 0.6 ns
     - -621 mV, 0.6 ns
     - -622 mV, 0.6 ns
     - -622 mV, 0.6 ns
   * - fold_p
     - +46 mV, 0.5 ns
     - +28 mV, 0.5 ns
     - +50 mV, 0.5 ns
     - +31 mV, 0.4 ns
   * - fold_m
     - +26 mV, 0.5 ns
     - +43 mV, 0.5 ns
     - +28 mV, 0.4 ns
     - +47 mV, 0.5 ns
   * - mir
     - -22 mV, 8.8 ns
     - +25 mV, 2.4 ns
     - -24 mV, 8.7 ns
     - +28 mV, 2.4 ns
   * - o1
     - +33 mV, 1.0 ns
     - +24 mV, 1.0 ns
     - +37 mV, 1.0 ns
     - +26 mV, 1.0 ns
   * - inp
     - -229 mV, 0.1 ns
     - -229 mV, 0.1 ns
     - -232 mV, 0.1 ns
     - -232 mV, 0.1 ns
   * - fb
     - -343 mV, 0.3 ns
     - -342 mV, 0.3 ns
     - -347 mV, 0.3 ns
     - -346 mV, 0.3 ns

The capacitors hold the struck fold to +43 mV to +50 mV, against +176 mV
to +192 mV without them on the same deck (schematic, ss_cold, run
s7-dcc4-nodes-fold). The tail still falls by about 0.62 V and does both
things that section 6 of the note on the inner nodes describes. It turns
the pair off, and it kicks fb (-343 mV) further than inp (-229 mV). At
ss_cold the fold_p side peaks at 1.8 ns, while the tail is still 0.43 V
down and the pair is off, with o1 20 mV up. The fold_m side peaks at 5 ns,
when fb has overshot its level by 97 mV. The mirror node still moves by
-22 mV to -24 mV some 9 ns after the strike on the fold_p side.

5 Levers on the kick and the mirror node
----------------------------------------

Two levers on the kick were tried on the node deck, each on the schematic
at ss_cold and tt with the 200 ps pulse. Both act on fb, whose 9 kohm
recovers the kick slowly. A capacitor across the divider's top (ffcap)
holds fb to out, and one between the pair's gates (gatecap) makes the kick
common to both inputs. The worst side of each run is given below.

.. list-table::
   :header-rows: 1

   * - Core and variant, run
     - ss_cold
     - tt
   * - Schematic as landed, no fold capacitors, s7-dcc4-nodes-fold
     - 64.6 %
     - 46.5 %
   * - One 2.0 pF square on each fold, s7-dcc4-nodes-fold
     - 45.4 %
     - 41.9 %
   * - Fold capacitors of commit ddd96b5, s7-dcc4-nodes-ff
     - 45.5 %
     - 41.9 %
   * - The same, 2 pF from fb to out, s7-dcc4-nodes-ff
     - 88.3 %
     - 84.4 %
   * - Fold capacitors and bypass of commit ad0ac85, s7-dcc4-nodes-gate
     - 50.3 %
     - 42.8 %
   * - The same, 0.25 pF from fb to out, s7-dcc4-nodes-ffsmall
     - 60.0 %
     - 59.2 %
   * - The same, 0.5 pF from fb to out, s7-dcc4-nodes-ffsmall
     - 80.3 %
     - 67.7 %
   * - The same, 0.25 pF from inp to fb, s7-dcc4-nodes-gate
     - 55.0 %
     - 42.0 %
   * - The same, 1 pF from inp to fb, s7-dcc4-nodes-gate
     - 63.5 %
     - 38.4 %

Run s7-dcc4-nodes-fold sized the square from the first form of the deck,
which drew at least 2 pF, so its 1.9 pF read as 2.0 pF. Run
s7-dcc4-nodes-ff drew every ffcap that way (0.25 pF to 1 pF all read as
2 pF), and its core had the smaller unit 22.6 um wide. The deck now draws
squares down to 0.1 pF.

The capacitor across the divider's top makes both split strikes move out by
the same 73 mV to 99 mV, so it couples the kick into the loop rather than
removing it. The capacitor between the gates does what it was meant to do.
With 1 pF, fb and inp fall together (-369 mV and -360 mV at ss_cold), and
the late excursion of mir is gone. The split strikes hardly change
(-93 mV at 1.6 ns and +65 mV at 6.5 ns at ss_cold, against -94 mV and
+60 mV), but the single strike on fold_p falls from 186 mV to 146 mV,
so the ratio rises. The kick enlarges the single strikes as much as the
split strikes. At ss_cold the split peaks come from the common mode on o1
while the pair is off (fold_p side) and from the folds' pull-down after the
pair's cut-off (fold_m side), not from the kick. Neither capacitor is kept,
and neither was run on the loop or noise benches. Every figure of this
section is from the schematic, whose ratio reads about 5 points above the
extraction at ss_cold.

6 Verdict
---------

Kept. On the extraction of all four blocks the stretch row improves from
60.8 % to 45.4 % at the worst corner with the 200 ps pulse and from 24.2 %
to 22.7 % with the 9 ns pulse, both at ss_cold, and stays missed. Every
binding row that was run holds: gain, settling (390.6 ns), phase margin
(81.75 deg), output noise (769.7 uV at ff_hot, 11.3 uV to spare against
2.3 uV before), strike recovery at ss_hot and bias strike recovery and
start-up at ss_cold. The core signs off on its own (drc, lvs, pex and
core_settling at 374.7 ns, run s7-dcc4-core). The trim, range, supply,
reference step, model and power rows were not run, nor the strike rows at
the other corners. The fold capacitors alone are not kept, because they
raised the output noise at ff_hot to 817.0 uV.

What is left comes from the tail's fall, which the capacitors do not touch.
Of the two levers tried on the kick neither helps (section 5), and the node
runs show that at ss_cold the split peaks come from the common mode on o1
while the pair is off and from the folds' pull-down after its cut-off.
