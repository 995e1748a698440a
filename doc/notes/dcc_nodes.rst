.. ===========================================================================
.. dcc_nodes.rst  Inner nodes of the core under the DCC strikes
.. ===========================================================================

Inner nodes under the DCC strikes
=================================

1 Deck
------

The design deck benches/design/dccnodes.sp repeats the four runs of the dcc
bench: 403.6 fC on fold_p, the same split 60/40 toward fold_p, on fold_m,
and split toward fold_m, each drawn from the tail (the pair's n-well). It
saves out, the tail, both folds, the mirror node (mir), o1, inp and fb
(which is inm). For each run its post prints every node's level before the
strike, its signed peak excursion from that level and the time of the peak
after the strike, and its excursion at the peak of out. It then prints the
ratio of each side exactly as the dcc bench does. The deck's parameters are
given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - tfall
     - fall time of the pulse, 200 ps (rise 10 ps) or 9 ns (rise 1.9 ns), from the command line
   * - tailcap
     - MIM capacitor (cap_mim_m3_1) from the tail to vdd in farads, attached in the deck by hierarchical name, from the command line; 0 leaves it without effect
   * - foldcap
     - MIM square from each fold to vss in farads, added to what the core holds, 0 unless given
   * - ffcap
     - MIM square across the divider's top, from fb to out, in farads, 0 unless given
   * - gatecap
     - MIM square between the pair's gates, from inp to fb, in farads, 0 unless given
   * - maxstep
     - largest time step, 2 ns as in the dcc bench unless given
   * - stop
     - end of the run, 4 us as in the dcc bench unless given; the strike is at 1 us

It is run from records/navarch_records.toml, for example
``signoff sim records/navarch_records.toml dccnodes --schematic --corner
ss_hot,tt --at tfall=2e-10 --at tailcap=0,2e-12,1e-11 -j 2``.

2 Sequence with the mirror of thirty 10/3 fingers
-------------------------------------------------

The excursions under the split strike with the 200 ps pulse are given below
for the schematic of commit 352bfd9 (run d0-nodes, deck of commit 66ac1e6,
2 ns maximum step).

.. list-table::
   :header-rows: 1

   * - Corner, run
     - out
     - tail
     - fold_p
     - fold_m
     - mir
     - o1
   * - ss_hot, split_p
     - -100 mV, 2.6 ns
     - -1246 mV, 1.5 ns
     - +189 mV, 0.1 ns
     - +153 mV, 0.1 ns
     - +17 mV, 3.2 ns
     - +55 mV, 1.5 ns
   * - ss_hot, split_m
     - -91 mV, 2.6 ns
     - -1247 mV, 1.5 ns
     - +158 mV, 0.1 ns
     - +182 mV, 0.1 ns
     - +19 mV, 2.6 ns
     - +51 mV, 1.5 ns
   * - tt, split_p
     - -118 mV, 2.5 ns
     - -1574 mV, 1.5 ns
     - +252 mV, 0.1 ns
     - +215 mV, 0.1 ns
     - +24 mV, 3.2 ns
     - +61 mV, 1.5 ns
   * - tt, split_m
     - -117 mV, 2.5 ns
     - -1575 mV, 1.5 ns
     - +224 mV, 0.1 ns
     - +244 mV, 0.1 ns
     - +23 mV, 3.2 ns
     - +60 mV, 1.5 ns

The split strike lifts both folds at once and cuts off both NMOS cascodes.
o1 rises by 51 mV to 61 mV within 1.5 ns while mir moves by only 17 mV to
24 mV, and out falls by 91 mV to 118 mV at about 2.5 ns, with the same
sign on both sides. The tail falls by 1.25 V to 1.57 V and turns the pair
off. With the pair off, the sinks pull both folds 50 mV to 60 mV below
their level at about 5 ns, against the strike's own sign. One drain alone
gives -145 mV (fold_p) and +101 mV (fold_m) at ss_hot, so the dcc bench
reads 68.7 % and 90.3 % there (run d0-dcc), and 65.9 % and 87.8 % at tt.
These are the schematic's figures. The extracted core of run s3-ci reads
112.4 %.

The inputs show a path that the mirror cannot reach. The only path from
the tail to the gates is the pair's gate capacitance, so the tail's fall
pulls both inputs down. inp is held by the 1 kohm source, fb only by the
divider's 9 kohm. With the 50 ps step of section 3 (run d2-fine, ten 10/2
fingers) the split strike pulls inp down by 290 mV and fb by 450 mV to
480 mV within 0.3 ns, and at the peak of out fb still differs from inp by
83 mV (split_p, 1.9 ns) and 95 mV (split_m, 5.7 ns). The pair meets that
difference as a differential input when it turns on again.

3 Time step
-----------

The dcc bench and this deck step at most 2 ns. With the 200 ps pulse the
solver takes about 1.4 ns for its first step after the strike, so the whole
pulse falls inside one or two steps. The ratio with a 50 ps maximum step is given below at
ss_hot (``--at maxstep=5e-11 --at stop=1.3e-6``, one run of 6.6 min).

