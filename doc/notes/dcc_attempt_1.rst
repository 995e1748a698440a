.. ===========================================================================
.. dcc_attempt_1.rst  Split strike, attempt 1: mirror of ten 10/1 fingers
.. ===========================================================================

DCC split strike, attempt 1
===========================

1 Change
--------

The PMOS mirror of the folded cascode was thirty 10/3 um fingers a side.
Its gates put 8.8 pF on the mirror node (mir), whose time constant is
10.6 ns at tt, so under the split strike o1 moves while mir hardly does
(note Inner nodes under the DCC strikes, section 2). Attempt 1 keeps the
mirror's W/L of 100 a side and its cascodes, and draws it as ten 10/1 um
fingers a side, a ninth of the gate area (commit 33a02ed). The mirror deck
reads 1.00 pF of gates on mir and a time constant of 1.2 ns at tt.

2 Runs
------

The runs below are on the schematics of all four blocks, commit 33a02ed.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - d1-dcc
     - ``signoff sim signoff/navarch_buffer.toml dcc --schematic -j 2``
   * - d1-nodes
     - ``signoff sim records/navarch_records.toml dccnodes --schematic --corner ss_hot,tt --at tfall=2e-10 --at tailcap=0 -j 2``
   * - d1-benches
     - settle, loop and supply at the five corners, strike at ss_hot, headroom at the five corners with vhold 0.5 V and 1.3 V, each ``signoff sim ... --schematic -j 2``
   * - d1-mirror
     - ``signoff sim records/navarch_records.toml mirmatch --corner tt,ss_cold,ff_hot --samples 100 -j 1``, through a copy of the deck of this commit

3 Results
---------

The figures of attempt 1 are given below against the present mirror on the
same schematic (run d0-dcc, note Inner nodes under the DCC strikes,
section 5).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Attempt 1
     - Run
   * - dcc_split, 200 ps fall, worst (ss_hot)
     - at most 35 % (stretch)
     - 61.7 % (was 90.3 %)
     - d1-dcc
   * - dcc_split, 200 ps fall, tt / ss_cold / ff_cold / ff_hot
     -
     - 52.4 / 59.4 / 51.3 / 51.2 %
     - d1-dcc
   * - dcc_split, 9 ns fall, worst (ss_cold)
     - at most 35 % (stretch)
     - 29.4 %
     - d1-dcc
   * - Closed-loop gain
     - 9.95 to 10.05
     - 9.9992 to 9.9996
     - d1-benches
   * - Settling, worst (ss_hot)
     - at most 1000 ns
     - 507.1 ns
     - d1-benches
   * - Phase margin, worst (ff_hot, 1.3 V)
     - at least 50 deg
     - 88.7 deg
     - d1-benches
   * - Supply current, tt
     - at most 0.8 mA
     - 0.494 mA
     - d1-benches
   * - Strike recovery, ss_hot, worst
     - at most 3000 ns
     - 388.9 ns
     - d1-benches
   * - mir at ss_cold, 0.5 V out (fold_m at 0.152 V)
     -
     - 0.387 V
     - d1-benches
   * - Mirror offset at the input, sigma of 100 samples, tt / ss_cold / ff_hot
     - at most 0.6 mV
     - 0.944 / 0.928 / 0.952 mV
     - d1-mirror

The mirror's input-referred offset is read by the mirror deck
(benches/design/mirmatch.sp). It holds the mirror's fingers and cascodes as
in the core, fed with 70 uA and its output held at the o1 level, and one
half of the pair at 50 uA. Each fixed-seed sample's output current less its
input current, over the summed gm of the half's eight fingers, is the offset
that the mirror alone refers to the input. It holds every mismatch term of
the kit's models, not the threshold alone. The same deck reads 0.307 mV for
the present mirror at tt (100 samples). A first run with 30 samples read
0.76 mV to 0.78 mV for attempt 1, so 100 samples are used throughout.

4 Nodes under the split strike
------------------------------

The peak excursion of each node from its level before the strike, and its
time after the strike, are given below (run d1-nodes, 2 ns maximum step).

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
     - -83 mV, 11.5 ns
     - -1246 mV, 1.5 ns
     - +190 mV, 0.1 ns
     - +153 mV, 0.1 ns
     - +72 mV, 2.6 ns
     - -42 mV, 4.0 ns
   * - ss_hot, split_m
     - -82 mV, 11.5 ns
     - -1246 mV, 1.5 ns
     - +159 mV, 0.1 ns
     - +182 mV, 0.1 ns
     - +82 mV, 1.5 ns
     - +41 mV, 9.5 ns
   * - tt, split_p
     - -85 mV, 12.4 ns
     - -1574 mV, 1.5 ns
     - +252 mV, 0.1 ns
     - +215 mV, 0.1 ns
     - +96 mV, 2.5 ns
     - +44 mV, 10.4 ns
   * - tt, split_m
     - -90 mV, 12.3 ns
     - -1575 mV, 1.5 ns
     - +224 mV, 0.1 ns
     - +244 mV, 0.1 ns
     - +97 mV, 2.5 ns
     - +45 mV, 10.3 ns

mir now moves by 72 mV to 97 mV and follows o1. The early error of out
(about -50 mV at 1.5 ns) is gone, and the peak of out moves to about
12 ns, after the pair has turned on again. The single strikes grow to
-263 mV (fold_p) and +132 mV (fold_m) at ss_hot, so the fold_m side still
sets the ratio.

5 Verdict
---------

Rejected. The stretch figure improves from 90.3 % to 61.7 % at the worst
corner and every binding row that was run is met, but the mirror's
input-referred offset of 0.93 mV to 0.95 mV sigma exceeds the 0.6 mV that
the trimmed offset can carry (Architecture, section 7.1). The 30-sample
trim was therefore not run. Across the kit's models the input-referred
offset of this mirror depends mainly on its length, as expected in strong
inversion, where it scales with 1/L at a fixed current whatever the width.

6 Rerun with the corrected pulse
--------------------------------

The 200 ps figures above were read with a pulse that the solver integrated
as several times its charge. ngspice places no breakpoint inside an exp
source, so with a 2 ns maximum step the first step after the strike took
about 1.4 ns, and a copy of the pulse into 1 pF read 1.41 pC to 1.45 pC for
201.8 fC (run s4-pulse-check). Every strike deck now places breakpoints
through the pulse and fails a run whose delivered charge is more than 2 %
off (benches/lib/pulse.spice). The 9 ns pulse was integrated correctly
before and after.

The dcc bench was run again with the corrected pulse at the five corners on
the schematic of commit 5c55193, which also holds the 2.6 pF Miller
capacitor and the capacitors on the reference's ncascode node, with this
attempt's mirror put in a copy of it (run s4-dcc-rerun). The ratios are
given below.

.. list-table::
   :header-rows: 1

   * - Pulse
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 200 ps fall
     - 46.7 to 50.1 %
     - 52.4 to 52.5 %
     - 42.3 to 44.7 %
     - 44.4 to 50.0 %
     - 39.6 to 48.3 %
   * - 9 ns fall
     - 20.2 to 22.0 %
     - 20.5 to 26.4 %
     - 20.5 to 22.7 %
     - 20.3 to 21.9 %
     - 20.3 to 21.2 %

With the corrected pulse this mirror reads 52.5 % at worst (ss_cold), the
least of the four mirrors tried, and stays rejected for its offset.