.. list-table::
   :header-rows: 1

   * - Mirror, run
     - fold_p side, 2 ns step
     - fold_m side, 2 ns step
     - fold_p side, 50 ps step
     - fold_m side, 50 ps step
   * - thirty 10/3 fingers (commit 352bfd9), d0-nodes and d0-fine
     - 68.7 %
     - 90.3 %
     - 74.3 %
     - 56.6 %
   * - ten 10/2 fingers (commit 4d927e0), d2-nodes and d2-fine
     - 41.9 %
     - 63.6 %
     - 52.5 %
     - 41.9 %
   * - ten 10/2 fingers at tt (commit 1221bf4, same core), d2-nodes and d2-fine-tt
     - 37.4 %
     - 58.1 %
     - 47.1 %
     - 44.7 %
   * - ten 5/2 fingers (commit 0313683), d3-nodes and d3-fine
     - 39.7 %
     - 53.5 %
     - 52.5 %
     - 41.3 %

With the fine step the tail falls by 0.79 V to 0.86 V, not 1.25 V, and the
worst side moves. The bench's 200 ps figures are therefore those of its own
time step, and differences of several percent between designs can come from
it. With the 9 ns pulse and a 0.2 ns step (run d2-fine-9ns) the ten 10/2
fingers read 22.5 % at ss_hot and 25.0 % at ss_cold, against 22.5 % and
26.4 % on the dcc bench, so the 9 ns figures hardly depend on the step.

4 Tail capacitor
----------------

The worst ratio of the two sides with a MIM capacitor on the tail is given
below (200 ps pulse, 2 ns maximum step).

.. list-table::
   :header-rows: 1

   * - Mirror, corner, run
     - 0 pF
     - 2 pF
     - 10 pF
   * - thirty 10/3 fingers, ss_hot, d0-nodes
     - 90.3 %
     - 96.6 %
     - 93.7 %
   * - thirty 10/3 fingers, tt, d0-nodes
     - 87.8 %
     - 89.1 %
     - 79.9 %
   * - ten 10/2 fingers, ss_hot, d2-nodes
     - 63.6 %
     - 53.9 %
     - 56.8 %
   * - ten 10/2 fingers, tt, d2-nodes
     - 58.1 %
     - 43.7 %
     - 48.0 %

With 10 pF the tail falls by only 129 mV at ss_hot and the pair stays on,
but the folds then keep the strike's charge and rise by 870 mV to 990 mV
under the split strike, against 150 mV to 190 mV without the capacitor.
The split strike's error on out grows from 91 mV to 100 mV to about
150 mV. The
capacitor takes away the pair's cut-off, which returned part of the charge,
and the ratio stays far above 35 % at every value.

5 Runs
------

The runs named in this note are listed below, all on the schematics and,
but for d2-fine-9ns, with the 200 ps pulse.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - d0-dcc
     - ``signoff sim signoff/navarch_buffer.toml dcc --schematic --corner ss_hot,tt -j 3``
     - 352bfd9
   * - d0-nodes, d2-nodes, d3-nodes
     - ``signoff sim records/navarch_records.toml dccnodes --schematic --corner ss_hot,tt --at tfall=2e-10 --at tailcap=0,2e-12,1e-11 -j 2``
     - deck of 66ac1e6 on the cells of 352bfd9; 4d927e0; 0313683
   * - d0-fine, d2-fine, d3-fine
     - ``signoff sim records/navarch_records.toml dccnodes --schematic --corner ss_hot --at tfall=2e-10 --at tailcap=0 --at maxstep=5e-11 --at stop=1.3e-6 -j 1``
     - deck of 66ac1e6 on the cells of 352bfd9; 4d927e0; 0313683
   * - d2-fine-tt
     - as d2-fine with ``--corner tt``
     - 1221bf4
   * - d2-fine-9ns
     - as d2-fine with ``--corner ss_hot,ss_cold --at tfall=9e-9 --at maxstep=2e-10``
     - 1221bf4

6 Sequence with the corrected pulse
-----------------------------------

Sections 2 to 4 were read with a 200 ps pulse that the solver integrated as
several times its charge (note DCC split strike, attempt 1, section 6). The
deck now takes the pulse include of the benches, which places breakpoints
through the pulse and fails a run whose charge is more than 2 % off. The
split strikes at ss_hot with the corrected pulse are given below, for the
redrawn core with ten 10/2 fingers a side, extracted (run s4-nodes), and
for the mirror of thirty 10/3 fingers put in a copy of the same schematic
(run s4-nodes-old). Each cell gives the peak excursion from the node's
level and its time after the strike.

.. list-table::
   :header-rows: 1

   * - Node
     - Thirty 10/3, split_p
     - Thirty 10/3, split_m
     - Ten 10/2, split_p
     - Ten 10/2, split_m
   * - out
     - -93 mV, 1.9 ns
     - -44 mV, 1.9 ns
     - -79 mV, 2.0 ns
     - +37 mV, 6.8 ns
   * - tail
     - -825 mV, 0.5 ns
     - -821 mV, 0.6 ns
     - -601 mV, 0.6 ns
     - -599 mV, 0.6 ns
   * - fold_p
     - +194 mV, 0.5 ns
     - +113 mV, 0.4 ns
     - +159 mV, 0.4 ns
     - +100 mV, 0.4 ns
   * - fold_m
     - +99 mV, 0.5 ns
     - +170 mV, 0.4 ns
     - +92 mV, 0.4 ns
     - +146 mV, 0.5 ns
   * - mir
     - -11 mV, 10.4 ns
     - +13 mV, 3.0 ns
     - -28 mV, 8.8 ns
     - +38 mV, 2.4 ns
   * - o1
     - +53 mV, 1.2 ns
     - +30 mV, 1.2 ns
     - +49 mV, 1.3 ns
     - -32 mV, 5.0 ns
   * - inp
     - -286 mV, 0.1 ns
     - -287 mV, 0.1 ns
     - -207 mV, 0.1 ns
     - -208 mV, 0.1 ns
   * - fb
     - -467 mV, 0.3 ns
     - -442 mV, 0.2 ns
     - -359 mV, 0.3 ns
     - -353 mV, 0.3 ns

With the old mirror out falls on both sides, so the split strike leaves a
common-mode error of about -70 mV at out, and the ratio reads 67.5 % and
55.4 % at ss_hot. With the new mirror the two split strikes give errors of
opposite sign, as the charge's difference asks, and the ratio reads 47.0 %
and 31.6 % on the extraction (56.1 % and 45.0 % with the old mirror at tt,
43.3 % and 34.5 % with the new one). mir now moves by 28 mV to 38 mV,
against 11 mV to 13 mV.

What is left comes from the tail's fall, which does two things. It turns
the pair off for a few nanoseconds, and the sinks then pull both folds below
their level, which takes part of the struck charge back. The review's run
with the pair's n-well on vdd, where the tail does not fall, raised the
ratio from 51.7 % to 58.1 % at ss_hot (schematic, 200 ps), and the tail
capacitor below makes it worse for the same reason. The fall also pulls both
gates down through the pair's gate capacitance. inp is held by the 1 kohm
source and falls by about 207 mV, fb only by the divider's 9 kohm and falls
by about 355 mV, so the pair meets some 150 mV of differential input when it
turns on again. That path does not pass the mirror.

The tail capacitor was tried again on the redrawn core with the corrected
pulse (run s4-nodes). At ss_hot the worst ratio reads 47.0 % with none,
61.4 % with 2 pF and 60.7 % with 10 pF, and at tt 43.3 %, 52.1 % and
51.3 %. With 10 pF the tail falls by only 31 mV, but fold_p rises by
206 mV under the split strike and the error at out grows from 79 mV to
100 mV. The capacitor makes the ratio worse at every value tried.

The runs of this section are given below.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - s4-nodes
     - ``signoff sim records/navarch_records.toml dccnodes --corner ss_hot,tt --at tfall=2e-10 --at tailcap=0,2e-12,1e-11 -j 2``
     - f65efc1
   * - s4-nodes-old
     - the same with ``--schematic --at tailcap=0`` on a copy whose mirror is thirty 10/3 fingers a side
     - 5c55193

7 Sequence with the fold capacitors
-----------------------------------

With 1.94 pF of MIM on each fold and the bypass on ncas_gate (note DCC split
strike, attempt 4), the struck fold rises by only 43 mV to 50 mV under the
split strike on the extraction, against 176 mV to 192 mV without the
capacitors on the schematic. The tail still falls by about 0.62 V within
0.6 ns, and both of its effects remain. At ss_cold the fold_p side peaks at
1.8 ns (-80 mV), while the tail is still 0.43 V down and the pair is off,
with o1 20 mV up. fb falls by 343 mV and inp by 229 mV at 0.3 ns, and the
fold_m side peaks at 5 ns (+56 mV), when fb has overshot its level by
97 mV. mir moves by -22 mV to -24 mV about 9 ns after the strike on the
fold_p side.

With 1 pF between the pair's gates (gatecap), fb and inp fall together and
the late excursion of mir is gone, but the split peaks stay and the ratio
rises, because the kick also enlarges the single strikes. The runs of this
section are given below.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - s7-dcc4-nodes-after
     - ``signoff sim records/navarch_records.toml dccnodes --corner ss_cold,tt --at tfall=2e-10 --at tailcap=0 -j 2``
     - ad0ac85
   * - s7-dcc4-nodes-fold
     - ``signoff sim records/navarch_records.toml dccnodes --schematic --corner ss_cold,tt --at tfall=2e-10 --at tailcap=0 --at foldcap=0,1.9e-12 --at ffcap=0 -j 2``
     - 0b93234
   * - s7-dcc4-nodes-gate
     - ``signoff sim records/navarch_records.toml dccnodes --schematic --corner ss_cold,tt --at tfall=2e-10 --at tailcap=0 --at gatecap=0,2.5e-13,1e-12 -j 2``
     - ad0ac85
